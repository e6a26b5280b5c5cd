"""Tests of scripts/latchup.py, LU.b part by part, on small layouts drawn here."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))

import latchup  # noqa: E402
from kit import rect as box  # noqa: E402

ACTIV, PSD, NWELL = latchup.ACTIV, latchup.PSD, latchup.NWELL


def tie(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def write(tmp_path, cells, name="block"):
    library = gdstk.Library()
    for cell in cells:
        library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def long_unit(tmp_path, tie_box):
    """A 3 x 40 um N+ diffusion with one tie."""
    cell = gdstk.Cell("block")
    box(cell, ACTIV, 0, 0, 3, 40)
    tie(cell, *tie_box)
    return write(tmp_path, [cell])


def test_tie_at_one_end_leaves_the_far_part(tmp_path):
    # tie 1 um below: the part above y = 19 is beyond, and the far corners are 41 um away
    worst, misses = latchup.judge(long_unit(tmp_path, (-1, -2, 4, -1)), "block")
    print(f"latchup: worst {worst:.3f} um, {len(misses)} part(s), area {misses[0].area():.2f} um2")
    assert worst == pytest.approx(41.0, abs=0.02)
    assert len(misses) == 1
    (x0, y0), (x1, y1) = misses[0].bounding_box()
    assert (x0, x1) == pytest.approx((0, 3), abs=1e-3)
    assert (y0, y1) == pytest.approx((19, 40), abs=0.01)
    assert misses[0].area() == pytest.approx(63, rel=0.002)


def test_tie_beside_the_length_holds_every_part(tmp_path):
    worst, misses = latchup.judge(long_unit(tmp_path, (3.5, 0, 3.8, 40)), "block")
    print(f"latchup: worst {worst:.3f} um")
    assert misses == []
    assert worst == pytest.approx(3.5, abs=0.02)


@pytest.mark.parametrize("gap, beyond", [(19.5, False), (20.5, True)])
def test_limit_is_twenty_um(tmp_path, gap, beyond):
    # the far edge of the diffusion is gap away from the tie
    cell = gdstk.Cell("block")
    box(cell, ACTIV, 0, 0, 1, 1)
    tie(cell, gap, 0, gap + 1, 1)
    worst, misses = latchup.judge(write(tmp_path, [cell]), "block")
    print(f"latchup: gap {gap} um, worst {worst:.3f} um, {len(misses)} part(s)")
    assert worst == pytest.approx(gap, abs=0.02)
    assert bool(misses) is beyond


@pytest.mark.parametrize("order", [(5.0, 12.0), (12.0, 5.0)])
def test_worst_is_the_farther_diffusion_in_either_order(tmp_path, order):
    # one diffusion right of the tie and one left of it, their far edges order[0] and order[1] away
    right, left = order
    cell = gdstk.Cell("block")
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, right, 0, right + 1, 1)
    box(cell, ACTIV, -left, 0, 1 - left, 1)
    worst, misses = latchup.judge(write(tmp_path, [cell]), "block")
    print(f"latchup: right {right} um, left {left} um, worst {worst:.3f} um")
    assert worst == pytest.approx(12.0, abs=0.02)
    assert misses == []


def test_nwell_takes_diffusion_and_tie_out(tmp_path):
    # N+ in NWell is a well tie, not judged; a P+ tie in NWell ties no substrate
    well_diffusion = gdstk.Cell("block")
    box(well_diffusion, ACTIV, 0, 0, 3, 40)
    box(well_diffusion, NWELL, -1, -1, 4, 41)
    assert latchup.judge(write(tmp_path, [well_diffusion], "a"), "block") == (None, None)
    well_tie = gdstk.Cell("block")
    box(well_tie, ACTIV, 0, 0, 3, 3)
    tie(well_tie, 4, 0, 5, 3)
    box(well_tie, NWELL, 3.5, -1, 6, 4)
    worst, misses = latchup.judge(write(tmp_path, [well_tie], "b"), "block")
    assert worst is None
    assert len(misses) == 1


def test_turned_subcells_are_flattened(tmp_path):
    # a 0.3 x 40 um tie drawn along x in a subcell, turned by 90 degrees beside the unit
    column = gdstk.Cell("column")
    tie(column, 0, 0, 40, 0.3)
    cell = gdstk.Cell("block")
    box(cell, ACTIV, 0, 0, 3, 40)
    cell.add(gdstk.Reference(column, (3.8, 0), rotation=math.pi / 2))
    worst, misses = latchup.judge(write(tmp_path, [column, cell]), "block")
    print(f"latchup: worst {worst:.3f} um")
    assert misses == []
    assert worst == pytest.approx(3.5, abs=0.02)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "latchup.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_command_fails_on_a_miss_and_names_its_place(tmp_path):
    done = run(long_unit(tmp_path, (-1, -2, 4, -1)), "block")
    print(done.stdout)
    assert done.returncode == 1
    assert "1 parts beyond" in done.stdout
    assert "at (1.50, 29.50)" in done.stdout


def test_command_passes_a_held_block(tmp_path):
    done = run(long_unit(tmp_path, (3.5, 0, 3.8, 40)), "block")
    assert done.returncode == 0
    found = re.search(r"substrate tie ([0-9.]+) um \(limit 20.0 um\), 0 parts beyond", done.stdout)
    assert found and float(found.group(1)) == pytest.approx(3.5, abs=0.02)


def test_command_refuses_what_it_cannot_judge(tmp_path):
    empty = write(tmp_path, [gdstk.Cell("block")], "empty")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file at all")
    cases = [(tmp_path / "missing.gds", "block"), (long_unit(tmp_path, (3.5, 0, 3.8, 40)), "other"),
             (empty, "block"), (garbled, "block")]
    for path, name in cases:
        done = run(path, name)
        print(path.name, done.returncode, done.stderr.strip())
        assert done.returncode == 2
        assert "can't judge" in done.stderr


def test_planted_missing_tie_columns_are_found(tmp_path):
    # tests/faults/fbgm_tie_columns_missing.patch, applied to a copy of layout/
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "fbgm_tie_columns_missing.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    drawn = subprocess.run([sys.executable, "layout/fb_gm.py", "--out", "build"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    done = run(tmp_path / "build" / "fb_gm.gds", "fb_gm")
    print(done.stdout)
    assert done.returncode == 1
    assert "41.68 um (limit 20.0 um), 11 parts beyond" in done.stdout
