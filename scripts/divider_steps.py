#!/usr/bin/env python3
"""Code steps of the trim divider."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_bench import environment, read_columns, run, run_deck  # noqa: E402

UNIT_AMPS = 2e-9
# fb_gm holds its tail between 0.76 and 0.88 V over the corners, with REF at 0.35 V
TAIL_VOLTS = 0.8
CODES = 32

# The code sits half a step above the integer, so that floor() never meets a rounding edge.
BIT = "Bt{bit} t{bit} 0 V = v(vdd) * (floor(v(code) / {low}) - 2 * floor(v(code) / {high}))"

DECK = """\
* code steps of trim_div
.include "{header}"
.include "{netlist}"
Xdut iunit t0 t1 t2 t3 t4 itail vdd 0 trim_div
Vdd vdd 0 dc {{vdd}}
Iunit iunit 0 dc {unit}
Vtail itail 0 dc {tail}
Vcode code 0 dc 0.5
{bits}
.control
set num_threads=1
dc vcode 0.5 {last} 1
wrdata tail.txt i(vtail)
.endc
.end
"""


def read_tail(path):
    """The current out of ITAIL at codes 0 to 31, from an ngspice wrdata file of the code sweep."""
    rows = read_columns(path, 2, CODES)
    if len(rows) != CODES:
        raise ValueError(f"{path}: {len(rows)} codes, {CODES} expected")
    for code, (swept, _) in enumerate(rows):
        if abs(swept - (code + 0.5)) > 1e-6:
            raise ValueError(f"{path}: row {code + 1} is at code {swept:g}, not {code + 0.5:g}")
    return [amps for _, amps in rows]


def steps(tail):
    """(fixed_steps, least step in percent of the mean step, the code below that step)."""
    if len(tail) != CODES:
        raise ValueError(f"{len(tail)} codes, {CODES} expected")
    if tail[0] <= 0:
        raise ValueError(f"no current out of ITAIL at code 0 ({tail[0]:.4g} A)")
    step = (tail[-1] - tail[0]) / (CODES - 1)
    if step <= 0:
        raise ValueError(f"the tail does not rise from code 0 to {CODES - 1}")
    rises = [high - low for low, high in zip(tail, tail[1:])]
    least = min(range(len(rises)), key=rises.__getitem__)
    return tail[0] / step, 100 * rises[least] / step, least


def simulate(folder, header, netlist):
    """Run the code sweep in folder and return the file of the tail current."""
    bits = "\n".join(BIT.format(bit=bit, low=2 ** bit, high=2 ** (bit + 1)) for bit in range(5))
    text = DECK.format(header=header, netlist=netlist, unit=UNIT_AMPS, tail=TAIL_VOLTS, bits=bits,
                       last=CODES - 0.5)
    return run_deck(folder, "divider_steps", text, ["tail.txt"])[0]


def main():
    header, netlist, folder = environment()
    tail = read_tail(simulate(folder, header, netlist))
    fixed, least, code = steps(tail)
    print(f"divider_steps: {tail[0] * 1e12:.4g} pA at code 0, {tail[-1] * 1e12:.4g} pA at code {CODES - 1}")
    print(f"divider_steps: least step from code {code} to {code + 1}")
    print(f"fixed_steps = {fixed:.6g}")
    print(f"monotonic_min_step_pct = {least:.6g}")


if __name__ == "__main__":
    run("divider_steps", main)
