* Capacitive-feedback preamplifier
.subckt preamp IN REF OUTP SER SER_B RST RST_B IBOTA IUNIT T0 T1 T2 T3 T4 VDD VSS

XSW IN TOP X OUTP SER SER_B RST RST_B VDD VSS blank_sw
XCAP TOP X OUTP cap_array
XOTA REF X OUTP IBOTA VDD VSS ota
XFB OUTP REF X ITAIL VDD VSS fb_gm
XDIV IUNIT T0 T1 T2 T3 T4 ITAIL VDD VSS trim_div

* estimated wire loads
* TOP carries the bottom plates of C1, about 0.015 fF/um2 of Metal5 over 13,000 um2.
XWTOP TOP VSS cparasitic c=200f
XWX X VSS cparasitic c=15f
XWOUTP OUTP VSS cparasitic c=20f
XWTAIL ITAIL VSS cparasitic c=5f

.ends preamp
