* psrr stub
* The pad reaches OUTP 40 times through a low-pass pole at fsig. The supply reaches
* OUTP through a flat path plus two gm-C band-passes (peak gain q at f0), at 1 kHz
* inside the band and at 20 kHz outside it.
.param fsig=20k flat=10m k1=20m k2=50m two_pi=6.283185307179586
* REF carries a thousandth of the supply's ripple
VREFDC refdc 0 DC 0.6
EREF ref refdc vsup 0 1m
VSIG src ref DC 0 AC 0
RSIG src pad 50
VSUP vsup 0 DC 1.2 AC 0
XDUT pad ref vsup stub_afe

.subckt stub_afe pad ref vsup
ESIG sig 0 pad ref 40
RLP sig siglp 1k
CLP siglp 0 {1/(two_pi*1k*fsig)}
XBP1 vsup bp1 bandpass f0=1k q=2
XBP2 vsup bp2 bandpass f0=20k q=2
EOUT outp m1 siglp 0 1
EBP1 m1 m2 bp1 0 {k1}
EBP2 m2 m3 bp2 0 {k2}
EFLAT m3 0 vsup 0 {flat}
.ends

.subckt bandpass in out params: f0=1k q=1
G1 0 out in low {two_pi*f0*1n}
RQ out 0 {q/(two_pi*f0*1n)}
CA out 0 1n
G2 0 low out 0 {two_pi*f0*1n}
CB low 0 1n
.ends
