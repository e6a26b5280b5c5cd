* Output source follower
.subckt buffer IN OUT IB VDD VSS

* current source, 0.1 uA per 2u/4u unit
XMD IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS OUT IB VDD VDD sg13_lv_pmos w=30u l=4u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* follower, body to source
* 0.075 A/m at L = 1u gives about 0.4 V of VSG at ss_cold, so OUT stays near 0.85 V there.
XMF VSS IN OUT OUT sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends buffer
