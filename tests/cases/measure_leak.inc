* leak stub
* The pad current is linear in the pad offset, with its own base and slope for
* recording (ser=1) and for blanking (ser=0). OUTP sits 2.3 mV above X only while
* recording at zero offset. GUARD sits 4.4 mV below REF.
.param ser=1 vpad=0
.param record_base=3p record_slope=200p blank_base=1p blank_slope=-50p
VREF ref 0 DC 0.6
VPAD src ref DC {vpad}
ILEAK src 0 DC {ser*(record_base + record_slope*vpad) + (1-ser)*(blank_base + blank_slope*vpad)}
VGUARD guard 0 DC 0.5956
XDUT stub_afe

.subckt stub_afe
VOUTP outp 0 DC {0.6 + ser*2.3m + (1-ser)*40m + 0.1*vpad}
XPRE stub_pre
.ends

.subckt stub_pre
VX x 0 DC 0.6
.ends
