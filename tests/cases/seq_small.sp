* small on sg13g2_stdcell
.subckt small A CLK RN Y Q VDD VSS
X_1_ sampled A VDD VSS sg13g2_inv_1
X_2_ state_0_ nc__2__Q_N CLK sampled RN VDD VSS sg13g2_dfrbp_1
X_3_ Y state_0_ VDD VDD VSS sg13g2_nand2_1
X_4_ state_1_ VDD VSS sg13g2_tielo
Xout_and Q state_1_ state_0_ VDD VSS sg13g2_and2_1
.ends small
