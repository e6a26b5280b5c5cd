* Reset switch across CF
.subckt rst_sw X OUTP RST RST_B IUNIT VDD VSS

* S_rst
* Thick oxide, because thin oxide on X tunnels picoamps at 70 C. 60/0.45 is about 26 kOhm at
* ss_cold with X at 0.38 V, which keeps the reset-mode margin above 50 deg there.
XRN X RSTG OUTP VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u

* gate transmission gate
* Some kOhm into S_rst's gate slow its edges to about a nanosecond. With the bare edge of the
* sequencer's cell, ngspice stopped with timestep too small at the end of INIT at ff_hot.
XGN RST VDD RSTG VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP RST VSS RSTG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy on X
* Half of S_rst, in three of its 10 um fingers, with a gate 5 nm longer, which takes the RECORD
* step at ff_hot from 0.5 to 0.2 mV on the drawn cell. Its gate rises with the OUTP-side dummy's,
* from the drivers below, and the step stays within 0.25 mV at every corner.
XDRN X DUMG X VSS sg13_hv_nmos w=30u l=0.455u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* dummy on OUTP
* Takes back the charge that reaches the OTA output, which otherwise dips OUTP by tens of
* millivolts for some nanoseconds.
XDRO OUTP DUMO OUTP VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* dummy drivers from RST
* Both dummies turn on together from RST, inside the cell, while S_rst's gate still falls
* through its transmission gate, so that X and OUTP dip by only a few millivolts and move
* together, and no charge crosses S_rst between them. From the sequencer's RST_B, which leads RST
* by a gate delay, the dummies drew their charge through S_rst from X; that skew alone moved
* OUTP by 5 mV at ff_hot. Turned on only after S_rst was off, they left OUTP 16 mV low for 5 ns
* at the end of INIT at ff_hot. The X-side driver runs from VQ and is thick oxide with its well
* on VQ, so that no junction joins VQ to VDD and neither device leaks VQ away at 70 C.
XDP DUMG RST VQ VQ sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XDN DUMG RST VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP DUMO RST VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XON DUMO RST VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VQ sample switch
* Joins VQ to VDD while RST is high and opens after the dummy's gate has risen at the RECORD edge,
* so that the charge the dummy takes comes from VDD then. At 2/0.45 the release step on VQ stays
* below 0.4 mV without a dummy; a shorted PMOS dummy on VQ stalled the operating point at ss_cold.
* It shares the driver's well on VQ.
XSQ VQ SAMG VDD VQ sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VQ keeper
* About 3 pA from the trim divider's unit gate, 1/27 of a divider unit. In the linear region its
* conductance is that current over UT at every corner, so it holds VQ at VDD against leakage with
* a pole near 3 Hz. The switch's off current alone runs from 3 fA at ss_cold to 8 pA at ff_hot,
* which left no operating point at ss_cold and would let ripple through at ff_hot if widened.
XKP VQ IUNIT VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* sample delay from RST_B
* A transmission gate into a MIM, squared up by two inverters, holds the switch on for about
* 0.3 us after the RECORD edge, until VQ has come back from the dummy's draw. Cut short to
* 65 ns, it left VQ 1.5 mV low and moved the RECORD step by 0.3 mV.
XTGN RST_B VDD SDLY VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTGP RST_B VSS SDLY VDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCSD SDLY VSS cap_cmim w=16u l=16u
XIAP SDLYB SDLY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIAN SDLYB SDLY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBP SAMG SDLYB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIBN SAMG SDLYB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold capacitor
* Large enough that the switch's release step stays below 1 mV and the dummy's draw at the RECORD
* edge below 20 mV, which the switch restores before it opens.
XCQ VQ VSS cap_cmim w=58u l=58u

.ends rst_sw
