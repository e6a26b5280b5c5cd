* recovery stub
* OUTP sits drift below 0.35 V until 15 ms and at 0.35 V from then on. After blanking
* it falls from 0.35 V + 3 step to 0.35 V + step by 17.05 ms. Optional glitches of
* early and late volts are placed at 14.3 ms and 15.6 ms.
* RST falls at 0.2 ms (INIT), rises at 15.47 ms and falls again at 15.9 ms and 16.1 ms.
.param drift=1m step=2m early=0 late=0
VDD vdd 0 DC 1.2
VTIS tis 0 DC 0
VRST rst 0 PWL(0 1.2 0.19m 1.2 0.21m 0 15.47m 0 15.48m 1.2 15.89m 1.2 15.91m 0 15.95m 0 15.96m 1.2 16.0m 1.2 16.2m 0)
VSER ser 0 PWL(0 0 0.21m 0 0.22m 1.2 15.46m 1.2 15.47m 0 16.2m 0 16.21m 1.2)
XAFE vdd stub_afe

.subckt stub_afe vdd
VOUTP outp 0 PWL(0 {0.35-drift} 14.29m {0.35-drift} 14.3m {0.35-drift+early} 14.35m {0.35-drift+early} 14.36m {0.35-drift}
+ 14.999m {0.35-drift} 15.0m 0.35 15.59m 0.35 15.6m {0.35+late} 15.65m {0.35+late} 15.66m 0.35
+ 16.19m 0.35 16.2m {0.35+3*step} 17.05m {0.35+step})
.ends
