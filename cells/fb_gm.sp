* Feedback transconductor
.subckt fb_gm INP INM OUT ITAIL VDD VSS

* input pair, 8:1
* Weak inversion throughout (gm/ID about 26), so gm_f = I(M2) / (n UT) and 10 pA in M2 gives
* 250 pS. The INP side takes 8/9 of the tail, which speeds the mirror gate and leaves it only
* 1/9 of the signal. Bodies stay on VDD to keep the n-well off ITAIL.
* 120 um2 per unit holds the pair's share of the offset to 0.44 mV at one sigma.
XM1A N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1B N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1C N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1D N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1E N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1F N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1G N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM1H N1 INP ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2 OUT INM ITAIL VDD sg13_hv_pmos w=12u l=10u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* mirror, 8:1
* 120 um2 per unit for 0.77 mV at one sigma, since A_VT of hv_nmos is 7 mV um.
* L = 40 um keeps the diode VGS near 0.16 V at ff_hot, where a wider unit sat at 50 mV,
* below saturation, and the mirror ran 15% high.
XM3A N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3B N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3C N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3D N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3E N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3F N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3G N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3H N1 N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 OUT N1 VSS VSS sg13_hv_nmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends fb_gm
