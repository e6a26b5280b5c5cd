# Blanking sequencer on the stock flow

export DESIGN_NAME = blank_seq
export DESIGN_NICKNAME = blank_seq
export PLATFORM = ihp-sg13g2

# Place and route the netlist that the transistor-level benches simulate
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/blank_seq/blank_seq.v
export SDC_FILE = $(SEQ_ROOT)/flow/blank_seq/constraint.sdc

# Time the slow and fast corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Give the power ring a core of 100 um
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
