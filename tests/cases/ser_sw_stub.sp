* Stub switch of 1.5 kOhm while SER is at 1.2 V, whose TOP leaks 10 pA at 0.3 V while SER_B is at 1.2 V
.subckt ser_sw IN TOP SER SER_B VSS
Bon IN TOP I = v(IN, TOP) * v(SER, VSS) / (1.2 * 1500)
Bheld TOP VSS I = 10p * v(SER_B, VSS) / 1.2 * v(TOP, VSS) / 0.3
.ends ser_sw
