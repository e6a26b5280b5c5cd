* Stub transconductor whose gm is I(ITAIL) / 0.35 V (250 pS at 87.5 pA)
.subckt fb_gm INP INM OUT ITAIL VDD VSS
Vtail ITAIL VSS dc 0
Bgm VSS OUT I = v(INP, INM) * i(Vtail) / 0.35
Rload VDD VSS 1G
.ends fb_gm
