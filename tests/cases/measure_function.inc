* function stub
* A 1 mV tone between TIS and REF, REF itself carrying a smaller tone, and the
* bus tone at gain times that amplitude with its own phase and DC offset.
.param gain=40 offset=0.3 phase=40
VREF ref 0 SIN(0.6 0.2m 1k)
VTIS tis ref SIN(0 1m 1k)
VOUT out 0 SIN({offset} {gain*1m} 1k 0 0 {phase})
XDUT stub_top

.subckt stub_top
VRST rst 0 DC 0
VSER ser 0 DC 1.2
XAFE stub_afe
.ends

.subckt stub_afe
VOUTP outp 0 SIN(0.6 20m 1k)
.ends
