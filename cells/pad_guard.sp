* Pad guard
.subckt pad_guard PAD GUARD REF IB VDD VSS

* junction pair between PAD and GUARD
* Two P+/n-well junctions of 200 um2 each, anti-parallel, so that either polarity of a zap
* reaches the pad cell on GUARD through a forward junction. Both are P+ in n-well, because the
* anode of an n+ junction is the substrate. XDN's well is PAD, and its well-to-substrate
* junction is not in the kit's models, so that well is kept to the junction's own area.
XDP PAD GUARD dpantenna w=14.14u l=14.14u
XDN GUARD PAD dpantenna w=14.14u l=14.14u

* tail mirror, 0.1 uA per 2u/4u unit
XMD IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT tail IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, body to source
* Thin oxide in weak inversion keeps the tail above 0.3 V at ss_cold with REF at 0.35 V.
* 40 um2 each holds the offset near 1 mV at one sigma against the 80 mV that the junctions allow.
XM1 nd REF tail tail sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 GUARD GUARD tail tail sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load
XM3 nd nd VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 GUARD nd VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends pad_guard
