* Artifact blanking switches
.subckt blank_sw IN TOP X OUTP SER SER_B RST RST_B VDD VSS

* S_ser, pad to C1
* The NMOS carries the signal at REF; 4/0.13 stays under 2 kOhm at ss_cold with 0.64 V of drive.
XSN IN SER TOP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP IN SER_B TOP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S_ser dummies on TOP
* Half-size and shorted, driven in antiphase, so they take back the channel charge that
* the main devices dump onto the held plate when S_ser opens.
XDSN TOP SER_B TOP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDSP TOP SER TOP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S_rst across CF
* NMOS alone, because an off thin-oxide PMOS with its gate at VDD tunnels about 2 pA into X
* at 70 C, against 0.3 pA for everything on X. Minimum size keeps the off NMOS near 0.1 pA.
XRN X RST OUTP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* S_rst dummy on X
* Thick oxide, because a thin-oxide dummy held on at VDD tunnels pA into X while recording.
* 0.3/0.5 holds about the channel charge that the main device releases toward X at tt.
XDRN X RST_B X VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends blank_sw
