* Reset switch across CF
.subckt rst_sw X OUTP RST RST_B IUNIT VDD VSS

* S_rst
* Thick oxide, because thin oxide on X tunnels picoamps at 70 C. 60/0.45 is about 26 kOhm at
* ss_cold with X at 0.38 V, which keeps the reset-mode margin above 50 deg there. A wider
* device buys little margin and adds channel charge, whose residue after the dummies is up to
* 1.5 mV at OUTP for this size.
XRN X RSTG OUTP VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u

* dummy on OUTP
* Takes back the charge that reaches the OTA output, which otherwise dipped OUTP by 12 to 18 mV
* for 30 ns at the end of INIT. Its gate stays on RST_B, because the loop holds OUTP's ripple.
XDRO OUTP RSTBG OUTP VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* dummy on X
* A little under half-size (28 um), because with half-size dummies on both sides the reset left
* OUTP a few millivolts off. Its gate is held on from VQ, not RST_B, because 60 fF of gate on a
* line that follows VDD carried the supply into X at 0.16 of CF.
XDRN X DUMG X VSS sg13_hv_nmos w=28u l=0.45u ng=4 as=9.52p ad=9.52p ps=56.68u pd=56.68u

* gate resistors
* About 10 kOhm slow each edge of S_rst to about 1.5 ns. With the buffers' bare edge of 0.3 ns
* ngspice stopped with timestep too small at the end of INIT at ff_hot.
XRG RST RSTG VSS rppd w=0.5u l=20u
XRGB RST_B RSTBG VSS rppd w=0.5u l=20u

* dummy driver from VQ
* Both devices are thick oxide, so that neither leaks VQ away at 70 C. The PMOS's well is on VQ,
* so no junction joins VQ to VDD, and its 10 kOhm or so of channel gives the dummy's gate about
* the RC of S_rst's.
XDP DUMG RST VQ VQ sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XDN DUMG RST VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* An RC of about 200 ns squared up by two inverters, so that the switch stays fully on until VQ
* has come back from the dummy's draw, then opens within a nanosecond.
XRSD RST_B SDLY VSS rppd w=0.5u l=200u
XCSD SDLY VSS cap_cmim w=36u l=36u
XIAP SDLYB SDLY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIAN SDLYB SDLY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBP SAMG SDLYB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIBN SAMG SDLYB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold capacitor
* Large enough that the switch's release step stays below 1 mV and the dummy's draw at the RECORD
* edge below 20 mV, which the switch restores before it opens.
XCQ VQ VSS cap_cmim w=58u l=58u

.ends rst_sw
