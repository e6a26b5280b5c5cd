* Pad guard
.subckt pad_guard PAD GUARD REF IB VDD VSS

* junction pair between PAD and GUARD
* Two P+/n-well junctions of 200 um2 each, anti-parallel, so that either polarity of a zap
* reaches the pad cell on GUARD through a forward junction. Both are P+ in n-well, because the
* anode of an n+ junction is the substrate. XDN's well is PAD, and the kit does not model
* that well's junction to the substrate, so draw the well no larger than the junction.
XDP PAD GUARD dpantenna w=14.14u l=14.14u
XDN GUARD PAD dpantenna w=14.14u l=14.14u

* tail mirror, 0.1 uA per 2u/4u unit
XMD IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT tail IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, body to source
* Thin oxide in weak inversion leaves the tail device 0.38 V at ss_cold with REF at 0.38 V.
* 40 um2 each keeps the offset near 1 mV at one sigma, against the 80 mV that the junctions
* may see. Both gates sit on driven nodes, so their tunnelling current does no harm.
XM1 nd REF tail tail sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 GUARD GUARD tail tail sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load
* The diode sits 0.1 to 0.2 V below GUARD, which leaves GUARD about 4 mV below REF.
XM3 nd nd VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 GUARD nd VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends pad_guard
