* Sequencer as its synthesised netlist in Icarus
* The gate-level netlist of build/blank_seq runs in Icarus through d_cosim, and kit buffers
* drive the switch lines, because the same cells at transistor level cost about 80 time
* points on every clock edge.
.subckt blank_seq_gl CLK STIM RST_N SER SER_B RST RST_B FAST VDD VSS

* input bridges at half supply
ABRIN [CLK STIM RST_N] [clk_d stim_d rstn_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* netlist in Icarus
ASEQ [clk_d stim_d rstn_d] [ser_d serb_d rst_d rstb_d fast_d] seq_netlist
.model seq_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/blank_seq/blank_seq_cosim.vvp"]

* output bridges into kit buffers
ABROUT [ser_d serb_d rst_d rstb_d fast_d] [ser_a serb_a rst_a rstb_a fast_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n
XDSER SER ser_a VDD VSS sg13g2_buf_1
XDSERB SER_B serb_a VDD VSS sg13g2_buf_1
XDRST RST rst_a VDD VSS sg13g2_buf_1
XDRSTB RST_B rstb_a VDD VSS sg13g2_buf_1
XDFAST FAST fast_a VDD VSS sg13g2_buf_1

.ends blank_seq_gl
