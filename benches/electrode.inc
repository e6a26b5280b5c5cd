* Platinum electrode model
* TISSUE is the tissue node, PAD the metal side. With diode_noise=1 the pair's small-signal
* resistance (UT/IS per diode, 32 MOhm for the pair) gets its thermal noise, which the
* zero-bias diode model leaves out.
.subckt electrode TISSUE PAD diode_noise=0
RSPREAD TISSUE E1 10k
CDL E1 E2 300p
RCT E1 E2 70meg
DFWD E1 E2 dpt
DREV E2 E1 dpt
VOFF E2 PAD DC 50m

* diode noise copy
RNOISE NN 0 32.3meg
VSENSE NN 0 DC 0
FNOISE E1 E2 VSENSE {diode_noise}

* XTI and EG are zero so that IS stays at 400 pA at every corner, because the electrode
* sits in tissue and does not follow the die's temperature.
.model dpt D(IS=400p N=1 XTI=0 EG=0)
.ends electrode
