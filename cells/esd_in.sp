* Pad secondary protection
.subckt esd_in PAD IN VDD VSS

* series resistor, about 1 kOhm at 260 Ohm/sq
XR1 PAD IN VSS rppd w=1u l=3.6u

* gate-grounded clamps
* Long L keeps the off current of each clamp far below its 60 pA share at 70 C.
XMN IN VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP IN VDD VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends esd_in
