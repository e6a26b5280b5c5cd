* hints per corner, as make nodeset writes them
.if (vdd < 1.14)
* corner ss_cold
.nodeset v(ref)=0.38
.nodeset v(xdut.outp)=0.381
.elseif (vdd > 1.26)
* corner ff_hot
.nodeset v(ref)=0.32
.nodeset v(xdut.outp)=0.321
.else
* corner tt
.nodeset v(ref)=0.35
.nodeset v(xdut.outp)=0.351 v(xdut.xpre.x)=0.349
.endif
