* a condition that the reader does not know
.if (temp < 10)
.nodeset v(ref)=0.38
.endif
