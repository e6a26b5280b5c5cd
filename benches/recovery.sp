Recovery after a stimulation pulse at the trimmed code
* scripts/recovery.py loads this circuit with trimming=1, finds the trim code, sets
* trimming=0 and runs the control block below in the same ngspice run.
.include cells/preamp.sp
.include cells/afe.sp
.include benches/cosim/blank_seq_gl.inc
.include benches/electrode.inc

.param trimming=1 reset_level=0 pad_offset=0 electrode_level=0.35
IBIAS 0 ibias DC 1u
VIOVDD iovdd 0 DC 3.3

* analog instances outside .if and ahead of it
* ngspice draws the mismatch of both branches of an .if in the order of the text, so an
* instance inside a branch gets other draws in each setting.
XBUS out 0 cap_cmim w=44.7u l=44.7u
XAFE pad guard out ref ibias ser ser_b rst rst_b fast sel t0 t1 t2 t3 t4 vdd 0 afe
.include benches/pad_cell.inc

.if (trimming == 1)

* trim search: recording, pad source returned to REF
* With reset_level=1, FAST high and the pad 50 mV below REF as the electrode holds it, the
* same setting gives the operating point of the channel in INIT, the start of the transient.
VSIG src ref DC {pad_offset} AC 1
RSIG src pad 50
ESER ser 0 vdd 0 1
ESERB ser_b 0 vdd 0 0
ERST rst 0 vdd 0 {reset_level}
ERSTB rst_b 0 vdd 0 {1-reset_level}
EFAST fast 0 vol='({fast_from}+({fast_to}-{fast_from})*v(move))*v(vdd)'
ESEL sel 0 vdd 0 1

.else

* whole channel, the sequencer after the analog blocks
XSEQ clk stim rst_n ser ser_b rst rst_b fast vdd 0 blank_seq_gl
XWSER ser 0 cparasitic c=10f
XWSERB ser_b 0 cparasitic c=10f
XWRST rst 0 cparasitic c=10f
XWRSTB rst_b 0 cparasitic c=10f
XWFAST fast 0 cparasitic c=10f

* clock, reset and select
* RST_N is low at the operating point, so the run starts from the channel's DC solution in reset.
VCLK clk_drv 0 PULSE(0 {vdd} 25u 5n 5n 4.995u 10u)
RCLK clk_drv clk 100
VRSTN rstn_drv 0 PWL(0 0 50u 0 50.01u {vdd})
RRSTN rstn_drv rst_n 100
ESEL sel 0 vdd 0 1

* biphasic pulse on the tissue side after 10 ms of RECORD
* 100 mV for 240 us each phase with 1 us edges, STIM 10 us ahead of it and 10 us behind.
XEL tis pad electrode
VTIS tis ref PWL(0 0 15.5m 0 15.501m 0.1 15.74m 0.1 15.741m -0.1 15.98m -0.1 15.981m 0)
VSTIM stim_drv 0 PWL(0 0 15.49m 0 15.49001m {vdd} 15.99m {vdd} 15.99001m 0)
RSTIM stim_drv stim 100

* switch lines held in INIT during the operating point
* Icarus gives the sequencer's outputs only once the transient runs, so at the operating point
* every switch line was low. S_ser was open, and FAST rose at the first step, which kicked REF
* and the tissue by 14 mV. The electrode kept 0.6 mV of that and let it go over about 7 ms, so the
* baseline still drifted when the pulse came.
.ic v(ser)={vsup_from} v(ser_b)=0 v(rst)={vsup_from} v(rst_b)=0 v(fast)={vsup_from}
.nodeset v(xel.e1)={electrode_level} v(xel.e2)={electrode_level}

.endif

.control
save v(vdd) v(xafe.outp) v(rst) v(ser) v(tis) v(pad) v(ref) v(xafe.xpre.top) v(xafe.xpre.x)
tran 2u 17.2m 0 5u

* pre-pulse level over the 200 us before STIM, and the baseline's slope over the millisecond before
meas tran pre avg v(xafe.outp) from=15.29m to=15.49m
meas tran pre_early avg v(xafe.outp) from=14.49m to=14.99m
meas tran pre_late avg v(xafe.outp) from=14.99m to=15.49m
let slope = (pre_late - pre_early) / 0.5m

* end of blanking, when S_ser closes, and the check 1 ms later
let ser_mid = v(ser) - 0.5 * v(vdd)
meas tran blank_end_s when ser_mid=0 rise=last from=15.49m
let t_check = blank_end_s + 1m
meas tran outp_check find v(xafe.outp) at=$&t_check

* RECORD edge, when S_rst opens after RECONNECT
let rst_mid = v(rst) - 0.5 * v(vdd)
meas tran record_s when rst_mid=0 fall=last from=15.49m
let t_reset = record_s - 1u
let t_step = record_s + 50u
meas tran outp_reset find v(xafe.outp) at=$&t_reset
meas tran outp_step find v(xafe.outp) at=$&t_step

* input-referred at the lowest allowed gain, 32.5 dB
let residual_uv = abs(outp_check - pre) / 42.17 * 1e6
let drift_uv = abs(slope * (t_check - 15.39m)) / 42.17 * 1e6
let after_pulse = time gt 15.49m
let excursion_mv = vecmax(abs(v(xafe.outp) - pre) * after_pulse) * 1e3
let record_step_mv = (outp_step - outp_reset) * 1e3
let reset_gap_mv = (pre - outp_reset) * 1e3
echo "residual_uv = $&residual_uv"
echo "excursion_mv = $&excursion_mv"
echo "prepulse_drift_uv = $&drift_uv"
echo "record_step_mv = $&record_step_mv"
echo "reset_gap_mv = $&reset_gap_mv"
.endc
.end
