Blank latch race at reset release
=================================

Failure
-------

The sequencer's Icarus simulation of the synthesised netlist, with the kit's
Verilog models, showed a race on the blank flag at the release of RST_N that
the RTL does not have.

Cause
-----

The blank flag is a latch that STIM sets without a clock and RST_N clears.
Yosys infers no latch with a reset pin, so it built the flag as a plain latch
with its data and enable formed from STIM and RST_N, and that form raced when
RST_N was released.

Fix
---

The synthesis script maps the flag by hand to the kit's latch with a reset
pin (``sg13g2_dlhrq_1``). The RTL and netlist benches both report no failure,
and the reset test reports no unknown output.
