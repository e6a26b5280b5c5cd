* startup divider stub
* Each device reports ids = scale times its control voltage. Six devices follow ctl1,
* which sits at ctl_init through INIT and settles at 1 V by 3 ms, and two follow ctl2,
* which stays at 1 V.
.param ctl_init=0.9
.model tail_model tail_probe

.subckt stub_div
VCTL1 ctl1 0 PWL(0 0 20u {ctl_init} 2m {ctl_init} 3m 1.0)
VCTL2 ctl2 0 PWL(0 0 20u 1.0)
XBL16B ctl1 stub_fet scale=-1u
XBL8B ctl1 stub_fet scale=-2u
XBL1B ctl1 stub_fet scale=-3u
XS0ON ctl1 stub_fet scale=-4u
XS1ON ctl1 stub_fet scale=-5u
XS2ON ctl1 stub_fet scale=-6u
XS3ON ctl2 stub_fet scale=-7u
XS4ON ctl2 stub_fet scale=-8u
.ends

.subckt stub_fet c params: scale=1
Nsg13_hv_pmos c 0 tail_model scale={scale}
.ends
