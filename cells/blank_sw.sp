* Artifact blanking switches
.subckt blank_sw IN TOP X OUTP SER SER_B RST RST_B VDD VSS

* S_ser, pad to C1
* Thick oxide, so that no gate faces TOP with VDD across thin oxide while TOP holds its charge.
* The NMOS alone carries the signal near 0.33 V. At ss_cold it has only 0.75 V of drive against
* a threshold near 0.7 V, so it needs 200/0.45 to stay under 2 kOhm (1.4 kOhm).
XSN IN SER TOP VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=68p ad=68p ps=400.68u pd=400.68u

* S_ser dummy on TOP
* Half-size and shorted, driven in antiphase, so it takes back the channel charge that the
* main device dumps onto the held plate when S_ser opens.
XDSN TOP SER_B TOP VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

* S_rst across CF
* Thick oxide, because thin oxide on X tunnels picoamps at 70 C. 60/0.45 is about 26 kOhm at
* ss_cold with X at 0.38 V, which keeps the reset-mode margin above 50 deg there. A wider
* device buys little margin and adds channel charge, whose residue after the dummies is up to
* 1.5 mV at OUTP for this size.
XRN X RSTG OUTP VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u

* S_rst dummies
* The one on X is a little under half-size (29 um, not 30), because with half-size dummies on
* both sides the reset left OUTP about 3 mV low at every corner. The one on OUTP takes back the
* charge that reaches the OTA output, which otherwise dipped OUTP by 12 to 18 mV for 30 ns at
* the end of INIT. Note that the X-side one is held on from RST_B while recording, so about
* 60 fF carries supply ripple into X and sets the supply rejection (49.8 dB at tt).
XDRN X RSTBG X VSS sg13_hv_nmos w=29u l=0.45u ng=3 as=9.86p ad=9.86p ps=58.68u pd=58.68u
XDRO OUTP RSTBG OUTP VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* S_rst gate resistors
* About 10 kOhm slow each edge to about 1.5 ns. With the buffers' bare edge of 0.3 ns ngspice
* stopped with timestep too small at the end of INIT at ff_hot. Slower edges push the residue
* at ff_hot up.
XRG RST RSTG VSS rppd w=0.5u l=20u
XRGB RST_B RSTBG VSS rppd w=0.5u l=20u

.ends blank_sw
