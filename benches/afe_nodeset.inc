* Operating-point hints of the afe
* Newton's method started from zero can run the picoamp nodes and the rppd models into NaN,
* so the loop, bias and resistor-chain nodes start near their working values at tt.
* They are starting guesses only.
.nodeset v(ref)=0.35 v(xdut.xpre.x)=0.35 v(xdut.outp)=0.35 v(xdut.xpre.itail)=0.82 v(xdut.xpre.xfb.n1)=0.285 v(xdut.iunit)=0.7
.nodeset v(xdut.xbias.nrr1)=0.262 v(xdut.xbias.nrr2)=0.175 v(xdut.xbias.nrr3)=0.087 v(xdut.in)=0.35 v(pad)=0.35 v(xdut.xpre.top)=0.35
.nodeset v(xdut.xbias.nb)=0.18 v(xdut.xbias.nc2)=0.6 v(xdut.xbias.nch)=0.4 v(xdut.xbias.nca)=0.21 v(xdut.xbias.px)=0.87 v(xdut.xbias.pca)=0.87 v(xdut.xbias.pcas)=0.51 v(xdut.xbias.pd)=0.84 v(xdut.xbias.nr1)=0.46 v(ibias)=0.33
