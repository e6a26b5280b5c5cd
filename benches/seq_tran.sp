Blanking sequencer on the kit's cells
* Supply ramp with RST_N held low through it, a 100 kHz clock with 5 ns edges
* through 100 Ohm, one STIM pulse inside INIT and three after it.
* The supply source drives VDD directly. With 1 Ohm in series, ngspice 45
* stopped with a time step too small at a clock edge within 400 us.
VSUP vdd 0 PWL(0 0 20u {vdd})
VCLK clk_drv 0 PULSE(0 {vdd} 25u 5n 5n 4.995u 10u)
RCLK clk_drv clk 100
VRSTN rstn_drv 0 PWL(0 0 50u 0 50.005u {vdd})
RRSTN rstn_drv rst_n 100

* STIM edges lie 3 us after a rising clock edge: 480 us in INIT, then 480 us, 2 us and 50 ns
VSTIM stim_drv 0 PWL(0 0
+ 1008u 0 1008.005u {vdd} 1488u {vdd} 1488.005u 0
+ 5508u 0 5508.005u {vdd} 5988u {vdd} 5988.005u 0
+ 6508u 0 6508.005u {vdd} 6510u {vdd} 6510.005u 0
+ 7508u 0 7508.005u {vdd} 7508.05u {vdd} 7508.055u 0)
RSTIM stim_drv stim 100

XSEQ clk stim rst_n ser ser_b rst rst_b fast vdd 0 blank_seq

* switch gates and wiring on each driver
XLSER ser 0 cparasitic c=30f
XLSERB ser_b 0 cparasitic c=30f
XLRST rst 0 cparasitic c=20f
XLRSTB rst_b 0 cparasitic c=20f
XLFAST fast 0 cparasitic c=20f

.control
save v(vdd) v(clk) v(stim) v(rst_n) v(ser) v(ser_b) v(rst) v(rst_b) v(fast)
* Keep the step at 100 ns. With 1 us or 10 us, ngspice 45 returned flip-flop
* states that the logic cannot reach (FAST never fell, INIT ended after 26 clocks).
tran 100n 8m
rusage totaltime

* logic levels against half the supply
let half = 0.5 * v(vdd)
let stim_mid = v(stim) - half
let rstn_mid = v(rst_n) - half
let ser_mid = v(ser) - half
let serb_mid = v(ser_b) - half
let rst_mid = v(rst) - half
let fast_mid = v(fast) - half

* rising clock edges are at 25 us + k * 10 us
meas tran t_release when rstn_mid=0 rise=1
meas tran t_fast when fast_mid=0 fall=1 td=40u
meas tran t_init when rst_mid=0 fall=1 td=40u
let fast_clocks = floor((t_fast - 25u) / 10u) - floor((t_release - 25u) / 10u)
let init_clocks = floor((t_init - 25u) / 10u) - floor((t_release - 25u) / 10u)
echo "fast_clocks = $&fast_clocks"
echo "init_clocks = $&init_clocks"

* pulse inside INIT: S_ser opens, S_rst stays closed
meas tran t_init_stim_fall when stim_mid=0 fall=1 td=40u
meas tran t_init_ser_back when ser_mid=0 rise=1 td=40u
let init_blank_clocks = floor((t_init_ser_back - 25u) / 10u) - floor((t_init_stim_fall - 25u) / 10u)
echo "init_blank_clocks = $&init_blank_clocks"
meas tran init_rst_min min v(rst) from=1000u to=1600u

* pulses after INIT: BLANK after STIM falls, then RECONNECT
meas tran t_stim_rise when stim_mid=0 rise=2 td=40u
meas tran t_ser_fall when ser_mid=0 fall=2 td=40u
meas tran t_serb_rise when serb_mid=0 rise=2 td=40u
meas tran t_rst_rise when rst_mid=0 rise=1 td=40u
let blank_delay_ns = (t_ser_fall - t_stim_rise) * 1e9
let rst_delay_ns = (t_rst_rise - t_stim_rise) * 1e9
let pair_skew_ns = (t_serb_rise - t_ser_fall) * 1e9
echo "blank_delay_ns = $&blank_delay_ns"
echo "rst_delay_ns = $&rst_delay_ns"
echo "pair_skew_ns = $&pair_skew_ns"

* a 50 ns pulse blanks as fast
meas tran t_stim_short when stim_mid=0 rise=4 td=40u
meas tran t_ser_short when ser_mid=0 fall=4 td=40u
let blank_delay_short_ns = (t_ser_short - t_stim_short) * 1e9
echo "blank_delay_short_ns = $&blank_delay_short_ns"

meas tran t_fall_long when stim_mid=0 fall=2 td=40u
meas tran t_ser_long when ser_mid=0 rise=2 td=40u
meas tran t_rst_long when rst_mid=0 fall=2 td=40u
meas tran t_fall_2us when stim_mid=0 fall=3 td=40u
meas tran t_ser_2us when ser_mid=0 rise=3 td=40u
meas tran t_rst_2us when rst_mid=0 fall=3 td=40u
meas tran t_fall_50ns when stim_mid=0 fall=4 td=40u
meas tran t_ser_50ns when ser_mid=0 rise=4 td=40u
meas tran t_rst_50ns when rst_mid=0 fall=4 td=40u
let blank_clocks = floor((t_ser_long - 25u) / 10u) - floor((t_fall_long - 25u) / 10u)
let reconnect_clocks = floor((t_rst_long - 25u) / 10u) - floor((t_ser_long - 25u) / 10u)
let blank_clocks_2us = floor((t_ser_2us - 25u) / 10u) - floor((t_fall_2us - 25u) / 10u)
let reconnect_clocks_2us = floor((t_rst_2us - 25u) / 10u) - floor((t_ser_2us - 25u) / 10u)
let blank_clocks_50ns = floor((t_ser_50ns - 25u) / 10u) - floor((t_fall_50ns - 25u) / 10u)
let reconnect_clocks_50ns = floor((t_rst_50ns - 25u) / 10u) - floor((t_ser_50ns - 25u) / 10u)
echo "blank_clocks = $&blank_clocks"
echo "reconnect_clocks = $&reconnect_clocks"
echo "blank_clocks_2us = $&blank_clocks_2us"
echo "reconnect_clocks_2us = $&reconnect_clocks_2us"
echo "blank_clocks_50ns = $&blank_clocks_50ns"
echo "reconnect_clocks_50ns = $&reconnect_clocks_50ns"

.endc
.end
