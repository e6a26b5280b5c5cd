Sequencer at transistor level in the channel benches
====================================================

Failure
-------

The first whole-channel benches ran the synthesised sequencer as the kit's
cells at transistor level. The ``function`` bench stopped with "timestep too
small" at a clock edge after 70 us, and a profile of the first 200 us took
71 s of CPU for 2858 time points, or about 6 minutes per simulated
millisecond. The function, start-up and recovery benches simulate 12 to
17.5 ms each at three corners, with ten mismatch samples of the recovery
bench, which would take hours. The sequencer's own transistor-level deck
(``benches/seq_tran.sp``, 42 cells, 774 transistors) also stops at a clock
edge with a 1 Ohm supply and 5 ns clock edges, and with a maximum step of
1 us or more the flip-flops reach states that the logic cannot reach.

Cause
-----

Every clock edge forces the time step down to picoseconds and back up
through about 80 points, and every point evaluates all PSP transistors of the
channel. The flip-flops' internal nodes switch in tens of picoseconds.

Fix
---

The whole-channel benches run the same synthesised gate-level netlist
(``build/blank_seq/blank_seq.v``) in Icarus through ngspice's d_cosim, with
the netlist's last-stage cells at transistor level driving the switch lines
(``benches/cosim``): the AND2 to RST_B and the inverters to RST, SER and
FAST, and an inverter in place of the blanking latch's output stage on
SER_B. The lines thus keep the order and skew of the netlist, which the
reset switch's charge at the RECORD edge once depended on
(doc/notes/record_edge_charge.rst). The function bench then takes under 2
minutes at tt. With these cells the benches that ramp the supply (function,
startup, power) stopped with timestep too small at tt and ff_hot as GUARD,
not yet held, crossed three times n UT of the pad cell's junction diodes
(78 mV at tt, 89.5 mV at ff_hot), where ngspice's diode model changes
expression and the kit's diodes step in current. The whole-channel fixture
now integrates with trap, which passed every corner of the three benches. The
logic itself is checked in Icarus by the ``seq`` bench on the RTL and on the
netlist, and the stock flow times the routed netlist. The channel with
every logic cell at transistor level is not shown by any run. The plan
(shoal-front architecture, section Verification) now takes the gate-level netlist in
Icarus through d_cosim, with kit cells at transistor level on the switch
lines, as the whole-channel bench, since the specification asks that
the logic act during the run, so the item has left the pending list.
