# Blanking sequencer synthesis

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/blank_seq
file mkdir $out

# Read and elaborate
# The cells are read as blackboxes first, so that the cleanup passes after
# mapping know their pin directions and can merge duplicate gates.
read_liberty -lib $lib
read_slang $root/rtl/blank_seq.sv --top blank_seq --blackboxed-module blank_latch

# Map the blank latch by hand
# Yosys infers no latch with a reset pin, and its D and enable form of this
# latch races at the release of RST_N.
set map [open $out/blank_latch.v w]
puts $map {module blank_latch (input set, input clear_n, output q);
    sg13g2_dlhrq_1 cell (.D(1'b1), .GATE(set), .RESET_B(clear_n), .Q(q));
endmodule}
close $map
read_verilog -overwrite $out/blank_latch.v
hierarchy -check -top blank_seq
synth -top blank_seq -flatten

# Buffer the clock
# The clock reaches the macro with edges of a few ns. One buffer gives the
# flip-flops sharp edges and shows the pin a single load.
# Map to the kit's cells
dfflibmap -liberty $lib
abc -liberty $lib
opt_merge
opt_clean -purge

# Buffer the clock
# The clock reaches the macro with edges of a few ns. One buffer gives the
# flip-flops sharp edges and shows the pin a single load.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_4 X:A
opt_clean -purge

# Tie constants and split aliases
# Constants go to tie cells and every port gets its own driver, so the
# netlist has no assign statements left for the SPICE converter.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_merge
opt_clean -purge

# Check and write
check -assert
tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/blank_seq.v
