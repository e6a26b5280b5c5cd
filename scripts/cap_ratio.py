#!/usr/bin/env python3
"""C1/CF of the capacitor array, from an AC run of its extracted netlist.

A command bench of signoff/cap_array.toml. X is held at 0 V by a source that
reads its current. TOP is driven with 1 V while OUTP is held at 0 V, then the
other way round. The ratio of the two currents into X is
(C1 + wiring from X to TOP) / (CF + wiring from X to OUTP), which is the gain
with an ideal OTA. The worst ratio from 100 Hz to 10 kHz, the one farthest
from 50, is printed as 'ratio'.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

NOMINAL = 50.0
REPORT_HZ = 1e3
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find|unknown subckt|no such", re.I | re.M)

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


def read_currents(path):
    """[(frequency, complex current)] from an ngspice wrdata file of one complex vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            freq, real, imag = map(float, words)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected frequency, real and imaginary part, got {line.strip()!r}") from None
        if not all(map(math.isfinite, (freq, real, imag))) or freq <= 0:
            raise ValueError(f"{path}:{number}: bad values {line.strip()!r}")
        rows.append((freq, complex(real, imag)))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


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
    deck = folder / "cap_ratio.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist))
    for name in ("from_top.txt", "from_outp.txt"):
        (folder / name).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "cap_ratio.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise RuntimeError(f"ngspice failed (exit {done.returncode}); see {folder / 'cap_ratio.log'}")
    return folder / "from_top.txt", folder / "from_outp.txt"


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set: run this through signoff") from None
    top_file, outp_file = simulate(Path(folder), header, netlist)
    from_top, from_outp = read_currents(top_file), read_currents(outp_file)
    freq, ratio = worst(ratios(from_top, from_outp))
    print(f"cap_ratio: worst at {freq:g} Hz")
    print(f"c1_ff = {farads(from_top) * 1e15:.6g}")
    print(f"cf_ff = {farads(from_outp) * 1e15:.6g}")
    print(f"ratio = {ratio:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"cap_ratio: {error}")
