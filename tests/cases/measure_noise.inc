* noise stub
* The only noise is the thermal noise of rnoise in series with the tissue source,
* seen 40 times at OUTP.
.param rnoise=100k
VREF ref 0 DC 0
VTIS tis ref DC 0 AC 1
XDUT tis stub_afe

.subckt stub_afe tis
RN tis pad {rnoise}
EPRE outp 0 pad 0 40
.ends
