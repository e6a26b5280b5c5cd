Recovery after a stimulation pulse
.include cells/preamp.sp
.include cells/afe.sp
.include benches/cosim/blank_seq_gl.inc
.include benches/cosim/shoal_front_gl.sp
.include benches/electrode.inc
.include benches/channel_fixture.inc

* biphasic pulse on the tissue side after 10 ms of RECORD
* 100 mV for 240 us each phase with 1 us edges, STIM 10 us ahead of it and 10 us behind.
VTIS tis ref PWL(0 0 15.5m 0 15.501m 0.1 15.74m 0.1 15.741m -0.1 15.98m -0.1 15.981m 0)
VSTIM stim_drv 0 PWL(0 0 15.49m 0 15.49001m {vdd} 15.99m {vdd} 15.99001m 0)
RSTIM stim_drv stim 100

.control
save v(vdd) v(xdut.xafe.outp) v(xdut.rst) v(xdut.ser) v(tis)
tran 2u 17.5m 0 5u

* pre-pulse level and its flatness
meas tran pre_early avg v(xdut.xafe.outp) from=14.5m to=15.0m
meas tran pre_late avg v(xdut.xafe.outp) from=15.0m to=15.49m
let pre = pre_late
let drift_uv = abs(pre_late - pre_early) / 42.17 * 1e6

* end of blanking, when S_rst opens after RECONNECT
let rst_mid = v(xdut.rst) - 0.5 * v(vdd)
meas tran blank_end_s when rst_mid=0 fall=last from=15.49m
let t_check = blank_end_s + 1m
meas tran outp_check find v(xdut.xafe.outp) at=$&t_check

* input-referred at the lowest allowed gain, 32.5 dB
let residual_uv = abs(outp_check - $&pre) / 42.17 * 1e6
let after_pulse = time gt 15.49m
let excursion_mv = vecmax(abs(v(xdut.xafe.outp) - $&pre) * after_pulse) * 1e3
echo "residual_uv = $&residual_uv"
echo "excursion_mv = $&excursion_mv"
echo "prepulse_drift_uv = $&drift_uv"
.endc
.end
