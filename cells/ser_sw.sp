* Series blanking switch
.subckt ser_sw IN TOP SER SER_B VSS

* S_ser, pad to C1
* Thick oxide, so that no gate faces TOP with VDD across thin oxide while TOP holds its charge.
* The NMOS alone carries the signal near 0.33 V. At ss_cold it has only 0.75 V of drive against
* a threshold near 0.7 V, so it needs 200/0.45 to stay under 2 kOhm (1.4 kOhm).
XSN IN SER TOP VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=68p ad=68p ps=400.68u pd=400.68u

* S_ser dummy on TOP
* Half-size and shorted, driven in antiphase, so it takes back the channel charge that the
* main device dumps onto the held plate when S_ser opens.
XDSN TOP SER_B TOP VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

.ends ser_sw
