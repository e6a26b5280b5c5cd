#!/usr/bin/env python3
"""C1/CF of the capacitor array."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_bench import environment, read_currents, run, run_deck  # noqa: E402


NOMINAL = 50.0
REPORT_HZ = 1e3

# X is held at 0 V by a source that reads its current, while TOP and then OUTP are driven with
# 1 V, so the ratio of the two currents is the gain with an ideal OTA, wiring included.
DECK = """\
* C1/CF of cap_array
.include "{header}"
.include "{netlist}"
Xdut top x outp cap_array
Vx x 0 dc 0
Vtop top 0 dc 0 ac 1
Voutp outp 0 dc 0 ac 0
.control
set num_threads=1
ac dec 2 100 10k
wrdata from_top.txt i(vx)
alter @vtop[acmag]=0
alter @voutp[acmag]=1
ac dec 2 100 10k
wrdata from_outp.txt i(vx)
.endc
.end
"""


def ratios(from_top, from_outp):
    """[(frequency, |I from TOP| / |I from OUTP|)] of two runs over the same frequencies."""
    if [freq for freq, _ in from_top] != [freq for freq, _ in from_outp]:
        raise ValueError("the two runs have different frequencies")
    found = []
    for (freq, top), (_, outp) in zip(from_top, from_outp):
        if abs(top) == 0 or abs(outp) == 0:
            raise ValueError(f"no current into X at {freq:g} Hz")
        found.append((freq, abs(top) / abs(outp)))
    return found


def worst(found, nominal=NOMINAL):
    """The (frequency, ratio) farthest from nominal; the first of equals."""
    if not found:
        raise ValueError("no ratio to judge")
    return max(found, key=lambda pair: abs(pair[1] - nominal))


def farads(rows, at_hz=REPORT_HZ):
    """The capacitance that a 1 V drive gives at the frequency nearest at_hz."""
    freq, current = min(rows, key=lambda row: abs(math.log(row[0] / at_hz)))
    return abs(current) / (2 * math.pi * freq)


def simulate(folder, header, netlist):
    """Run the deck in folder; return the two current files."""
    return run_deck(folder, "cap_ratio", DECK.format(header=header, netlist=netlist), ["from_top.txt", "from_outp.txt"])


def main():
    header, netlist, folder = environment()
    top_file, outp_file = simulate(folder, header, netlist)
    from_top, from_outp = read_currents(top_file), read_currents(outp_file)
    freq, ratio = worst(ratios(from_top, from_outp))
    print(f"cap_ratio: worst at {freq:g} Hz")
    print(f"c1_ff = {farads(from_top) * 1e15:.6g}")
    print(f"cf_ff = {farads(from_outp) * 1e15:.6g}")
    print(f"ratio = {ratio:.6g}")


if __name__ == "__main__":
    run("cap_ratio", main)
