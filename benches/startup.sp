Power-up settling
.include benches/preamp_tail_probe.inc
.include cells/afe.sp
.include benches/cosim/blank_seq_gl.inc
.include benches/cosim/shoal_front_gl.sp
.include benches/electrode.inc
.include benches/channel_fixture.inc

* lowest trim code, where the picoamp nodes are slowest
.param code=0 trst=21u

VTIS tis ref DC 0
VSTIM stim_drv 0 DC 0
RSTIM stim_drv stim 100

.control
save v(vdd) v(xdut.xafe.outp) v(xdut.xafe.xpre.x) v(xdut.xafe.xpre.itail) v(ref) v(xdut.rst) v(xdut.fast) v(xdut.xafe.xbias.reff) v(guard) v(xdut.xafe.xpre.xrst.vq) i(v.xdut.xafe.xpre.vtail)
tran 2u 12m 0 5u

* final level and last excursion beyond 10 mV
meas tran outp_final avg v(xdut.xafe.outp) from=11.5m to=12m
let outside = abs(v(xdut.xafe.outp) - $&outp_final) gt 10m
let tlast = vecmax(time * outside)
let settle_ms = (tlast - 21u) * 1e3
if settle_ms lt 0
  let settle_ms = 0
end
echo "settle_ms = $&settle_ms"

* GUARD within 10 mV of REF, from the start of the supply ramp
let guard_outside = abs(v(guard) - v(ref)) gt 10m
let guard_settle_ms = vecmax(time * guard_outside) * 1e3
echo "guard_settle_ms = $&guard_settle_ms"

* end of INIT and the tail node then
let rst_mid = v(xdut.rst) - 0.5 * v(vdd)
meas tran init_end_s when rst_mid=0 fall=1 from=100u
let t_before_end = init_end_s - 1u
meas tran ref_v find v(ref) at=1m

* dummy drive level at the end of INIT and late in RECORD
meas tran vdd_init find v(vdd) at=$&t_before_end
meas tran vq_init find v(xdut.xafe.xpre.xrst.vq) at=$&t_before_end
let vq_init_mv = (vq_init - vdd_init) * 1e3
echo "vq_init_mv = $&vq_init_mv"
meas tran vdd_late avg v(vdd) from=11.5m to=12m
meas tran vq_late avg v(xdut.xafe.xpre.xrst.vq) from=11.5m to=12m
let vq_hold_mv = (vq_late - vdd_late) * 1e3
echo "vq_hold_mv = $&vq_hold_mv"

* step of the filtered reference when FAST falls
let fast_mid = v(xdut.fast) - 0.5 * v(vdd)
meas tran fast_fall_s when fast_mid=0 fall=1 from=30u
let t_before = fast_fall_s - 2u
let t_after = fast_fall_s + 50u
meas tran reff_before find v(xdut.xafe.xbias.reff) at=$&t_before
meas tran reff_after find v(xdut.xafe.xbias.reff) at=$&t_after
let fast_step_mv = abs(reff_after - reff_before) * 1e3
echo "fast_step_mv = $&fast_step_mv"

* transconductor tail at the end of INIT against its final value
let tail = abs(i(v.xdut.xafe.xpre.vtail))
meas tran tail_init_a find tail at=$&t_before_end
meas tran tail_final_a avg tail from=11.5m to=12m
let tail_error_pct = abs(tail_init_a / tail_final_a - 1) * 100
echo "tail_error_pct = $&tail_error_pct"

.endc
.end
