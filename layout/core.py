#!/usr/bin/env python3
"""Core layout of shoal-front."""
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# GDS (layer, datatype) of the kit; labels use datatype 25
GATPOLY, CONT, NWELL, THICKOX = (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL4, VIA4, METAL5 = (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25

# Run by KLayout: one PCell of the SG13_dev library into one GDS file.
GENERATOR = """\
import json
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
pcell = layout.create_cell(pcell_name, "SG13_dev", json.loads(pcell_params))
if pcell is None or pcell.bbox().empty():
    raise RuntimeError("SG13_dev drew no " + pcell_name)
# a plain copy of the variant, so that the file holds one static cell
cell = layout.create_cell(cell_name)
cell.copy_tree(pcell)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(cell.cell_index())
layout.write(out_path, options)
"""


def kit_pcell(library, name, params, folder):
    """Generate the PCell `name` with `params` (strings such as '16.27u') and add it to library as a gdstk cell."""
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    tag = "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    cell_name = f"{name}_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    script, out = folder / "pcell.py", folder / f"{cell_name}.gds"
    script.write_text(GENERATOR)
    out.unlink(missing_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit), PYTHONPYCACHEPREFIX=str(folder.resolve() / "pycache"))
    defines = {"pcell_name": name, "pcell_params": json.dumps(params), "cell_name": cell_name, "out_path": str(out)}
    command = ["klayout", "-zz", *(word for key, value in defines.items() for word in ("-rd", f"{key}={value}")), "-r", str(script)]
    done = subprocess.run(command, env=env, capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise RuntimeError(f"KLayout did not generate {cell_name}:\n{done.stdout}{done.stderr}")
    cell = next((one for one in gdstk.read_gds(str(out)).cells if one.name == cell_name), None)
    if cell is None or not cell.polygons:
        raise RuntimeError(f"{out} holds no shapes of {cell_name}")
    library.add(cell)
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL))


def cap_array(library, folder):
    """C1 (50 units, X to TOP) and CF (1 unit, X to OUTP) of cap_cmim, common-centroid, in a ring of dummies.

    The units sit on a 13 x 7 grid. The inner 11 x 5 holds C1 and CF, with CF at
    its centre (column 6, row 3) and its four corners dummies, so C1 is point
    symmetric about CF. The outer ring is dummies. A unit's top plate
    (TopMetal1, the PCell's PLUS) is X; its bottom plate (Metal5) is TOP for C1,
    OUTP for CF, and TOP for every dummy, whose top plate is tied to its own
    bottom plate so that LVS drops it as a shorted dummy.

    How X to TOP outside C1 is matched across CF (Magic's figures, from
    signoff extract):
    - every C1 and CF unit is the same PCell with the same stubs on each of
      its four sides: a TopMetal1 stub of X in the middle, reaching over the
      unit's own Metal5 rim to the middle of the gap, and two Metal5 stubs of
      the bottom plate 5.5 um to either side of it. Stubs of one net meet in
      the gap as bridges; beside CF the Metal5 stubs stop 0.3 um short. The
      wiring from X to each unit's bottom plate is then the same for all 51
      units: with the dummies on a net of their own, 125.6 fF from X to TOP
      and 2.51 fF from X to OUTP, 50.0 to 1;
    - the dummy ring faces the X plates and stubs of the edge units of C1 and
      adds 28 fF from X to TOP, and X leaves the array on TopMetal2 over a
      dummy, 1.7 fF more. CF's bottom plate therefore reaches 2.2 um under
      each of its four X bridges, which adds CF's 1/50 share, 0.56 fF; in all
      154.3 fF from X to TOP and 3.07 fF from X to OUTP;
    - OUTP leaves CF on Metal4 under the bottom plates of C1, which screen it
      from X, and crosses each gap under a Metal5 stub, 5.5 um off the X stub.
    """
    unit = kit_pcell(library, "cmim", {"w": "16.27u", "l": "16.27u"}, folder)
    side, rim, pitch = 16.27, 0.6, 20.0  # MIM square, Metal5 beyond it, grid step
    columns, rows, centre = 13, 7, (6, 3)
    half_gap = (pitch - side) / 2
    mid = side / 2
    top = gdstk.Cell("cap_array")
    library.add(top)

    def kind(column, row):
        inner = 1 <= column <= columns - 2 and 1 <= row <= rows - 2
        corner = column in (1, columns - 2) and row in (1, rows - 2)
        if (column, row) == centre:
            return "CF"
        return "C1" if inner and not corner else "dummy"

    kinds = {(c, r): kind(c, r) for c in range(columns) for r in range(rows)}
    assert sum(k == "C1" for k in kinds.values()) == 50 and sum(k == "CF" for k in kinds.values()) == 1

    for (column, row), what in kinds.items():
        x, y = column * pitch, row * pitch
        top.add(gdstk.Reference(unit, (x, y)))
        if what != "dummy":
            # X stubs, one on each side, from the plate to the middle of the gap
            rect(top, TOPMETAL1, x - half_gap, y + mid - 1, x + 1, y + mid + 1)
            rect(top, TOPMETAL1, x + side - 1, y + mid - 1, x + side + half_gap, y + mid + 1)
            rect(top, TOPMETAL1, x + mid - 1, y - half_gap, x + mid + 1, y + 1)
            rect(top, TOPMETAL1, x + mid - 1, y + side - 1, x + mid + 1, y + side + half_gap)
            continue
        # A dummy's top plate goes down to its bottom plate through TopVia1 on a tab on its outer side.
        down = row < rows // 2
        ty = y - 2.0 if down else y + side
        rect(top, TOPMETAL1, x + mid - 1.5, ty, x + mid + 1.5, ty + 2.0)
        rect(top, METAL5, x + mid - 1.5, ty + (0.4 if down else 0), x + mid + 1.5, ty + (2.0 if down else 1.6))
        vy = y - 1.42 if down else y + side + 1.0
        for vx in (x + mid - 0.63, x + mid + 0.21):
            rect(top, TOPVIA1, vx, vy, vx + 0.42, vy + 0.42)

    # Metal5 stubs 5.5 um off the middle of each side of every unit, to the middle of the gap, where
    # two of one net meet into a bridge (TOP); beside CF they stop 0.3 um short, so CF has the same stubs as C1.
    for (column, row), what in kinds.items():
        x, y = column * pitch, row * pitch
        for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            other = kinds.get((column + dc, row + dr))
            if other is None:
                continue
            reach = half_gap - (0.3 if "CF" in (what, other) else 0.0)
            for offset in (-5.5, 5.5):
                centre_x, centre_y = x + mid + dc * mid + (offset if dr else 0), y + mid + dr * mid + (offset if dc else 0)
                if dc:
                    x0, x1 = sorted((centre_x - dc, centre_x + dc * reach))
                    rect(top, METAL5, x0, centre_y - 1, x1, centre_y + 1)
                else:
                    y0, y1 = sorted((centre_y - dr, centre_y + dr * reach))
                    rect(top, METAL5, centre_x - 1, y0, centre_x + 1, y1)

    # OUTP under X beside CF: its bottom plate reaches 2.2 um under each of its four X bridges
    cx, cy = centre[0] * pitch, centre[1] * pitch
    tongue = 2.2
    rect(top, METAL5, cx - rim - tongue, cy + mid - 1, cx - rim, cy + mid + 1)
    rect(top, METAL5, cx + side + rim, cy + mid - 1, cx + side + rim + tongue, cy + mid + 1)
    rect(top, METAL5, cx + mid - 1, cy - rim - tongue, cx + mid + 1, cy - rim)
    rect(top, METAL5, cx + mid - 1, cy + side + rim, cx + mid + 1, cy + side + rim + tongue)

    # OUTP: Via4 under CF's bottom plate, then Metal4 down the column under the TOP bridges
    wx = cx + mid - 5.5
    for n in range(4):
        for vx in (wx - 0.3, wx + 0.11):
            rect(top, VIA4, vx, cy + 1.0 + 0.45 * n, vx + 0.19, cy + 1.19 + 0.45 * n)
    bottom = -rim - 4.0
    rect(top, METAL4, wx - 0.5, bottom, wx + 0.5, cy + 3.0)

    # X: TopVia2 on the top plate of the C1 unit above CF's column, TopMetal2 up over the dummy row
    ux, uy = cx + mid, (rows - 2) * pitch
    for vy in (uy + 10.0, uy + 12.0):
        rect(top, TOPVIA2, ux - 0.45, vy, ux + 0.45, vy + 0.9)
    summit = (rows - 1) * pitch + side + rim + 4.0
    rect(top, TOPMETAL2, ux - 1.0, uy + 9.5, ux + 1.0, summit)

    label(top, TOPMETAL2, "X", ux, summit - 1.0)
    label(top, METAL4, "OUTP", wx, bottom + 0.5)
    label(top, METAL5, "TOP", mid - 1.0, -rim - 1.0)
    return top


def fb_gm(library, folder):
    """The 8:1 input pair XM1A..H and XM2 over the 8:1 mirror XM3A..H and XM4, each one interdigitated row.

    Both rows run dummy, A, B, C, D, the output unit (XM2 or XM4), E, F, G, H, dummy, so the
    output unit has a ratioed unit on either side like every inner unit. The NMOS units are
    turned by 90 degrees so that the mirror row is no wider than the pair. XM4 sits under
    XM2's drain, and OUT drops straight between them on Metal1. Nothing on VDD comes near it.

    The n-well tie runs along the top of the PMOS row, within the 20 um of LU.a of every
    unit, so the gates are contacted below the row and the sources hop over the tie on
    Metal2 to ITAIL. INM leaves XM2's gate on Metal3 over the unit.
    """
    pmos = kit_pcell(library, "pmosHV", {"w": "12u", "l": "10u", "ng": "1"}, folder)
    nmos = kit_pcell(library, "nmosHV", {"w": "3u", "l": "40u", "ng": "1"}, folder)
    top = gdstk.Cell("fb_gm")
    library.add(top)
    roles = ["dummy"] + ["pair"] * 4 + ["out"] + ["pair"] * 4 + ["dummy"]

    # place the PMOS units, each a 10.68 x 12 diffusion with its source column on the left
    p_pitch, p_width = 11.68, 10.68
    inp_bus, n1_bus, itail_bus = (-2.4, -1.6), (-3.6, -2.8), (14.6, 15.4)
    inp_y, n1_y = sum(inp_bus) / 2, sum(n1_bus) / 2
    tie_y, summit = 12.8, 16.0
    contacts = 22
    span = contacts * 0.36 - 0.2
    xs = [k * p_pitch for k in range(len(roles))]
    row_end = xs[-1] + p_width
    for x, role in zip(xs, roles):
        top.add(gdstk.Reference(pmos, (x, 0)))

        # contact the gate on a poly tab below the diffusion
        rect(top, GATPOLY, x + 0.34, -1.0, x + 10.34, -0.18)
        first = x + 5.34 - span / 2
        for n in range(contacts):
            rect(top, CONT, first + 0.36 * n, -0.75, first + 0.36 * n + 0.16, -0.59)
        rect(top, METAL1, first - 0.05, -0.8, first + span + 0.05, -0.54)

        if role == "dummy":
            # tie gate, drain and source to the VDD strip so that LVS drops the unit
            rect(top, METAL1, x - 0.02, -0.8, x + 10.68, -0.54)
            rect(top, METAL1, x + 10.38, -0.8, x + 10.68, 0.3)
            rect(top, METAL1, x - 0.02, -0.8, x + 0.32, tie_y + 0.1)
            continue

        # lift the source over the tie strip to ITAIL
        rect(top, METAL1, x - 0.02, 11.6, x + 0.32, 12.45)
        rect(top, VIA1, x + 0.055, 12.15, x + 0.245, 12.34)
        rect(top, METAL2, x - 0.05, 12.1, x + 0.35, itail_bus[1])

        if role == "pair":
            # take the gate down to INP and the drain down to N1
            rect(top, METAL1, x + 4.84, inp_bus[0], x + 5.84, -0.54)
            for vx in (x + 5.0, x + 5.45):
                rect(top, VIA1, vx, inp_y - 0.095, vx + 0.19, inp_y + 0.095)
            rect(top, METAL1, x + 10.38, n1_bus[0] + 0.05, x + 10.68, 0.3)
            rect(top, VIA1, x + 10.435, n1_y - 0.095, x + 10.625, n1_y + 0.095)
            continue

        # take XM2's gate up to INM on Metal3 and leave its drain to the OUT line
        rect(top, METAL1, x + 4.6, -1.3, x + 6.1, -0.54)
        rect(top, VIA1, x + 4.75, -1.15, x + 4.94, -0.96)
        rect(top, METAL2, x + 4.6, -1.25, x + 6.1, -0.86)
        rect(top, VIA2, x + 5.6, -1.15, x + 5.79, -0.96)
        rect(top, METAL3, x + 5.45, -1.25, x + 5.95, summit)
        label(top, METAL3, "INM", x + 5.7, summit - 0.3)

    # lay the n-well tie strip along the top and cover the row with n-well and thick oxide
    tie = kit_pcell(library, "ntap1", {"w": f"{row_end:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tie, (0, tie_y)))
    rect(top, NWELL, -0.62, -0.62, row_end + 0.62, tie_y + 1.62)
    rect(top, THICKOX, -0.62, -0.62, row_end + 0.62, tie_y + 1.62)

    # run INP, N1 and ITAIL on Metal2
    rect(top, METAL2, xs[0], inp_bus[0], xs[-2] + 5.84, inp_bus[1])
    rect(top, METAL2, xs[1] + 10.38, n1_bus[0], xs[-2] + 10.68, n1_bus[1])
    rect(top, METAL2, xs[1] - 0.05, itail_bus[0], row_end, itail_bus[1])

    # place the NMOS units turned by 90 degrees, each a 3 x 40.68 diffusion with its drain at the top
    out_x = xs[roles.index("out")] + 10.53
    n_pitch, n_top = 5.0, -5.0
    y0 = n_top - 40.68
    origins = [out_x - 1.5 + (j - roles.index("out")) * n_pitch for j in range(len(roles))]
    for x0, role in zip(origins, roles):
        top.add(gdstk.Reference(nmos, (x0 + 3.0, y0), rotation=math.pi / 2))

        # contact the gate on a poly tab left of the drain end
        rect(top, GATPOLY, x0 - 1.0, y0 + 38.9, x0 - 0.1, y0 + 39.9)
        for cy in (y0 + 39.1, y0 + 39.54):
            rect(top, CONT, x0 - 0.8, cy, x0 - 0.64, cy + 0.16)

        # take the source down to the substrate tie strip
        rect(top, METAL1, x0 + 0.2, y0 - 1.1, x0 + 2.8, y0 + 0.23)

        if role == "dummy":
            # fold gate and drain down to the source so that LVS drops the unit
            rect(top, METAL1, x0 - 0.86, y0 + 0.02, x0 - 0.58, y0 + 40.66)
            rect(top, METAL1, x0 - 0.86, y0 + 40.4, x0 + 0.5, y0 + 40.66)
            rect(top, METAL1, x0 - 0.86, y0 + 0.02, x0 + 0.5, y0 + 0.28)
            continue

        # take the gate up to N1 and tie each diode unit's drain to it
        rect(top, METAL1, x0 - 0.86, y0 + 38.95, x0 - 0.58, n1_bus[1] - 0.05)
        rect(top, VIA1, x0 - 0.815, n1_y - 0.095, x0 - 0.625, n1_y + 0.095)
        if role == "pair":
            rect(top, METAL1, x0 - 0.86, y0 + 40.4, x0 + 0.5, y0 + 40.66)

    # lay the substrate tie strip below the NMOS row and cover both with thick oxide
    left, right = origins[0] - 1.2, origins[-1] + 3.5
    tap = kit_pcell(library, "ptap1", {"w": f"{right - left:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tap, (left, y0 - 2.0)))
    rect(top, THICKOX, left - 0.4, y0 - 2.6, right + 0.4, y0 + 40.95)

    # drop OUT straight from XM2's drain to XM4's drain
    rect(top, METAL1, out_x - 0.15, y0 + 40.45, out_x + 0.15, 0.3)

    # label the ports
    label(top, METAL1, "OUT", out_x, n_top + 0.8)
    label(top, METAL2, "INP", xs[0] + 0.5, inp_y)
    label(top, METAL2, "ITAIL", row_end - 0.5, sum(itail_bus) / 2)
    label(top, METAL1, "VDD", 0.5, tie_y + 0.5)
    label(top, METAL1, "VSS", left + 0.5, y0 - 1.5)
    return top


BLOCKS = {"cap_array": cap_array, "fb_gm": fb_gm}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+", choices=sorted(BLOCKS))
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    args = parser.parse_args()
    for name in args.blocks:
        library = gdstk.Library(name=name)
        BLOCKS[name](library, args.out / "pcells" / name)
        path = args.out / f"{name}.gds"
        library.write_gds(str(path))
        print(f"layout: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        sys.exit(f"layout: {error}")
