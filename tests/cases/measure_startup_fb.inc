* startup transconductor stub
* Each device reports ids = scale times its control voltage. The eight xm1 devices
* follow ctl1, which sits at ctl_init through INIT and settles at 1 V by 3 ms, and
* xm2 follows ctl2, which stays at 1 V.
.param ctl_init=0.9
.model tail_model tail_probe

.subckt stub_fb
VCTL1 ctl1 0 PWL(0 0 20u {ctl_init} 2m {ctl_init} 3m 1.0)
VCTL2 ctl2 0 PWL(0 0 20u 1.0)
XM1A ctl1 stub_fet scale=-1u
XM1B ctl1 stub_fet scale=-2u
XM1C ctl1 stub_fet scale=-3u
XM1D ctl1 stub_fet scale=-4u
XM1E ctl1 stub_fet scale=-5u
XM1F ctl1 stub_fet scale=-6u
XM1G ctl1 stub_fet scale=-7u
XM1H ctl1 stub_fet scale=-8u
XM2 ctl2 stub_fet scale=-4u
.ends

.subckt stub_fet c params: scale=1
Nsg13_hv_pmos c 0 tail_model scale={scale}
.ends
