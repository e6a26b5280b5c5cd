# Blanking sequencer

SEQ_BUILD := build/blank_seq

.PHONY: seq seq-bench seq-flow

seq: $(SEQ_BUILD)/blank_seq.sp

$(SEQ_BUILD)/blank_seq.v: rtl/blank_seq.sv scripts/synth_seq.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/blank_seq.sp: $(SEQ_BUILD)/blank_seq.v scripts/seq_spice.py | setup
	$(PYTHON) scripts/seq_spice.py $< $@

seq-bench: seq
	$(PYTHON) scripts/seq_bench.py

seq-flow: seq
	$(PYTHON) flow/blank_seq/run.py
