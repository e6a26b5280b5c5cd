* recovery stub
* OUTP sits drift below 0.35 V until 15 ms and at 0.35 V from then on, so the baseline's
* slope is drift per 0.5 ms. During CF's reset it sits gap above 0.35 V, steps to rec above
* 0.35 V when RST falls at 16.02 ms (the RECORD edge) and holds there for 60 us, then ramps to
* step above 0.35 V at 17.0 ms, the check, and on to half of that by 17.2 ms, so that a check
* taken at another time reads another residual. Optional glitches of early and late volts are
* placed at 14.3 ms and 15.6 ms.
* SER falls at 15.47 ms and rises at 16.0 ms (the end of BLANK); RST falls at 0.2 ms (INIT),
* rises at 15.48 ms and falls at 16.02 ms.
.param drift=1m step=2m early=0 late=0 gap=0.5m rec=6m
VDD vdd 0 DC 1.2
VTIS tis 0 DC 0
VRST rst 0 PWL(0 1.2 0.19m 1.2 0.21m 0 15.47m 0 15.48m 1.2 16.0195m 1.2 16.0205m 0)
VSER ser 0 PWL(0 0 0.21m 0 0.22m 1.2 15.46m 1.2 15.47m 0 15.9995m 0 16.0005m 1.2)
XAFE vdd stub_afe

.subckt stub_afe vdd
VOUTP outp 0 PWL(0 {0.35-drift} 14.29m {0.35-drift} 14.3m {0.35-drift+early} 14.35m {0.35-drift+early} 14.36m {0.35-drift}
+ 14.999m {0.35-drift} 15.0m 0.35 15.59m 0.35 15.6m {0.35+late} 15.65m {0.35+late} 15.66m {0.35+gap}
+ 16.02m {0.35+gap} 16.021m {0.35+rec} 16.08m {0.35+rec} 17.0m {0.35+step} 17.2m {0.35+0.5*step})
.ends
