* Preamplifier OTA
.subckt ota INP INM OUT IB VDD VSS

* bias mirror
* IB carries 0.24 uA. The tail is 33 diodes wide (8 uA) and each cascode branch takes half a diode.
XMB0 IB IB VDD VDD sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMT tail IB VDD VDD sg13_lv_pmos w=400u l=2u ng=40 as=136p ad=136p ps=800.68u pd=800.68u

* input pair, thick oxide, 4 uA each
* Thin oxide leaks tens of pA into X at 70 C. At 1.25 mA/m the pair sits in weak inversion
* (gm/ID 24) with VSG near 0.54 V at ss_cold. 1760 um2 of gate each sets its flicker noise
* and adds about 2.4 pF to X.
XM1 d1 INP tail tail sg13_hv_pmos w=3200u l=0.55u ng=64 as=1088p ad=1088p ps=6400.68u pd=6400.68u
XM2 d2 INM tail tail sg13_hv_pmos w=3200u l=0.55u ng=64 as=1088p ad=1088p ps=6400.68u pd=6400.68u

* NMOS mirrors, 1 uA per 80u/10u unit
* Thick oxide gives less flicker per farad of mirror node than thin oxide. Near gm/ID 20 the
* units leave room for the pair at ff_hot and for the output stack with OUT at 0.27 V.
XM3A d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM3B d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM3C d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM3D d1 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4A d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4B d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4C d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4D d2 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM5A n5 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM5B n5 d2 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM6A n6 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM6B n6 d1 VSS VSS sg13_hv_nmos w=80u l=10u ng=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* NMOS cascodes, weak inversion
* XM5C keeps supply ripple on d7 off XM5, which would otherwise limit the supply rejection to 60 dB.
XM5C d7 nbc n5 VSS sg13_hv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XM6C OUT nbc n6 VSS sg13_hv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

* PMOS mirror, 2 uA, low-voltage cascodes
* Thick oxide again, for its lower flicker per farad on d7.
XM7 n7 d7 VDD VDD sg13_hv_pmos w=180u l=7u ng=18 as=61.2p ad=61.2p ps=360.68u pd=360.68u
XM7C d7 pc n7 VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM8 n8 d7 VDD VDD sg13_hv_pmos w=180u l=7u ng=18 as=61.2p ad=61.2p ps=360.68u pd=360.68u
XM8C OUT pc n8 VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* NMOS cascode gate, 0.12 uA
* XMB2 copies the density of XM6C and XMB3 runs 48 times denser, so n5 and n6 sit about
* 0.02 V above saturation from ss_cold to ff_hot, and OUT can fall to 0.27 V at ff_hot.
XMB1 nbc IB VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB2 nbc nbc nb1 VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB3 nb1 nbc VSS VSS sg13_hv_nmos w=1.25u l=10u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* PMOS cascode gate, 0.12 uA
XMB4 pb1 pc VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 pc pc pb1 VDD sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMB6 pc nbc nb6 VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB7 nb6 nbc VSS VSS sg13_hv_nmos w=1.25u l=10u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* load capacitor, 6 pF, with a 15 kOhm zero
* The zero near 1.8 MHz offsets the NMOS mirror pole while CF is reset with C1 floating.
XCL OUT ncl cap_cmim w=63u l=63u
XRZ ncl VSS VSS rppd w=1u l=58u
.ends ota
