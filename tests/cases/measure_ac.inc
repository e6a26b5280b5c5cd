* ac stub
* The pad reaches OUTP gain times through a 100 Hz high-pass and a 20 kHz low-pass,
* and the bus carries half of OUTP.
.param gain=40 two_pi=6.283185307179586
VREF ref 0 DC 0.6
VSIG src ref DC 0 AC 1
RSIG src pad 50
XDUT pad ref out stub_afe

.subckt stub_afe pad ref out
EPRE pre 0 pad ref {gain}
CHP pre hp {1/(two_pi*100*10k)}
RHP hp 0 10k
EBUF buf 0 hp 0 1
RLP buf outp 1k
CLP outp 0 {1/(two_pi*1k*20k)}
EBUS out 0 outp 0 0.5
.ends
