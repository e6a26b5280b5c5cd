#!/usr/bin/env python3
"""Kit PCells and drawing helpers for the block layouts."""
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
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25
PADS = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5)}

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
    drawn = next((cell for cell in library.cells if cell.name == cell_name), None)
    if drawn is not None:
        return drawn
    folder.mkdir(parents=True, exist_ok=True)
    script, out = folder / "pcell.py", folder / f"{cell_name}.gds"
    script.write_text(GENERATOR)
    out.unlink(missing_ok=True)
    # The kit's library writes each preprocessed PCell module to the temporary folder under a fixed
    # name and deletes it once loaded, so two blocks drawn at once must not share that folder.
    scratch = folder.resolve() / "tmp"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit), PYTHONPYCACHEPREFIX=str(folder.resolve() / "pycache"),
               TMPDIR=str(scratch))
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


def via(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in PADS[layer]:
        rect(cell, metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def column_via(cell, column, y):
    # Metal1 of a source or drain column is 0.16 wide, so its pad stays on the diffusion
    rect(cell, METAL1, column + 0.02, y - 0.195, column + 0.28, y + 0.195)
    rect(cell, VIA1, column + 0.055, y - 0.095, column + 0.245, y + 0.095)
    rect(cell, METAL2, column - 0.045, y - 0.195, column + 0.345, y + 0.195)


def tie_column(cell, library, folder, right, bottom, length):
    """A 0.3 um substrate tie (the kit's ptap1) standing on a tie strip, its Activ from right - 0.3 to right."""
    column = kit_pcell(library, "ptap1", {"w": f"{length:g}u", "l": "0.3u"}, folder)
    cell.add(gdstk.Reference(column, (right, bottom), rotation=math.pi / 2))
    # the PCell's Metal1 stops 0.2 short of its ends, so bridge it down to the strip's
    rect(cell, METAL1, right - 0.28, bottom - 0.1, right - 0.02, bottom + 0.3)


def gate_bar(cell, x0, x1, edge, side):
    # poly across the finger ends beyond the diffusion edge, contacted along its length
    near, far = edge + side * 0.18, edge + side * 1.0
    rect(cell, GATPOLY, x0, min(near, far), x1, max(near, far))
    count = int((x1 - x0 - 0.4 + 0.2) / 0.36)
    first = (x0 + x1) / 2 - (count * 0.36 - 0.2) / 2
    cy = edge + side * 0.67
    for n in range(count):
        rect(cell, CONT, first + 0.36 * n, cy - 0.08, first + 0.36 * n + 0.16, cy + 0.08)
    rect(cell, METAL1, first - 0.05, cy - 0.13, first + count * 0.36 - 0.15, cy + 0.13)
    return cy


def main(name, draw):
    """Draw one block with draw(library, pcell_folder) and write OUT/name.gds."""
    parser = argparse.ArgumentParser(description=f"Layout of {name}.")
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    args = parser.parse_args()
    try:
        library = gdstk.Library(name=name)
        draw(library, args.out / "pcells" / name)
        path = args.out / f"{name}.gds"
        library.write_gds(str(path))
    except (OSError, RuntimeError) as error:
        sys.exit(f"layout: {error}")
    print(f"layout: wrote {path}")
