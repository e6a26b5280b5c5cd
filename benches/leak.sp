Pad leakage
.include cells/preamp.sp
.include cells/afe.sp
.include benches/afe_fixture.inc

* kit analog pad cell between the electrode side and PAD
.param vpad=0
VIOVDD iovdd 0 DC 3.3
XPADCELL 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog
VPAD src ref DC {vpad}
RPAD src pad 1k

.control
let worst = 0
foreach mode record blank
  let mode_worst = 0
  foreach offset -0.15 0 0.15
    if $mode eq record
      alterparam ser=1
      alterparam rst=0
    else
      alterparam ser=0
      alterparam rst=1
    end
    alterparam vpad=$offset
    reset
    op
    let ipad = abs(i(vpad)) * 1e12
    if ipad > mode_worst
      let mode_worst = ipad
    end
    if $mode eq record
      let x_offset_mv = (v(xdut.outp) - v(xdut.xpre.x)) * 1e3
    end
  end
  echo "pad_pa_$mode = $&mode_worst"
  if mode_worst > worst
    let worst = mode_worst
  end
end
let pad_leak_pa = worst
echo "pad_leak_pa = $&pad_leak_pa"
echo "outp_minus_x_mv = $&x_offset_mv"
.endc
.end
