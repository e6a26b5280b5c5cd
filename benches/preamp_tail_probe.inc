* Preamplifier with a probe in the transconductor's tail
* The wiring of cells/preamp.sp with a 0 V source between trim_div and fb_gm, because the
* devices that carry the tail lose their names when both blocks are extracted.
.subckt preamp IN REF OUTP SER SER_B RST RST_B IBOTA IUNIT T0 T1 T2 T3 T4 VDD VSS

XSER IN TOP SER SER_B VSS ser_sw
XRST X OUTP RST RST_B IUNIT VDD VSS rst_sw
XCAP TOP X OUTP cap_array
XOTA REF X OUTP IBOTA VDD VSS ota
XFB OUTP REF X ITAIL VDD VSS fb_gm
VTAIL ITAIL_DIV ITAIL DC 0
XDIV IUNIT T0 T1 T2 T3 T4 ITAIL_DIV VDD VSS trim_div

.ends preamp
