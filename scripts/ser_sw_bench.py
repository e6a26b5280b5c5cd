#!/usr/bin/env python3
"""On-resistance and held leakage of the series switch."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_bench import environment, read_columns, run, run_deck  # noqa: E402

# The pad's level at ss_cold, where S_ser has least drive: REF at its high edge of 0.38 V less
# the electrode's 50 mV offset.
PAD_VOLTS = 0.33
STEP_VOLTS = 0.01
# TOP held a little below IN, with S_ser off and its dummy on
HELD_VOLTS = 0.3

# One operating point holds two copies: one conducting for the on-resistance, one holding TOP.
DECK = """\
* on-resistance and held leakage of ser_sw
.include "{header}"
.include "{netlist}"
Xon in_on top_on ser_on 0 0 ser_sw
Vin_on in_on 0 dc {in_on}
Vtop_on top_on 0 dc {top_on}
Vser_on ser_on 0 dc {{vdd}}
Xheld in_held top_held 0 ser_b_held 0 ser_sw
Vin_held in_held 0 dc {ref}
Vtop_held top_held 0 dc {held}
Vser_b_held ser_b_held 0 dc {{vdd}}
.control
set num_threads=1
set wr_singlescale
op
wrdata currents.txt i(vin_on) i(vin_held) i(vtop_held)
.endc
.end
"""


def read_currents(path):
    """(current out of IN when on, out of IN when held, out of TOP when held) from the deck's wrdata file."""
    rows = read_columns(path, 4)
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows, one operating point expected")
    return tuple(rows[0][1:])


def figures(on_in, held_in, held_top, step=STEP_VOLTS):
    """(on-resistance in ohm, TOP's leakage in pA, share of it from IN in pA).

    An ngspice source's current is positive into its plus node, so the current that IN
    drives into the conducting switch is -on_in, and the current that the held TOP takes
    from its source is held_top.
    """
    if -on_in <= 0:
        raise ValueError(f"no current from IN to TOP with SER on ({on_in:.4g} A)")
    return step / -on_in, abs(held_top) * 1e12, -held_in * 1e12


def simulate(folder, header, netlist):
    """Run the deck in folder and return the file of its currents."""
    text = DECK.format(header=header, netlist=netlist, ref=PAD_VOLTS, held=HELD_VOLTS,
                       in_on=PAD_VOLTS + STEP_VOLTS / 2, top_on=PAD_VOLTS - STEP_VOLTS / 2)
    return run_deck(folder, "ser_sw", text, ["currents.txt"])[0]


def main():
    header, netlist, folder = environment()
    ron, leak, from_in = figures(*read_currents(simulate(folder, header, netlist)))
    print(f"ser_sw: {STEP_VOLTS * 1e3:g} mV across S_ser about {PAD_VOLTS} V with SER on")
    print(f"ser_sw: TOP held at {HELD_VOLTS} V, IN at {PAD_VOLTS} V, {from_in:.4g} pA out of IN")
    print(f"ron_ohm = {ron:.6g}")
    print(f"top_leak_pa = {leak:.6g}")


if __name__ == "__main__":
    run("ser_sw", main)
