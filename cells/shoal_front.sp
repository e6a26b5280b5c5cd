* shoal-front recording channel
.subckt shoal_front PAD GUARD OUT REF IBIAS CLK STIM RST_N SEL T0 T1 T2 T3 T4 VDD VSS

XSEQ CLK STIM RST_N SER SER_B RST RST_B FAST VDD VSS blank_seq
XAFE PAD GUARD OUT REF IBIAS SER SER_B RST RST_B FAST SEL T0 T1 T2 T3 T4 VDD VSS afe

* estimated wire loads of the switch drivers
XWSER SER VSS cparasitic c=10f
XWSERB SER_B VSS cparasitic c=10f
XWRST RST VSS cparasitic c=10f
XWRSTB RST_B VSS cparasitic c=10f
XWFAST FAST VSS cparasitic c=10f

.ends shoal_front
