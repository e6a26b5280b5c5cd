Trim divider ratio
* The divider's ratio does not depend on its unit current, so a 2 nA source stands in for
* the bias block here, and REF is a source at 0.35 V.
VSUP vdd 0 DC {vdd}
IUNIT iunit 0 DC 2n
VREF ref 0 DC 0.35

* trim bits of the code on VCODE, as logic levels that follow the supply
* The code sits half a step above the integer, so that floor() never meets a rounding edge.
VCODE code 0 DC 0.5
BT0 t0 0 V = v(vdd) * (floor(v(code)) - 2 * floor(v(code) / 2))
BT1 t1 0 V = v(vdd) * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BT2 t2 0 V = v(vdd) * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BT3 t3 0 V = v(vdd) * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BT4 t4 0 V = v(vdd) * (floor(v(code) / 16) - 2 * floor(v(code) / 32))

* divider into the transconductor's tail, OUT held at REF
XDIV iunit t0 t1 t2 t3 t4 tail_div vdd 0 trim_div
VTAIL tail_div tail DC 0
XGM ref ref gm_out tail vdd 0 fb_gm
VGMX gm_out ref DC 0

.control
dc vcode 0.5 31.5 1
let tail = i(vtail)

* line through the two ends of the code, in steps of IUNIT / 800
let step = (tail[31] - tail[0]) / 31
let fixed_steps = tail[0] / step
let step_ratio = step * 800 / 2n
echo "fixed_steps = $&fixed_steps"
echo "step_ratio = $&step_ratio"

* largest departure of any code from that line
let departure = vecmax(abs(tail - tail[0] - step * vector(32))) / step
echo "linearity_steps = $&departure"
.endc
.end
