#!/usr/bin/env python3
"""Transconductance of the feedback transconductor at low frequency"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# tail current of code 35 and the level of INM and OUT
TAIL_AMPS = 87.5e-12
COMMON_VOLTS = 0.35
# the response is 3 dB down only near 10 kHz at tt, so this band is flat
BAND_HZ = (1e-3, 1e-1)
FLATNESS = 0.01
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find|unknown subckt|no such|singular matrix", re.I | re.M)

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


def read_currents(path):
    """[(frequency, complex current)] from an ngspice wrdata file of one complex vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            freq, real, imag = map(float, line.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: expected frequency, real and imaginary part, got {line.strip()!r}") from None
        if not all(map(math.isfinite, (freq, real, imag))) or freq <= 0:
            raise ValueError(f"{path}:{number}: bad values {line.strip()!r}")
        rows.append((freq, complex(real, imag)))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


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
    deck = folder / "gm_f.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, common=COMMON_VOLTS, tail=TAIL_AMPS,
                                start=BAND_HZ[0], stop=BAND_HZ[1]))
    out = folder / "gm.txt"
    out.unlink(missing_ok=True)
    print(f"gm_f: running ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "gm_f.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log) or not out.exists():
        raise RuntimeError(f"ngspice failed (exit {done.returncode}); see {folder / 'gm_f.log'}")
    return out


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set: run this through signoff") from None
    freq, amps = lowest(read_currents(simulate(Path(folder), header, netlist)))
    print(f"gm_f: least at {freq:g} Hz for 1 V on INP")
    print(f"gm_f = {amps * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"gm_f: {error}")
