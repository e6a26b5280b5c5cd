Pad leakage
.include cells/preamp.sp
.include cells/afe.sp
.include benches/afe_fixture.inc

* electrode side, swept about REF
.param vpad=0
* blanking is S_ser open and S_rst closed
.param rst={1-ser}
VPAD src ref DC {vpad}
RPAD src pad 1k

.control
let worst = 0
let mode = 0
foreach ser_value 1 0
  let mode_worst = 0
  foreach offset -0.15 0 0.15
    alterparam ser=$ser_value
    alterparam vpad=$offset
    reset
    op
    let ipad = abs(i(vpad)) * 1e12
    if ipad gt mode_worst
      let mode_worst = ipad
    end
  end
  if mode = 0
    echo "pad_record_pa = $&mode_worst"
  else
    echo "pad_blank_pa = $&mode_worst"
  end
  if mode_worst gt worst
    let worst = mode_worst
  end
  let mode = mode + 1
end
let pad_leak_pa = worst
echo "pad_leak_pa = $&pad_leak_pa"

* offset of OUTP from X while recording
* Current into X other than the transconductor's shows up as I/gm_f here, together
* with the transconductor's own offset.
alterparam ser=1
alterparam vpad=0
reset
op
let outp_minus_x_mv = (v(xdut.outp) - v(xdut.xpre.x)) * 1e3
echo "outp_minus_x_mv = $&outp_minus_x_mv"

* follower offset, which the junction pair sees on top of the electrode's own
let guard_offset_mv = (v(guard) - v(ref)) * 1e3
echo "guard_offset_mv = $&guard_offset_mv"

* current into X at the nominal 250 pS, an upper bound since the offset is included
let ix_estimate_pa = abs(outp_minus_x_mv) * 1e-3 * 250e-12 * 1e12
echo "ix_estimate_pa = $&ix_estimate_pa"
.endc
.end
