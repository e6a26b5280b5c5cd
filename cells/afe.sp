* Analog front end
.subckt afe PAD GUARD OUT REF IBIAS SER SER_B RST RST_B FAST SEL T0 T1 T2 T3 T4 VDD VSS

* primary protection, with the kit's pad cell on GUARD outside the macro
XGUARD PAD GUARD REF IBGUARD VDD VSS pad_guard

XESD PAD IN VDD VSS esd_in
XPRE IN REF OUTP SER SER_B RST RST_B IBOTA IUNIT T0 T1 T2 T3 T4 VDD VSS preamp
XBIAS IBIAS FAST IBOTA IBBUF IUNIT IBGUARD REF VDD VSS bias
XBUF OUTP BUFOUT IBBUF VDD VSS buffer
XMUX BUFOUT OUT SEL VDD VSS mux_tg

* estimated wire loads
XWIN IN VSS cparasitic c=10f
XWREF REF VSS cparasitic c=30f
XWBUF BUFOUT VSS cparasitic c=15f
XWIBO IBOTA VSS cparasitic c=20f
XWIBB IBBUF VSS cparasitic c=20f
XWIU IUNIT VSS cparasitic c=20f
XWIBG IBGUARD VSS cparasitic c=20f
XWGRD GUARD VSS cparasitic c=30f

.ends afe
