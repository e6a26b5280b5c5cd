#!/usr/bin/env python3
"""Open-loop gain of the preamplifier OTA."""
import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_bench import environment, read_columns, run, run_deck  # noqa: E402


# REF on INP, and the bias block's current out of IB
REF_VOLTS = 0.35
BIAS_AMPS = 1e-6
REPORT_HZ = 1e3
# OUT must settle near REF, or the output stack is not where it runs in the preamplifier
OUT_RANGE = (0.25, 0.45)

# The inductor closes the loop from OUT to INM at DC only, so OUT settles at REF plus the offset.
# Above a few uHz the capacitor holds its far end, and INM sees the AC source alone.
DECK = """\
* open-loop gain of ota
.include "{header}"
.include "{netlist}"
Xdut inp inm out ib vdd 0 ota
Vdd vdd 0 dc {{vdd}}
Vinp inp 0 dc {ref}
Iib ib 0 dc {bias}
Lfb out fb 1e9
Cfb fb 0 1
Vac inm fb dc 0 ac 1
.control
set num_threads=1
op
wrdata out_dc.txt v(out)
ac dec 10 100 10k
wrdata gain.txt v(out) v(inm)
.endc
.end
"""


def read_gain(path):
    """[(frequency, complex OUT over INM)] from wrdata of v(out) and v(inm), which repeats the frequency."""
    found = []
    for freq, out_real, out_imag, again, inm_real, inm_imag in read_columns(path, 6):
        if freq <= 0 or again != freq:
            raise ValueError(f"{path}: bad frequency {freq:g}")
        inm = complex(inm_real, inm_imag)
        if inm == 0:
            raise ValueError(f"{path}: no signal on INM at {freq:g} Hz")
        found.append((freq, complex(out_real, out_imag) / inm))
    return found


def gain_db(found, at_hz=REPORT_HZ):
    """The gain in dB at at_hz, which must be one of the frequencies within 1%."""
    if not found:
        raise ValueError("no gain to judge")
    freq, gain = min(found, key=lambda row: abs(math.log(row[0] / at_hz)))
    if abs(freq / at_hz - 1) > 0.01:
        raise ValueError(f"no point near {at_hz:g} Hz (nearest {freq:g} Hz)")
    if gain == 0:
        raise ValueError(f"no output at {freq:g} Hz")
    degrees = math.degrees(cmath.phase(gain))
    # INM is the inverting input, so OUT lags the inversion by at most 90 degrees here
    if not 0 < degrees <= 180:
        raise ValueError(f"OUT is not inverted from INM at {freq:g} Hz (phase {degrees:.1f} degrees)")
    return 20 * math.log10(abs(gain)), degrees


def output_level(path, bounds=OUT_RANGE):
    """OUT's operating point, which must lie within bounds."""
    rows = read_columns(path, 2)
    volts = rows[0][1]
    if not bounds[0] <= volts <= bounds[1]:
        raise ValueError(f"OUT settles at {volts:.4g} V, outside {bounds[0]:g} to {bounds[1]:g} V")
    return volts


def simulate(folder, header, netlist):
    """Run the deck in folder and return the files of OUT's level and of the gain."""
    text = DECK.format(header=header, netlist=netlist, ref=REF_VOLTS, bias=BIAS_AMPS)
    return run_deck(folder, "ota_gain", text, ["out_dc.txt", "gain.txt"])


def main():
    header, netlist, folder = environment()
    level_file, gain_file = simulate(folder, header, netlist)
    volts = output_level(level_file)
    decibels, degrees = gain_db(read_gain(gain_file))
    print(f"ota_gain: OUT at {volts:.4f} V, phase {degrees:.1f} degrees at {REPORT_HZ:g} Hz")
    print(f"out_v = {volts:.6g}")
    print(f"gain_db = {decibels:.6g}")


if __name__ == "__main__":
    run("ota_gain", main)
