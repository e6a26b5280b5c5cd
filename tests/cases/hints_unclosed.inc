* an .if without .endif
.if (vdd < 1.14)
.nodeset v(ref)=0.38
