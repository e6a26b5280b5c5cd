* Stub divider whose tail is (25 + code) units of IUNIT / 800
.subckt trim_div IUNIT T0 T1 T2 T3 T4 ITAIL VDD VSS
Vsense VDD unit dc 0
Runit unit IUNIT 1meg
Btail VDD ITAIL I = i(Vsense) / 800 * (25 + (v(T0) + 2 * v(T1) + 4 * v(T2) + 8 * v(T3) + 16 * v(T4)) / v(VDD))
.ends trim_div
