* startup stub
* OUTP follows the supply ramp to 0.6 V, then carries a bump of first volts at 1 ms
* and one of second volts at 6 ms, each held for 0.2 ms and decaying linearly over
* 0.3 ms, and an 8 mV ripple at 9 ms. RST falls at 55 us, 1.55 ms and 5.205 ms. FAST falls
* at 0.35 ms, where the filtered reference steps by fstep and then ramps by 1 mV in 1 ms.
* GUARD rises to 0.5 V with the supply and reaches 3 mV below REF at tguard. VQ follows the
* supply, sits vqinit off it from 1.4 ms to 1.6 ms and vqhold off it from 3 ms on. The tail
* current through VTAIL sits at tailinit until 2 ms and settles at 36 uA by 3 ms.
.param first=0.1 second=15m fstep=0.4m tguard=0.1m vqinit=-2m vqhold=0.5m tailinit=36u
VDD vdd 0 PWL(0 0 20u 1.2)
VREF ref 0 PWL(0 0 20u 0.6)
VGUARD guard 0 PWL(0 0 20u 0.5 {tguard} 0.597)
XDUT vdd stub_top

.subckt stub_top vdd
VRST rst 0 PWL(0 0 20u 1.2 50u 1.2 60u 0 0.5m 0 0.51m 1.2 1.5m 1.2 1.6m 0 5.2m 0 5.21m 1.2 5.4m 1.2 5.41m 0)
VFAST fast 0 PWL(0 0 20u 1.2 0.35m 1.2 0.3501m 0)
XAFE vdd stub_afe
.ends

.subckt stub_afe vdd
VOUTP outp 0 PWL(0 0 20u 0.6 0.9m 0.6 1.0m {0.6+first} 1.2m {0.6+first} 1.5m 0.6
+ 5.9m 0.6 6.0m {0.6+second} 6.2m {0.6+second} 6.5m 0.6
+ 8.9m 0.6 9.0m 0.608 9.2m 0.608 9.3m 0.6)
XPRE vdd stub_pre
XBIAS stub_bias
.ends

.subckt stub_bias
VREFF reff 0 PWL(0 0.35 0.35m 0.35 0.3501m {0.35+fstep} 1.3501m {0.351+fstep})
.ends

.subckt stub_pre vdd
VX x 0 DC 0.6
VTAIL itail 0 DC 0.9
ITAIL 0 itail PWL(0 0 20u {tailinit} 2m {tailinit} 3m 36u)
XRST stub_rst
.ends

.subckt stub_rst
VQ vq 0 PWL(0 0 20u 1.2 1.4m 1.2 1.41m {1.2+vqinit} 1.6m {1.2+vqinit} 1.61m 1.2 3m 1.2 3.01m {1.2+vqhold})
.ends
