#!/usr/bin/env python3
"""Transconductance of the feedback transconductor at low frequency."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_bench import environment, read_currents, run, run_deck  # noqa: E402


# tail current of code 35 and the level of INM and OUT
TAIL_AMPS = 87.5e-12
COMMON_VOLTS = 0.35
# the response is 3 dB down only near 10 kHz at tt, so this band is flat
BAND_HZ = (1e-3, 1e-1)
FLATNESS = 0.01

DECK = """\
* gm_f of fb_gm
.include "{header}"
.include "{netlist}"
Xdut inp inm out itail vdd 0 fb_gm
Vdd vdd 0 dc {{vdd}}
Vinp inp 0 dc {common} ac 1
Vinm inm 0 dc {common}
Vout out 0 dc {common}
Itail vdd itail dc {tail}
.control
set num_threads=1
ac dec 2 {start} {stop}
wrdata gm.txt i(vout)
.endc
.end
"""


def lowest(rows, flatness=FLATNESS):
    """The (frequency, |current|) of least magnitude, from a band that must be flat to within flatness."""
    if not rows:
        raise ValueError("no current to judge")
    magnitudes = [(freq, abs(current)) for freq, current in rows]
    least, most = min(magnitudes, key=lambda pair: pair[1]), max(pair[1] for pair in magnitudes)
    if least[1] == 0:
        raise ValueError(f"no current into OUT at {least[0]:g} Hz")
    if most / least[1] - 1 > flatness:
        raise ValueError(f"the band is not flat: {least[1]:.4g} A to {most:.4g} A, so it is not at low frequency")
    return least


def simulate(folder, header, netlist):
    """Run the deck in folder and return the file of the current into OUT."""
    text = DECK.format(header=header, netlist=netlist, common=COMMON_VOLTS, tail=TAIL_AMPS,
                       start=BAND_HZ[0], stop=BAND_HZ[1])
    return run_deck(folder, "gm_f", text, ["gm.txt"])[0]


def main():
    header, netlist, folder = environment()
    freq, amps = lowest(read_currents(simulate(folder, header, netlist)))
    print(f"gm_f: least at {freq:g} Hz for 1 V on INP")
    print(f"gm_f = {amps * 1e12:.6g}")


if __name__ == "__main__":
    run("gm_f", main)
