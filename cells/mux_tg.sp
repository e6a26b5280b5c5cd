* Bus mux switch
.subckt mux_tg IN OUT SEL VDD VSS

* select inverter
XINV SEL_B SEL VDD VSS sg13g2_inv_1

* transmission gate
* The follower output sits near 0.8 V, so the PMOS does most of the conducting;
* 4/0.13 keeps the pole with the 3 pF bus above 10 MHz.
XMP IN SEL_B OUT VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN IN SEL OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends mux_tg
