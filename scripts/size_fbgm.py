#!/usr/bin/env python3
"""Sizing of fb_gm and trim_div from the gm/ID tables."""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MISMATCH = PDK / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
EPS_OX = 3.9 * 8.854e-12


def table(path, length_um):
    rows = []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if abs(float(row["l_um"]) - length_um) < 1e-6:
                rows.append({key: float(value) for key, value in row.items()})
    if not rows:
        sys.exit(f"size_fbgm: no L={length_um}u rows in {path}; run scripts/gmid.py first")
    return rows


def gm_id_at(rows, current_a, width_um):
    # the tables are for W = 5 um, so scale the current to the table width
    target = current_a * 5.0 / width_um
    best = min(rows, key=lambda row: abs(math.log(row["id_a"] / target)))
    return best["gm_id"], best["vgs"]


def avt(device):
    text = MISMATCH.read_text()
    match = re.search(rf"sg13g2_{device}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        sys.exit(f"size_fbgm: no delvto for {device} in {MISMATCH}")
    return float(match.group(1)) * 1e3  # mV um


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--corner", default="tt_27C")
    parser.add_argument("--gm", type=float, default=250e-12, help="gm_f at code 10 in S")
    parser.add_argument("--cf", type=float, default=400e-15, help="feedback capacitor in F")
    parser.add_argument("--ratio", type=int, default=8, help="input pair and mirror ratio K")
    parser.add_argument("--pair", default="12,10", help="pair unit W,L in um")
    parser.add_argument("--mirror", default="3,40", help="mirror unit W,L in um")
    parser.add_argument("--unit", default="4,10", help="divider unit W,L in um")
    parser.add_argument("--iunit", type=float, default=2e-9, help="unit current from the bias block in A")
    args = parser.parse_args()

    tables = Path(args.tables)
    pmos = tables / f"hv_pmos_{args.corner}.csv"
    nmos = tables / f"hv_nmos_{args.corner}.csv"
    pair_w, pair_l = map(float, args.pair.split(","))
    mirror_w, mirror_l = map(float, args.mirror.split(","))
    unit_w, unit_l = map(float, args.unit.split(","))
    k = args.ratio

    # output-side current sets gm_f, since gm_f = I(M2) gm/ID
    gm_id_p, vsg = gm_id_at(table(pmos, 10.0), 10e-12, pair_w * 10.0 / pair_l)
    gm_id_n, _ = gm_id_at(table(nmos, 10.0), 10e-12, mirror_w * 10.0 / mirror_l)
    i_out = args.gm / gm_id_p
    i_tail = (k + 1) * i_out
    print(f"size_fbgm: gm/ID pmos {gm_id_p:.1f}, nmos {gm_id_n:.1f} /V; |VGS| pmos {vsg:.3f} V")
    print(f"size_fbgm: I(M2) {i_out * 1e12:.1f} pA, tail {i_tail * 1e12:.1f} pA at code 10")

    # offset at one sigma from the kit's A_VT
    area_p, area_n = pair_w * pair_l, mirror_w * mirror_l
    spread = 1 + 1 / k
    sigma_p = avt("hv_pmos") * math.sqrt(spread / area_p)
    sigma_n = avt("hv_nmos") * math.sqrt(spread / area_n) * gm_id_n / gm_id_p
    print(f"size_fbgm: offset sigma pair {sigma_p:.2f} mV, mirror {sigma_n:.2f} mV, "
          f"total {math.hypot(sigma_p, sigma_n):.2f} mV (3 sigma {3 * math.hypot(sigma_p, sigma_n):.2f} mV)")

    # mirror gate, depletion capacitance in weak inversion
    cox = EPS_OX / 7.4256e-9 * 1e-12  # F/um2
    n_slope = 1 / (gm_id_n * 0.02585)
    c_gate = (k + 1) * area_n * cox * (1 - 1 / n_slope)
    i_diode_code0 = k * i_out * 25 / 35
    tau = c_gate / (i_diode_code0 * gm_id_n)
    print(f"size_fbgm: mirror gate {c_gate * 1e15:.0f} fF, tau {tau * 1e3:.2f} ms at code 0, "
          f"pole at {1 / (2 * math.pi * tau):.0f} Hz against a {args.gm / (2 * math.pi * args.cf):.0f} Hz corner")

    # divider: each ladder draws one unit device, 32 trim units
    trim_unit = i_tail / 35
    ladder = 32 * trim_unit
    diode = args.iunit / ladder
    print(f"size_fbgm: trim unit {trim_unit * 1e12:.2f} pA, {ladder * 1e12:.1f} pA per ladder, "
          f"input diode {diode:.1f} units of {unit_w:g}/{unit_l:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
