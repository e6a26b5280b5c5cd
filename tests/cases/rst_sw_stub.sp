* Stub reset switch whose VQ sits 0.25 mV above VDD after the RECORD edge and climbs 1 mV in 100 us
.subckt rst_sw X OUTP RST RST_B IUNIT VDD VSS
Bvq vq VSS V = v(VDD, VSS) + v(RST_B, VSS) / v(VDD, VSS) * v(X, VSS) / 0.35 * v(OUTP, VSS) / 0.35
+ * (0.25m + 1m * v(VDD, IUNIT) / 80m * max(time - 100u, 0) / 100u)
Rload vq VSS 1meg
.ends rst_sw

* Stub PMOS of 1 GOhm, which sets IUNIT 80 mV below VDD for 80 pA
.subckt sg13_hv_pmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
Rchannel s d 1g
.ends sg13_hv_pmos
