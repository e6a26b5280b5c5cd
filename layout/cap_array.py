#!/usr/bin/env python3
"""Layout of the capacitor array."""
import gdstk

from kit import METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA4, kit_pcell, label, main, rect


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


if __name__ == "__main__":
    main("cap_array", cap_array)
