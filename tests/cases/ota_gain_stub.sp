* Stub OTA whose gm is 62.832 uS per uA out of IB, into 1 GOhm and 10 pF (60.00 dB at 1 kHz)
.subckt ota INP INM OUT IB VDD VSS
Vib IB VSS dc 0
Bgm VSS OUT I = -i(Vib) * 62.832 * v(INP, INM)
Rout OUT VSS 1G
Cload OUT VSS 10p
Rsupply VDD VSS 1G
.ends ota
