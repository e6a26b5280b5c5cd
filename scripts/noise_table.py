#!/usr/bin/env python3
"""Input-referred noise by device from an ngspice noise summary."""
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^inoise_total(?:_(?P<name>\S.*?))?\s*=\s*(?P<value>\S+)\s*$")
SUFFIXES = ("_flicker", "_thermal", "_1overf", "_id", "_rs", "_igig", "_idid", "_igs", "_igd",
            "_ig", "_shot", " noise")
ELECTRODE = ".xel."


def parse(text):
    """Return (total, {device: volts rms}) from 'inoise_total... = value' lines."""
    total = None
    devices = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"noise_table: unparsed line: {line!r}")
        value = float(match.group("value"))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise_table: bad value in {line!r}")
        name = match.group("name")
        if name is None:
            total = value
        elif not name.endswith(SUFFIXES):
            devices[name] = value
    if total is None or not devices:
        raise ValueError("noise_table: no inoise_total or no device lines")
    return total, devices


def electrode_share(devices):
    """Root sum of squares of the electrode model's devices."""
    parts = [value for name, value in devices.items() if ELECTRODE in name]
    if not parts:
        raise ValueError("noise_table: no electrode device in the summary")
    return math.sqrt(sum(value * value for value in parts))


# groups of the channel, first match wins
GROUPS = [
    ("electrode", ".xel."),
    ("OTA input pair", ".xota.xm1.", ".xota.xm2."),
    ("OTA NMOS mirrors", ".xota.xm3", ".xota.xm4", ".xota.xm5", ".xota.xm6"),
    ("OTA PMOS mirror", ".xota.xm7", ".xota.xm8"),
    ("OTA tail and its reference", ".xota.xmb0.", ".xota.xmt.", ".xbias.xmo", ".xbias.xmn"),
    ("OTA cascodes and their bias", ".xota."),
    ("transconductor", ".xfb."),
    ("trim divider", ".xdiv."),
    ("REF buffer and filter", ".xbias.xb", ".xbias.xrf", ".xbias.xcf"),
    ("REF generator", ".xbias.xmp", ".xbias.xmr", ".xbias.xr"),
    ("switches and pad protection", ".xser.", ".xrst.", ".xesd.", ".xguard.", "xpadcell."),
]


def grouped(devices):
    """Root sum of squares by group, largest first, with unmatched devices under 'rest'."""
    sums = {}
    for name, value in devices.items():
        group = next((label for label, *patterns in GROUPS if any(p in name for p in patterns)), "rest")
        sums[group] = sums.get(group, 0.0) + value * value
    return sorted(((label, math.sqrt(total)) for label, total in sums.items()), key=lambda item: -item[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (sys.argv[1] if len(sys.argv) > 1 else "noise_devices.txt")
    print(f"noise_table: reading {path}", flush=True)
    total, devices = parse(path.read_text())
    electrode = electrode_share(devices)
    print(f"electrode_uv = {electrode * 1e6:.4g}")
    print(f"circuit_uv = {math.sqrt(max(total ** 2 - electrode ** 2, 0.0)) * 1e6:.4g}")
    print("noise_table: input-referred contributions by group (uVrms)")
    for label, value in grouped(devices):
        print(f"  {value * 1e6:8.3f}  {label}")
    print("noise_table: largest input-referred contributions (uVrms)")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"  {value * 1e6:8.3f}  {name}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(str(error))
