* The kit's analog pad cell on GUARD and IOVDD, as the integrator places it in the pad ring
* Its rppd bodies sit on sub!, which the kit's netlist never declares global, so sub! is tied to
* ground as the die's substrate is. Left local, it stalled the whole-channel supply ramp on padres.
XPADCELL 0 vdd 0 iovdd guard padres sg13g2_IOPadAnalog
.global sub!
RSUB sub! 0 1m
