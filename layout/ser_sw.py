#!/usr/bin/env python3
"""Layout of the series blanking switch."""
import gdstk

from kit import METAL1, METAL2, THICKOX, VIA1, column_via, gate_bar, kit_pcell, label, main, rect, via

PITCH = 0.83
SWITCH_FINGERS = 20
DUMMY_FINGERS = 10


def ser_sw(library, folder):
    """S_ser and its dummy as one diffusion row of 30 fingers of 10 um, the dummy at the TOP end.

    The switch's outer columns are TOP, so the dummy shares the switch's last column.
    Every gate is contacted below the row, TOP is joined on a wide Metal1 strap above
    it and leaves to the right, and IN runs on Metal2 over the bottom of the row to the
    left. The substrate tie runs under the gate bars, so nothing on VSS, SER or SER_B
    passes near the TOP strap.
    """
    fingers = SWITCH_FINGERS + DUMMY_FINGERS
    row = kit_pcell(library, "nmosHV", {"w": f"{10 * fingers}u", "l": "0.45u", "ng": str(fingers)}, folder)
    top = gdstk.Cell("ser_sw")
    library.add(top)
    top.add(gdstk.Reference(row, (0, 0)))
    columns = [PITCH * k for k in range(fingers + 1)]
    left, right = -0.6, columns[-1] + 0.6
    tie_y = -3.0
    edge_left, edge_bottom, edge_right = left - 0.3, tie_y - 0.6, right + 0.3

    # contact SER and SER_B on separate bars below the row
    split = SWITCH_FINGERS * PITCH
    gates = {"SER": (0.34, split - 0.04), "SER_B": (split + 0.34, columns[-1] - 0.04)}
    drops = {}
    for net, (x0, x1) in gates.items():
        strip = gate_bar(top, x0, x1, 0.0, -1)
        drops[net] = (x0 + x1) / 2
        via(top, VIA1, drops[net], strip)

        # take the gate down over the substrate tie to the bottom edge
        rect(top, METAL2, drops[net] - 0.2, edge_bottom, drops[net] + 0.2, strip + 0.195)
        label(top, METAL2, net, drops[net], edge_bottom + 0.2)

    # join the switch's inner columns to IN on Metal2 across the bottom of the row
    in_columns = columns[1:SWITCH_FINGERS:2]
    for column in in_columns:
        column_via(top, column, 0.6)
        column_via(top, column, 1.2)
    rect(top, METAL2, edge_left, 0.4, in_columns[-1] + 0.345, 1.4)
    label(top, METAL2, "IN", edge_left + 0.2, 0.9)

    # raise every TOP column to the strap above the row
    top_columns = columns[0:SWITCH_FINGERS:2] + columns[SWITCH_FINGERS:]
    strap = (10.3, 11.3)
    for column in top_columns:
        rect(top, METAL1, column + 0.07, 9.9, column + 0.23, strap[0] + 0.1)
    rect(top, METAL1, 0.0, strap[0], edge_right, strap[1])
    label(top, METAL1, "TOP", edge_right - 0.2, sum(strap) / 2)

    # lay the substrate tie under the gate bars and cover the whole row with thick oxide
    tap = kit_pcell(library, "ptap1", {"w": f"{right - left:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tap, (left, tie_y)))
    label(top, METAL1, "VSS", left + 0.5, tie_y + 0.5)
    rect(top, THICKOX, edge_left, edge_bottom, edge_right, 10.52)
    return top


if __name__ == "__main__":
    main("ser_sw", ser_sw)
