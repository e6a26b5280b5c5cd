#!/usr/bin/env python3
"""gm/ID tables of the SG13G2 MOS devices, simulated in ngspice."""
import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", "cornerMOSlv.lib", +1),
    "lv_pmos": ("sg13_lv_pmos", "cornerMOSlv.lib", -1),
    "hv_nmos": ("sg13_hv_nmos", "cornerMOShv.lib", +1),
    "hv_pmos": ("sg13_hv_pmos", "cornerMOShv.lib", -1),
}
LENGTHS = {
    "lv_nmos": [0.13, 0.26, 0.5, 1.0, 2.0, 4.0],
    "lv_pmos": [0.13, 0.26, 0.5, 1.0, 2.0, 4.0],
    "hv_nmos": [0.45, 1.0, 2.0, 5.0, 10.0],
    "hv_pmos": [0.4, 1.0, 2.0, 5.0, 10.0],
}
WIDTH_UM = 5.0
VGS_STEP = 0.005
DV_DS = 0.01


def deck(device, length_um, vds, temp, corner):
    name, lib, sign = DEVICES[device]
    vmax = 1.2 if device.startswith("lv") else 2.0
    lines = [
        f"gm/ID sweep {device} L={length_um}u",
        f".lib {MODELS / lib} mos_{corner}",
        f".temp {temp}",
        f"vd d 0 {sign * vds}",
        f"vd2 d2 0 {sign * (vds + DV_DS)}",
        "vg g 0 0",
        f"xm d g 0 0 {name} w={WIDTH_UM}u l={length_um}u ng=1 "
        f"as={WIDTH_UM * 0.3}p ad={WIDTH_UM * 0.3}p ps={2 * WIDTH_UM + 0.6}u pd={2 * WIDTH_UM + 0.6}u",
        f"xm2 d2 g 0 0 {name} w={WIDTH_UM}u l={length_um}u ng=1 "
        f"as={WIDTH_UM * 0.3}p ad={WIDTH_UM * 0.3}p ps={2 * WIDTH_UM + 0.6}u pd={2 * WIDTH_UM + 0.6}u",
        ".control",
        f"dc vg 0 {sign * vmax} {sign * VGS_STEP}",
        "wrdata sweep.txt i(vd) i(vd2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {OSDI / n}\n" for n in names)


def sweep(device, length_um, vds, temp, corner, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    (workdir / "sweep.sp").write_text(deck(device, length_um, vds, temp, corner))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, capture_output=True, text=True)
    data_file = workdir / "sweep.txt"
    if run.returncode != 0 or not data_file.exists():
        sys.exit(f"ngspice failed for {device} L={length_um}: {run.stderr[-2000:]}")
    data = np.loadtxt(data_file)
    sign = DEVICES[device][2]
    vgs = np.abs(data[:, 0])
    current = -sign * data[:, 1]
    current2 = -sign * data[:, 3]
    return vgs, current, current2


def derive(vgs, current, current2, width_m, dv_ds=DV_DS):
    """Return gm/ID rows from a VGS sweep at VDS and at VDS + dv_ds."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    current2 = np.asarray(current2, dtype=float)
    if vgs.ndim != 1 or len(vgs) < 3 or current.shape != vgs.shape or current2.shape != vgs.shape:
        raise ValueError("gmid: sweep needs at least three points of VGS, ID and ID at VDS + dV")
    if not np.all(np.isfinite(current)) or not np.all(np.diff(vgs) > 0):
        raise ValueError("gmid: sweep is not finite or VGS is not rising")
    gm = np.gradient(current, vgs)
    gds = (current2 - current) / dv_ds
    rows = []
    for v, i, g, o in zip(vgs, current, gm, gds):
        if i <= 0:
            continue
        rows.append({
            "vgs": v, "id_a": i, "gm_s": g, "gds_s": o,
            "gm_id": g / i, "id_w": i / width_m,
            "gain": g / o if o > 0 else float("inf"),
        })
    return rows


def table(device, length_um, vds, temp, corner, workdir):
    vgs, current, current2 = sweep(device, length_um, vds, temp, corner, workdir)
    return derive(vgs, current, current2, WIDTH_UM * 1e-6)


def lookup(rows, gm_id):
    """Return the row nearest the target gm/ID above the peak in VGS, or None if the peak is lower.

    Below the peak the curve rises again through the same values in deep subthreshold, where
    junction leakage and DIBL shape it, so only the falling side is a usable bias point.
    """
    if not rows:
        raise ValueError("gmid: empty table")
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    if gm_id > rows[peak]["gm_id"]:
        return None
    return min(rows[peak:], key=lambda r: abs(r["gm_id"] - gm_id))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vds", type=float, default=0.4)
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for device in args.devices:
        path = out / f"{device}_{args.corner}_{args.temp:g}C.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", "vgs", "id_a", "gm_s", "gds_s", "gm_id", "id_w", "gain"])
            for length in LENGTHS[device]:
                print(f"gmid: {device} L={length}u", flush=True)
                rows = table(device, length, args.vds, args.temp, args.corner,
                             out / "run" / f"{device}_{args.corner}_{args.temp:g}C")
                for r in rows:
                    writer.writerow([length, f"{r['vgs']:.4f}", f"{r['id_a']:.5e}", f"{r['gm_s']:.5e}",
                                     f"{r['gds_s']:.5e}", f"{r['gm_id']:.3f}", f"{r['id_w']:.5e}",
                                     f"{r['gain']:.2f}"])
                peak = max(r["gm_id"] for r in rows)
                for target in (25, 20, 15, 10):
                    r = lookup(rows, target)
                    if r is None:
                        print(f"  gm/ID {target:>2}: unreachable, peak {peak:.1f}", flush=True)
                        continue
                    print(f"  gm/ID {target:>2}: ID/W {r['id_w']:.3e} A/m  VGS {r['vgs']:.3f} V"
                          f"  gm/gds {r['gain']:.0f}", flush=True)
        print(f"gmid: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
