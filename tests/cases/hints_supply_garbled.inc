* a supply hint that is not an offset from the supply
.nodeset v(xdut.xpre.xrst.vq)={vdd*0.99}
