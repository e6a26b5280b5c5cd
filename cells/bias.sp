* Bias currents and reference
.subckt bias IBIAS FAST IBOTA IBBUF IUNIT IBGUARD REF VDD VSS

* reference diode, 50 units of 1u/10u at 20 nA
* XMN1 stacks a wide diode on top, so IBIAS itself is the first cascode gate and
* carries no supply ripple. The mirror outputs sit about 0.2 V above VSS.
XMN0 nb nb VSS VSS sg13_lv_nmos w=50u l=10u ng=50 as=17p ad=17p ps=100.68u pd=100.68u
XMN1 IBIAS IBIAS nb VSS sg13_lv_nmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u

* second cascode gate, 20 nA
XMX0 nx0 nb VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXC px IBIAS nx0 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1 px px VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2 nc2 px VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX3 nc2 nc2 nch VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX4 nch nch nca VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX5 nca nca VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode gate for the REF mirror
XMX6 pca pca VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX7 pcas pcas pca VDD sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX8 pcas IBIAS nx8 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX9 nx8 nb VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTA reference, 50 units (1 uA)
XMO0 no0 nb VSS VSS sg13_lv_nmos w=50u l=10u ng=50 as=17p ad=17p ps=100.68u pd=100.68u
XMO1 IBOTA IBIAS no0 VSS sg13_lv_nmos w=50u l=1u ng=1 as=17p ad=17p ps=100.68u pd=100.68u

* buffer reference, 5 units (0.1 uA)
XMF0 nf0 nb VSS VSS sg13_lv_nmos w=5u l=10u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMF1 IBBUF IBIAS nf0 VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* pad guard reference, 5 units (0.1 uA)
XMG0 ng0 nb VSS VSS sg13_lv_nmos w=5u l=10u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMG1 IBGUARD IBIAS ng0 VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* trim unit, ten units in series (2 nA)
XMU0 nu1 nb VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1 nu2 nb nu1 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 nu3 nb nu2 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 nu4 nb nu3 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 nu5 nb nu4 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5 nu6 nb nu5 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6 nu7 nb nu6 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7 nu8 nb nu7 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU8 nu9 nb nu8 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU9 nu10 nb nu9 VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUC IUNIT IBIAS nu10 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start-up boost, ten units in parallel (0.2 uA) while FAST is high
XMS0 ns0 nb VSS VSS sg13_lv_nmos w=10u l=10u ng=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Thick-oxide switches, because thin-oxide ones leak about 1 nA at ff_hot with FAST low.
XMS1 ns1 FAST nsm VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 nsm FAST ns0 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSC IUNIT IBIAS ns1 VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* REF sink, 25 units (0.5 uA), two cascodes
* The mirror runs 1:1 so that the sink's flicker reaches REF without gain.
XMR0 nr0 nb VSS VSS sg13_lv_nmos w=25u l=10u ng=25 as=8.5p ad=8.5p ps=50.68u pd=50.68u
XMR1 nr1 IBIAS nr0 VSS sg13_lv_nmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u
XMR2 pd nc2 nr1 VSS sg13_lv_nmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u

* REF mirror, 1:1 at 0.5 uA
* Each side is 400 um2 of gate because its flicker current sets most of the REF noise.
XMP0 np0 pd VDD VDD sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMP1 pd pcas np0 VDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP2 np2 pd VDD VDD sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMP3 refgen pcas np2 VDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* gate decoupling
* Both gates are tied to VDD so that they follow supply ripple, because the drain
* capacitance of XMR2 to VSS would otherwise let REF pick up ripple above 1 kHz.
XCPD pd VDD cap_cmim w=25u l=25u
XCPC pcas VDD cap_cmim w=18u l=18u
XCPX px VDD cap_cmim w=18u l=18u

* second cascode gate filter
XCN2 nc2 VSS cap_cmim w=18u l=18u

* reference voltage, 0.5 uA into 0.69 MOhm
XR0 refgen nrr1 VSS rppd w=0.5u l=339u
XR1 nrr1 nrr2 VSS rppd w=0.5u l=339u
XR2 nrr2 nrr3 VSS rppd w=0.5u l=339u
XR3 nrr3 VSS VSS rppd w=0.5u l=339u
XCG refgen VSS cap_cmim w=18u l=18u

* reference filter
* The mirror's and the sink's noise at refgen would reach the input through the electrode
* divider. Two antiparallel subthreshold PMOS make 1.5 GOhm (ff_hot) to 3 TOhm (ss_cold), so
* with 20 pF the pole stays below 6 Hz. Narrower devices stalled Newton's method at ss_cold.
XRF1 refgen refgen reff refgen sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRF2 reff reff refgen refgen sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCF reff VSS cap_cmim w=115u l=115u

* filter bypass while FAST is high, which includes reset
XRFS refgen FAST reff VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REF buffer, unity gain, 0.5 uA
* Thick-oxide pair, so that no gate current loads reff. The pair runs in weak inversion,
* 400/2 um each at 0.25 uA, because its source-gate drop sets the tail's headroom: at
* ss_cold 40/10 um needed 0.69 V and left XBT 9 mV, so REF carried -24 dB of the supply
* ripple; 400/2 um needs 0.59 V and leaves 0.11 V (REF ripple -52 dB). The NMOS load at
* L = 40u runs near gm/ID 10. XCR sets the output pole; the loop keeps about 80 degrees.
XBT nbt pd VDD VDD sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XBP1 nb1 reff nbt nbt sg13_hv_pmos w=400u l=2u ng=16 as=136p ad=136p ps=800.68u pd=800.68u
XBP2 REF REF nbt nbt sg13_hv_pmos w=400u l=2u ng=16 as=136p ad=136p ps=800.68u pd=800.68u
XBN1 nb1 nb1 VSS VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBN2 REF nb1 VSS VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCR REF VSS cap_cmim w=50u l=50u
.ends bias
