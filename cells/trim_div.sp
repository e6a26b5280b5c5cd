* Trim current divider
.subckt trim_div IUNIT T0 T1 T2 T3 T4 ITAIL VDD VSS

* input diode, 25 units
* Each ladder below draws the current of one unit device (IUNIT / 25), and one trim unit is
* IUNIT / 800, or 2.5 pA from 2 nA. Every device has the same W/L and sits in weak inversion,
* so the ratio holds over corners and temperature.
XD00 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD01 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD02 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD03 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD04 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD05 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD06 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD07 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD08 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD09 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD10 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD11 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD12 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD13 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD14 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD15 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD16 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD17 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD18 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD19 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD20 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD21 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD22 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD23 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD24 IUNIT IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switched ladder, 16 8 4 2 1 units
* Legs are two units in series and the series arms one unit, all gates on IUNIT, so the
* branch currents halve at each node. Every leg must end in saturation, on ITAIL or VSS.
XAL16A AM16 IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL16B A16 IUNIT AM16 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAS1 A1 IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL8A AM8 IUNIT A1 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL8B A8 IUNIT AM8 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAS2 A2 IUNIT A1 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL4A AM4 IUNIT A2 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL4B A4O IUNIT AM4 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAS3 A3 IUNIT A2 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL2A AM2 IUNIT A3 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL2B A2O IUNIT AM2 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAS4 A4 IUNIT A3 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL1A AM1 IUNIT A4 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAL1B A1O IUNIT AM1 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XALTA AMT IUNIT A4 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XALTB VSS IUNIT AMT VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fixed ladder, 16 + 8 + 1 = 25 units to the tail
XBL16A BM16 IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL16B ITAIL IUNIT BM16 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBS1 B1 IUNIT VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL8A BM8 IUNIT B1 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL8B ITAIL IUNIT BM8 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBS2 B2 IUNIT B1 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL4A BM4 IUNIT B2 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL4B VSS IUNIT BM4 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBS3 B3 IUNIT B2 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL2A BM2 IUNIT B3 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL2B VSS IUNIT BM2 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBS4 B4 IUNIT B3 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL1A BM1 IUNIT B4 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL1B ITAIL IUNIT BM1 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBLTA BMT IUNIT B4 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBLTB VSS IUNIT BMT VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering switches
* An off branch is dumped to VSS instead of left open, because an open leg would upset the
* division. Both switches are PMOS so that the off one sits at VSG below -0.3 V.
XS0ON ITAIL TB0 A1O VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0OFF VSS T0 A1O VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1ON ITAIL TB1 A2O VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1OFF VSS T1 A2O VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2ON ITAIL TB2 A4O VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2OFF VSS T2 A4O VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3ON ITAIL TB3 A8 VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3OFF VSS T3 A8 VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4ON ITAIL TB4 A16 VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4OFF VSS T4 A16 VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim bit inverters
XI0P TB0 T0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N TB0 T0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P TB1 T1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N TB1 T1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P TB2 T2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N TB2 T2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P TB3 T3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N TB3 T3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P TB4 T4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N TB4 T4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_div
