* hints whose VQ follows the supply
.nodeset v(ref)=0.35
.nodeset v(xdut.xpre.xrst.vq)={vdd-0.001}
.nodeset v(xdut.xpre.xrst.dumg)={vdd+2e-3}
