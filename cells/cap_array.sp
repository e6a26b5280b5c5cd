* Input and feedback capacitors
.subckt cap_array TOP X OUTP

* C1, 50 units
* Every unit is the CF unit, so C1/CF is set by count and tracks over process.
* Top plates face X, bottom plates take the larger parasitic on TOP and OUTP.
XC1_01 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_02 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_03 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_04 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_05 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_06 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_07 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_08 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_09 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_10 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_11 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_12 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_13 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_14 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_15 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_16 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_17 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_18 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_19 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_20 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_21 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_22 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_23 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_24 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_25 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_26 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_27 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_28 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_29 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_30 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_31 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_32 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_33 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_34 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_35 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_36 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_37 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_38 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_39 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_40 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_41 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_42 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_43 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_44 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_45 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_46 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_47 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_48 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_49 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1
XC1_50 X TOP cap_cmim w=16.27u l=16.27u mm_ok=1

* CF, one unit of 400 fF
XCF X OUTP cap_cmim w=16.27u l=16.27u mm_ok=1

.ends cap_array
