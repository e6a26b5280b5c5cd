* afe fixture
* Supply through 1 Ohm, a 1 uA bench bias current, switch controls and trim bits following the
* supply as logic outputs would, the 3 pF sampling capacitor, and the kit's pad cell on GUARD
* with IOVDD at 3.3 V, as the integrator places it in the pad ring.
.param code=10 ser=1 rst=0 fast=0 sel=1 vdd_ac=0
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

VSUP vsup 0 DC {vdd} AC {vdd_ac}
RSUP vsup vdd 1
VIOVDD iovdd 0 DC 3.3
IBIAS 0 ibias DC 1u

ESER ser 0 vdd 0 {ser}
ESERB ser_b 0 vdd 0 {1-ser}
ERST rst 0 vdd 0 {rst}
ERSTB rst_b 0 vdd 0 {1-rst}
EFAST fast 0 vdd 0 {fast}
ESEL sel 0 vdd 0 {sel}
ET0 t0 0 vdd 0 {b0}
ET1 t1 0 vdd 0 {b1}
ET2 t2 0 vdd 0 {b2}
ET3 t3 0 vdd 0 {b3}
ET4 t4 0 vdd 0 {b4}

XDUT pad guard out ref ibias ser ser_b rst rst_b fast sel t0 t1 t2 t3 t4 vdd 0 afe
.include benches/pad_cell.inc
XBUS out 0 cap_cmim w=44.7u l=44.7u

* operating-point hints
.include benches/afe_nodeset.inc
