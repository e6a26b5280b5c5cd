Preamplifier loop stability
* The loop is broken at the OTA output by Tian's double injection, so the leaves
* of preamp are wired here with the probe between the OTA and OUTP.
.param code=10 ser=1 rst=0

VSUP vsup 0 DC {vdd}
RSUP vsup vdd 1
IBIAS 0 ibias DC 1u
ESER ser 0 vdd 0 {ser}
ESERB ser_b 0 vdd 0 {1-ser}
ERST rst 0 vdd 0 {rst}
ERSTB rst_b 0 vdd 0 {1-rst}
ET1 t1 0 vdd 0 1
ET3 t3 0 vdd 0 1

* channel around the loop
XBIAS ibias 0 ibota ibbuf iunit ibguard ref vdd 0 bias
XESD pad in vdd 0 esd_in
XBUF outp bufout ibbuf vdd 0 buffer
XMUX bufout out vdd vdd 0 mux_tg
XBUS out 0 cap_cmim w=44.7u l=44.7u
VSIG src ref DC 0
RSIG src pad 50

* pad guard and the pad cell that it drives, its input probed
VIOVDD iovdd 0 DC 3.3
VGIN refg ref DC 0 AC 0
XGUARD pad guard refg ibguard vdd 0 pad_guard
.include benches/pad_cell.inc

* preamp leaves
XSER in top ser ser_b 0 ser_sw
XRST x outp rst rst_b iunit vdd 0 rst_sw
XCAP top x outp cap_array
XOTA ref x outa ibota vdd 0 ota
XFB outp ref x itail vdd 0 fb_gm
XDIV iunit 0 t1 0 t3 0 itail vdd 0 trim_div

* operating-point hints
.include benches/stab_nodeset.inc

* Tian probe
VINJ outa outp DC 0 AC 0
IINJ 0 outa DC 0 AC 0

.control
let mode = 0
foreach setting record reset reset_open
  if mode = 0
    alterparam ser=1
    alterparam rst=0
  end
  if mode = 1
    alterparam ser=1
    alterparam rst=1
  end
  if mode = 2
    alterparam ser=0
    alterparam rst=1
  end
  reset

  * voltage injection
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 20 10 100meg
  set vplot = $curplot
  let v1 = v(outa)
  let i1 = i(vinj)

  * current injection
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 20 10 100meg
  let v2 = v(outa)
  let i2 = i(vinj)

  * return ratio and margin
  let loop = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac fcross when loop_db=0 fall=1
  meas ac phcross find loop_ph at=fcross
  let margin = 180 + phcross
  echo "pm_deg_$setting = $&margin"
  echo "fu_hz_$setting = $&fcross"
  set pm_$setting = $&margin
  let mode = mode + 1
end

* worst reset case
let pm_record_deg = $pm_record
let pm_reset_deg = $pm_reset
if $pm_reset_open lt $pm_reset
  let pm_reset_deg = $pm_reset_open
end
echo "pm_record_deg = $&pm_record_deg"
echo "pm_reset_deg = $&pm_reset_deg"

* pad guard follower, back in the recording setting
* Its output is its own inverting input, so its loop gain is GUARD over the input error. The
* reset setting with S_ser open falls back to a transient operating point on the slow process,
* which left no loop gain to measure at ss_cold_high.
alterparam ser=1
alterparam rst=0
reset
alter vinj acmag=0
alter iinj acmag=0
alter vgin acmag=1
ac dec 20 10 100meg
let guard_loop = v(guard) / (v(refg) - v(guard))
let guard_db = db(guard_loop)
let guard_ph = 180/pi*cph(guard_loop)
meas ac fu_guard_hz when guard_db=0 fall=1
meas ac guard_phcross find guard_ph at=fu_guard_hz
let pm_guard_deg = 180 + guard_phcross
echo "pm_guard_deg = $&pm_guard_deg"

.endc
.end
