* Preamplifier OTA
.subckt ota INP INM OUT IB VDD VSS

* bias mirror, 1:6
* The diode's noise reaches the tail at the mirror ratio and couples into X through the pair's
* gate-to-well capacitance, so IB carries 1 uA into 400 um2 of diode.
XMB0 IB IB VDD VDD sg13_lv_pmos w=100u l=4u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XMT tail IB VDD VDD sg13_lv_pmos w=600u l=4u ng=60 as=204p ad=204p ps=1200.68u pd=1200.68u

* input pair, thick oxide, 3 uA each
* Thin oxide leaks tens of pA into X at 70 C. At 1.9 mA/m the pair sits in weak inversion
* (gm/ID 24) with VSG near 0.55 V at ss_cold. 880 um2 each is a balance, because its flicker
* falls with area while its 1.2 pF on X raises every other source's noise gain, and the
* tail's noise couples into X through the same gate-to-well capacitance.
XM1 d1 INP tail tail sg13_hv_pmos w=1600u l=0.55u ng=32 as=544p ad=544p ps=3200.68u pd=3200.68u
XM2 d2 INM tail tail sg13_hv_pmos w=1600u l=0.55u ng=32 as=544p ad=544p ps=3200.68u pd=3200.68u

* NMOS mirrors, 1:1, 1 uA per 80u/10u unit
* The output branches carry the pair's current, because their devices reach the input in
* proportion to 1/B and at 1:2 they set half the OTA's noise. Thick oxide gives less flicker
* per farad of mirror node. Near gm/ID 20 the units leave the pair saturated at ff_hot, where
* REF is lowest, and leave room for the output stack with OUT at 0.26 V.
XM3A d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM3B d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM3C d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4A d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4B d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4C d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM5A n5 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM5B n5 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM5C n5 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM6A n6 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM6B n6 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM6C n6 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* NMOS cascodes, weak inversion
* XMC5 keeps supply ripple on d7 off XM5, which would otherwise limit the supply rejection to 60 dB.
XMC5 d7 nbc n5 VSS sg13_hv_nmos w=150u l=1u ng=15 as=51p ad=51p ps=300.68u pd=300.68u
XMC6 OUT nbc n6 VSS sg13_hv_nmos w=150u l=1u ng=15 as=51p ad=51p ps=300.68u pd=300.68u

* PMOS mirror, 3 uA, low-voltage cascodes
* Thick oxide again, for its lower flicker per farad on d7. d7 sits about 0.2 V above VSS at
* ss_cold, which leaves XM5 and XMC5 just enough, so the mirror stays near gm/ID 20.
XM7 n7 d7 VDD VDD sg13_hv_pmos w=270u l=7u ng=27 as=91.8p ad=91.8p ps=540.68u pd=540.68u
XM7C d7 pc n7 VDD sg13_lv_pmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM8 n8 d7 VDD VDD sg13_hv_pmos w=270u l=7u ng=27 as=91.8p ad=91.8p ps=540.68u pd=540.68u
XM8C OUT pc n8 VDD sg13_lv_pmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* NMOS cascode gate, 0.12 uA
* XMB2 copies the density of XMC6 and XMB3 runs about eight times denser than a mirror unit,
* so n5 and n6 sit 0.015 to 0.025 V above saturation from ss_cold to ff_hot, and OUT can fall
* to 0.26 V at ff_hot.
XMB1 nbc IB VDD VDD sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB2 nbc nbc nb1 VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB3 nb1 nbc VSS VSS sg13_hv_nmos w=1.25u l=10u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* PMOS cascode gate, 0.12 uA
XMB4 pb1 pc VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 pc pc pb1 VDD sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMB6 pc nbc nb6 VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB7 nb6 nbc VSS VSS sg13_hv_nmos w=1.25u l=10u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* load capacitor, 10 pF, with a 15 kOhm zero
* The zero near 1 MHz offsets the NMOS mirror pole while CF is reset with C1 floating.
XCL OUT ncl cap_cmim w=82u l=82u
XRZ ncl VSS VSS rppd w=1u l=58u
.ends ota
