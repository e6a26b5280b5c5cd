* Sequencer as its synthesised netlist in Icarus
* The gate-level netlist of build/blank_seq runs in Icarus through d_cosim, and the netlist's own
* last-stage cells drive the switch lines at transistor level, so that the lines keep their order
* and skew: RST_B from an AND2 and RST from an inverter of RST_B, SER from an inverter of SER_B,
* FAST from an inverter. SER_B leaves the blanking latch (sg13g2_dlhrq_1), whose output stage an
* inverter stands in for. The cells inside the netlist stay in Icarus, because at transistor level
* they cost about 80 time points on every clock edge.
.subckt blank_seq_gl CLK STIM RST_N SER SER_B RST RST_B FAST VDD VSS

* input bridges at half supply
ABRIN [CLK STIM RST_N] [clk_d stim_d rstn_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* netlist in Icarus
ASEQ [clk_d stim_d rstn_d] [ser_d serb_d rst_d rstb_d fast_d] seq_netlist
.model seq_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/blank_seq/blank_seq_cosim.vvp"]

* FAST's inverter takes the complement, as fast_done in the netlist; SER_B's takes SER
AFAST_N fast_d fast_n seq_not
.model seq_not d_inverter rise_delay=1e-12 fall_delay=1e-12

* output bridges into the last-stage cells
ABROUT [ser_d rstb_d fast_n] [ser_a rstb_a fast_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n
XDSERB SER_B ser_a VDD VSS sg13g2_inv_1           $ stand-in for the latch's output stage
XDSER SER SER_B VDD VSS sg13g2_inv_1              $ as _17_ of the netlist
XDRSTB RST_B rstb_a VDD VDD VSS sg13g2_and2_1     $ as _22_, its second input high
XDRST RST RST_B VDD VSS sg13g2_inv_1              $ as _23_
XDFAST FAST fast_a VDD VSS sg13g2_inv_1           $ as _15_

.ends blank_seq_gl
