#!/usr/bin/env python3
"""Shared parts of the drawn blocks' command benches."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find|unknown subckt|no such|singular matrix", re.I | re.M)


def environment():
    """The header, netlist and folder that signoff gives a command bench."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set: run this through signoff") from None
    return header, netlist, Path(folder)


def read_columns(path, count, minimum=1):
    """Rows of count finite floats from an ngspice wrdata file, at least minimum of them."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
            got = f"{len(values)} numbers"
        except ValueError:
            values, got = [], "text"
        if len(values) != count:
            raise ValueError(f"{path}:{number}: expected {count} numbers, got {got}: {line.strip()[:60]!r}")
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: value that is not finite: {line.strip()[:60]!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    if len(rows) < minimum:
        raise ValueError(f"{path}: {len(rows)} rows of data, at least {minimum} expected")
    return rows


def read_currents(path):
    """[(frequency, complex current)] from an ngspice wrdata file of one complex vector."""
    rows = []
    for freq, real, imag in read_columns(path, 3):
        if freq <= 0:
            raise ValueError(f"{path}: bad frequency {freq:g}")
        rows.append((freq, complex(real, imag)))
    return rows


def run_deck(folder, name, text, outputs):
    """Write and run the deck name.sp in folder, and return the paths of its output files."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    files = [folder / output for output in outputs]
    for one in files:
        one.unlink(missing_ok=True)
    print(f"{name}: running ngspice in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log) or not all(one.exists() for one in files):
        raise RuntimeError(f"ngspice failed (exit {done.returncode}); see {folder / (name + '.log')}")
    return files


def run(name, main):
    """Run main and exit non-zero with the bench's name on any failure."""
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"{name}: {error}")
