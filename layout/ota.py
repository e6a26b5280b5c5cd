#!/usr/bin/env python3
"""Layout of the preamplifier OTA."""
import gdstk

from kit import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKOX, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3,
                 VIA4, column_via, gate_bar, kit_pcell, label, main, rect, tie_column, via)


def ota(library, folder):
    """The preamplifier OTA: NMOS mirrors under the load capacitor, the input pair and the cascodes above, PMOS on top.

    Bottom up:
    - the twelve NMOS mirror units in one row, dummy, XM3 6 4 5 4 5 6 5 3 4 3 6, dummy.
      XM3 and XM6 share their centroid, as do XM4 and XM5, and each unit of a pair has the
      same mix of d1 and d2 neighbours. Gates and drains rise on Metal1 to the d1, d2, n5 and
      n6 rails above the row. A substrate tie column stands in each 1 um gap of the row, beside
      the whole 80 um of its neighbours and within 0.4 um of them (LU.b), since the tie strip
      below leaves the top 61 um of each unit more than 20 um away. XCL sits over the row as
      two 82 x 41 units of cap_cmim, since MIM.g allows 5625 um2 in one device, and XRZ stands
      at the left end of the row;
    - the input pair at the left, 64 fingers of 25 um in two rows of 2-finger units,
      ABBA over BAAB, with a dummy at each end of each row, in one n-well on the tail.
      INM's gate strips run between the rows and leave to the left, INP's run along the
      outer edges and leave to the right, so X meets neither VDD nor OUT. The well is tied
      above, between and below the rows, within the 20 um of LU.a;
    - to the right of the pair the cascodes XMC5 and XMC6 and the NMOS of both cascode
      gate generators on a substrate tie of their own, and above them XMB1, XMB4 and XMB5
      in an arm of the VDD well;
    - the VDD well on top: XMT and XMB0 in two rows of 10 um fingers around a well tie, XMB0
      in the middle of both, then XM7C, XM7, XM8 and XM8C side by side.
    Every thin-oxide PMOS keeps the schematic's finger width (doc/notes/ota_lv_finger_width.rst).
    Long nets run on Metal3 up the block, OUT at the right edge.
    """
    top = gdstk.Cell("ota")
    library.add(top)

    def columns(x, pitch, count):
        return [x + pitch * k for k in range(count + 1)]

    # place the NMOS mirror row, 80/10 units on a substrate tie
    unit = kit_pcell(library, "nmosHV", {"w": "80u", "l": "10u", "ng": "1"}, folder)
    order = "d364545653436d"
    drains = {"3": "d1", "4": "d2", "5": "n5", "6": "n6"}
    gates = {"3": "d1", "4": "d2", "5": "d2", "6": "d1"}
    rails = {"d1": 84.2, "d2": 85.3, "n5": 86.4, "n6": 87.5}
    unit_pitch, unit_bottom, unit_top = 11.68, 2.0, 82.0
    row_end = (len(order) - 1) * unit_pitch + 10.68
    for k, role in enumerate(order):
        x = k * unit_pitch
        top.add(gdstk.Reference(unit, (x, unit_bottom)))
        strip = gate_bar(top, x + 0.34, x + 10.34, unit_top, 1)

        # take the source down to the tie
        rect(top, METAL1, x, 0.5, x + 0.3, unit_bottom + 0.3)
        if role == "d":
            # tie gate and drain to the source rail so that LVS drops the unit
            rect(top, METAL1, x + 10.38, 0.5, x + 10.68, unit_bottom + 0.3)
            rect(top, METAL1, x + 10.38, unit_top - 0.3, x + 10.68, strip + 0.13)
            rect(top, METAL1, x + 5.0, strip - 0.13, x + 10.68, strip + 0.13)
            continue

        # raise the gate and the drain to their rails
        rect(top, METAL1, x + 5.19, strip - 0.13, x + 5.49, rails[gates[role]] + 0.2)
        via(top, VIA1, x + 5.34, rails[gates[role]])
        rect(top, METAL1, x + 10.38, unit_top - 0.3, x + 10.68, rails[drains[role]] + 0.2)
        via(top, VIA1, x + 10.53, rails[drains[role]])

    for y in rails.values():
        rect(top, METAL2, 0, y - 0.3, row_end, y + 0.3)
    tap = kit_pcell(library, "ptap1", {"w": "169.20u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tap, (-5.5, 0)))

    # stand a 0.3 um tie column in the middle of each gap, from the strip to the top of the units
    for k in range(len(order) - 1):
        tie_column(top, library, folder, k * unit_pitch + 11.33, 1.0, 81)
    rect(top, THICKOX, -0.5, 1.4, row_end + 0.5, unit_top + 1.3)

    # lay the load capacitor over the mirror, two units on OUT (TopMetal1) and ncl (Metal5)
    cap = kit_pcell(library, "cmim", {"w": "82u", "l": "41u"}, folder)
    cap_x = (row_end - 82) / 2
    for y in (2.0, 47.0):
        top.add(gdstk.Reference(cap, (cap_x, y)))
    rect(top, TOPMETAL1, cap_x + 40, 42.0, cap_x + 42, 48.0)
    rect(top, METAL5, cap_x + 10, 43.0, cap_x + 12, 47.0)

    # take OUT off the upper unit to the right: TopVia1 to a Metal5 pad, then Metal4
    out_x, out_y = 162.2, 65.5
    rect(top, TOPMETAL1, cap_x + 81.0, out_y - 1.0, cap_x + 84.64, out_y + 1.0)
    rect(top, METAL5, cap_x + 83.04, out_y - 0.6, cap_x + 84.44, out_y + 0.6)
    rect(top, TOPVIA1, cap_x + 83.44, out_y - 0.21, cap_x + 83.86, out_y + 0.21)
    via(top, VIA4, cap_x + 84.14, out_y)
    rect(top, METAL4, cap_x + 83.9, out_y - 0.4, out_x + 0.2, out_y + 0.4)
    via(top, VIA3, out_x, out_y)

    # stand the zero resistor at the left end of the row, from the tie up to ncl on Metal4
    resistor = kit_pcell(library, "rppd", {"w": "1u", "l": "58u", "b": "0"}, folder)
    top.add(gdstk.Reference(resistor, (-4.5, 3.0)))
    rect(top, METAL1, -4.48, 0.5, -3.52, 2.87)
    rect(top, METAL1, -4.48, 61.08, -3.52, 61.48)
    via(top, VIA1, -4.2, 61.28)
    via(top, VIA2, -3.8, 61.28)
    via(top, VIA3, -4.2, 61.28)
    rect(top, METAL2, -4.5, 61.08, -3.5, 61.48)
    rect(top, METAL3, -4.5, 61.08, -3.5, 61.48)
    rect(top, METAL4, -4.5, 60.9, cap_x + 1.1, 61.7)
    via(top, VIA4, cap_x + 0.9, 61.3)

    # place the input pair, 34 units of two 25 um fingers in each row, sources shared
    pair = kit_pcell(library, "pmosHV", {"w": "50u", "l": "0.55u", "ng": "2"}, folder)
    pair_x, pair_y = 0.0, 89.5
    pair_pitch = 1.86
    rows = {"upper": (pair_y + 31.1, "d" + "ABBA" * 8 + "d"), "lower": (pair_y + 2.3, "d" + "BAAB" * 8 + "d")}
    # which edge of the row each gate is contacted on (1 above, -1 below); INM's face the middle
    edges = {("upper", "A"): 1, ("upper", "B"): -1, ("lower", "A"): -1, ("lower", "B"): 1}
    strips = {}
    tail_x = pair_x + 64.7
    for name, (y, pattern) in rows.items():
        outer = 1 if name == "upper" else -1
        xs = [pair_x + i * pair_pitch for i in range(len(pattern))]
        for i, (x, role) in enumerate(zip(xs, pattern)):
            top.add(gdstk.Reference(pair, (x, y)))
            if role == "d":
                # gate the left dummy on the outer edge and the right one on the inner edge, tied to their own columns
                side = outer if i == 0 else -outer
                strip = gate_bar(top, x + 0.34, x + 1.82, y + (25 if side > 0 else 0), side)
                edge = y + (25 if side > 0 else 0)
                rect(top, METAL1, x + 0.02, min(strip, edge) - 0.13, x + 1.21, max(strip, edge) + 0.13)
                continue
            side = edges[name, role]
            strips[name, role] = gate_bar(top, x + 0.34, x + 1.82, y + (25 if side > 0 else 0), side)
            column_via(top, x + 0.93, y + (12.8 if role == "A" else 22.3))
        for x in xs + [xs[-1] + pair_pitch]:
            column_via(top, x, y + 3.3)

        # run the tail, d1 and d2 rails across the row
        rect(top, METAL2, xs[0] - 0.1, y + 3.0, tail_x + 0.3, y + 3.6)
        rect(top, METAL2, xs[0] + 0.8, y + 12.5, xs[-1] + 1.6, y + 13.1)
        rect(top, METAL2, xs[0] + 0.8, y + 22.0, xs[-1] + 1.6, y + 22.6)

        # run INM from the left edge to its last unit, INP from its first unit to the right
        last_b = max(i for i, role in enumerate(pattern) if role == "B")
        first_a = min(i for i, role in enumerate(pattern) if role == "A")
        inm, inp = strips[name, "B"], strips[name, "A"]
        rect(top, METAL1, pair_x - 2.0, inm - 0.13, xs[last_b] + 1.57, inm + 0.13)
        rect(top, METAL1, xs[first_a] + 0.59, inp - 0.13, pair_x + 66.45, inp + 0.13)
        via(top, VIA1, pair_x + 66.2, inp)

    # join the two INM strips left of the middle tie, and the INP strips on Metal2 right of the well
    inm_low, inm_high = strips["lower", "B"], strips["upper", "B"]
    rect(top, METAL1, pair_x - 2.0, inm_low - 0.13, pair_x - 1.5, inm_high + 0.13)
    inp_low, inp_high = strips["lower", "A"], strips["upper", "A"]
    rect(top, METAL2, pair_x + 66.0, inp_low - 0.2, pair_x + 66.4, inp_high + 0.2)

    # tie the tail well below, between and above the rows, on a Metal2 rail at the right
    well_tie = kit_pcell(library, "ntap1", {"w": "65.60u", "l": "1u"}, folder)
    for y in (pair_y, pair_y + 28.7, pair_y + 57.5):
        top.add(gdstk.Reference(well_tie, (pair_x - 0.3, y)))
        via(top, VIA1, tail_x, y + 0.5)
    rect(top, METAL2, tail_x - 0.3, pair_y + 0.3, tail_x + 0.3, pair_y + 58.2)
    rect(top, NWELL, pair_x - 1.0, pair_y - 0.62, pair_x + 66.0, pair_y + 59.12)
    rect(top, THICKOX, pair_x - 1.0, pair_y - 0.62, pair_x + 66.0, pair_y + 59.12)

    # drop d1 and d2 to the mirror rails on Metal3
    upper, lower = rows["upper"][0], rows["lower"][0]
    for x, offset, rail in ((pair_x + 20.0, 12.8, "d1"), (pair_x + 43.0, 22.3, "d2")):
        via(top, VIA2, x, upper + offset)
        via(top, VIA2, x, lower + offset)
        via(top, VIA2, x, rails[rail])
        rect(top, METAL3, x - 0.2, rails[rail] - 0.2, x + 0.2, upper + offset + 0.2)

    # place the cascodes right of the pair, on their own substrate tie
    cascode_tie, cascode_bottom = 89.0, 91.5
    cascode_tap = kit_pcell(library, "ptap1", {"w": "95.70u", "l": "1u"}, folder)
    top.add(gdstk.Reference(cascode_tap, (68.0, cascode_tie)))
    cascode = kit_pcell(library, "nmosHV", {"w": "150u", "l": "1u", "ng": "10"}, folder)
    nbc_line = cascode_bottom + 15 + 0.67
    for x, source, drain in ((72.0, "n5", "d7"), (108.0, "n6", "OUT")):
        top.add(gdstk.Reference(cascode, (x, cascode_bottom)))
        gate_bar(top, x + 0.34, x + 13.76, cascode_bottom + 15, 1)
        spots = columns(x, 1.38, 10)
        for column in spots[0::2]:
            column_via(top, column, cascode_bottom + 0.8)
        for column in spots[1::2]:
            column_via(top, column, cascode_bottom + 13.5)
        rect(top, METAL2, x - 0.1, cascode_bottom + 0.5, x + 14.2, cascode_bottom + 1.1)
        rect(top, METAL2, x + 1.2, cascode_bottom + 13.2, x + 13.0 if drain == "d7" else out_x + 0.3, cascode_bottom + 13.8)

        # drop the source strap to its mirror rail on Metal3
        drop = x + 7.7
        via(top, VIA2, drop, cascode_bottom + 0.8)
        via(top, VIA2, drop, rails[source])
        rect(top, METAL3, drop - 0.2, rails[source] - 0.2, drop + 0.2, cascode_bottom + 1.0)
    rect(top, METAL1, 71.9, nbc_line - 0.13, 140.2, nbc_line + 0.13)

    # place the generators beside them: XMB3 with XMB2 (nbc), XMB7 with XMB6 (pc)
    long = kit_pcell(library, "nmosHV", {"w": "1.25u", "l": "10u", "ng": "1"}, folder)
    short = kit_pcell(library, "nmosHV", {"w": "6u", "l": "1u", "ng": "1"}, folder)
    for x in (90.0, 127.0):
        top.add(gdstk.Reference(long, (x, cascode_bottom)))
        strip = gate_bar(top, x + 0.34, x + 10.34, cascode_bottom + 1.25, 1)
        rect(top, METAL1, x + 5.19, strip - 0.13, x + 5.49, nbc_line + 0.13)
        rect(top, METAL1, x, cascode_tie + 0.5, x + 0.3, cascode_bottom + 0.3)
        rect(top, METAL1, x + 10.38, cascode_bottom + 0.1, x + 12.3, cascode_bottom + 0.4)
        top.add(gdstk.Reference(short, (x + 12.0, cascode_bottom)))
        strip = gate_bar(top, x + 12.34, x + 13.34, cascode_bottom + 6, 1)
        if x < 100:
            # XMB2 is a diode: gate strip and drain both up to nbc
            rect(top, METAL1, x + 12.5, strip - 0.13, x + 13.68, strip + 0.13)
            rect(top, METAL1, x + 13.38, cascode_bottom + 5.8, x + 13.68, nbc_line + 0.13)
        else:
            rect(top, METAL1, x + 12.55, strip - 0.13, x + 12.85, nbc_line + 0.13)
            column_via(top, x + 13.38, cascode_bottom + 3.5)
            via(top, VIA2, x + 13.53, cascode_bottom + 4.1)
            rect(top, METAL2, x + 13.33, cascode_bottom + 3.3, x + 13.73, cascode_bottom + 4.3)
    rect(top, THICKOX, 71.5, cascode_bottom - 0.6, 141.2, nbc_line + 0.6)

    # join both substrate ties to VSS on a Metal2 rail at the right edge
    via(top, VIA1, 163.3, 0.5)
    via(top, VIA1, 163.3, cascode_tie + 0.5)
    rect(top, METAL2, 163.0, 0.3, 163.6, cascode_tie + 0.7)

    # place XMB1 (IB) and XMB4 and XMB5 (pc) in an arm of the VDD well above the generators
    lv = {name: kit_pcell(library, "pmos", params, folder) for name, params in (
        ("XMB1", {"w": "12u", "l": "4u", "ng": "1"}), ("XMB4", {"w": "0.5u", "l": "10u", "ng": "1"}),
        ("XMB5", {"w": "1.2u", "l": "1u", "ng": "1"}))}
    island_tie, island_bottom = 110.3, 112.0
    heights = {"XMB1": 12, "XMB4": 0.5, "XMB5": 1.2}
    bias_strips = {}
    for name, x, length in (("XMB1", 125.0, 4), ("XMB4", 134.0, 10), ("XMB5", 146.5, 1)):
        top.add(gdstk.Reference(lv[name], (x, island_bottom)))
        bias_strips[name] = gate_bar(top, x + 0.34, x + 0.34 + length, island_bottom + heights[name], 1)
        if name != "XMB5":
            rect(top, METAL1, x + 0.02, island_tie + 0.7, x + 0.28, island_bottom + 0.3)

    # join XMB4's drain to XMB5's source, and XMB5's drain and both gates to pc
    pc_y = bias_strips["XMB5"]
    rect(top, METAL1, 144.4, island_bottom + 0.05, 146.78, island_bottom + 0.35)
    rect(top, METAL1, 143.3, bias_strips["XMB4"] - 0.13, 143.6, pc_y + 0.13)
    rect(top, METAL1, 143.3, pc_y - 0.13, 148.16, pc_y + 0.13)
    rect(top, METAL1, 147.9, island_bottom + 1.0, 148.16, pc_y + 0.13)

    # take nbc from XMB1's drain down to the generators
    nbc_x = 129.53
    column_via(top, 129.38, island_bottom + 6.0)
    via(top, VIA2, nbc_x, island_bottom + 6.6)
    rect(top, METAL2, nbc_x - 0.23, island_bottom + 5.8, nbc_x + 0.23, island_bottom + 6.8)
    via(top, VIA1, nbc_x, nbc_line)
    via(top, VIA2, nbc_x, nbc_line + 0.5)
    rect(top, METAL2, nbc_x - 0.2, nbc_line - 0.2, nbc_x + 0.2, nbc_line + 0.7)
    rect(top, METAL3, nbc_x - 0.2, nbc_line + 0.3, nbc_x + 0.2, island_bottom + 6.8)

    # take pc from XMB6 up through the arm
    pc_x = 140.53
    via(top, VIA1, pc_x, bias_strips["XMB4"])
    via(top, VIA2, pc_x, bias_strips["XMB4"] + 0.5)
    rect(top, METAL2, pc_x - 0.2, bias_strips["XMB4"] - 0.2, pc_x + 0.2, bias_strips["XMB4"] + 0.7)

    # place XMT and XMB0 as two rows of 10 um fingers, sources on a tie between them, XMB0's drains in the middle
    # Keep the schematic's 10 um fingers, because the lv PMOS model reads about 24 mV more VSG at 1 uA in 25 um ones.
    row_a, middle_tie, row_b, upper_tie = 152.8, 163.5, 165.2, 176.6
    tail_rows = {row_a: (34, {6, 8, 10}, -1), row_b: (36, {7, 10}, 1)}
    ib_x = 30.0
    for y, (fingers, diodes, side) in tail_rows.items():
        mirror = kit_pcell(library, "pmos", {"w": f"{10 * fingers}u", "l": "4u", "ng": str(fingers)}, folder)
        top.add(gdstk.Reference(mirror, (0, y)))
        strip = gate_bar(top, 0.34, 4.38 * fingers - 0.04, y + (10 if side > 0 else 0), side)
        spots = columns(0.0, 4.38, fingers)
        for column in spots[0::2]:
            rect(top, METAL1, column + 0.02, min(y + 9.9, middle_tie + 0.5), column + 0.28, max(y + 0.1, middle_tie + 0.5))
        for j, column in enumerate(spots[1::2]):
            column_via(top, column, y + (7.0 if j in diodes else 3.0))
        rect(top, METAL2, -0.1, y + 2.7, spots[-1] + 0.4, y + 3.3)
        rect(top, METAL2, -0.1, y + 6.7, spots[-1] + 0.4, y + 7.3)
        via(top, VIA2, tail_x, y + 3.0)
        via(top, VIA2, ib_x, y + 7.0)

        # join each gate strip to the IB line on Metal3
        via(top, VIA1, ib_x, strip)
        via(top, VIA2, ib_x, strip - side * 0.5)
        rect(top, METAL2, ib_x - 0.2, min(strip, strip - side * 0.5) - 0.2, ib_x + 0.2, max(strip, strip - side * 0.5) + 0.2)
        if side < 0:
            ib_low = strip - side * 0.5
        else:
            ib_high = strip - side * 0.5
    rect(top, METAL3, ib_x - 0.2, ib_low - 0.2, ib_x + 0.2, ib_high + 0.2)

    # take the tail up from the pair's rail on Metal3
    via(top, VIA2, tail_x, pair_y + 55.5)
    rect(top, METAL3, tail_x - 0.2, pair_y + 55.3, tail_x + 0.2, row_b + 3.2)

    # take IB down to XMB1's gate
    via(top, VIA1, 127.2, bias_strips["XMB1"])
    via(top, VIA2, 127.2, bias_strips["XMB1"] + 0.5)
    rect(top, METAL2, 127.0, bias_strips["XMB1"] - 0.2, 127.4, bias_strips["XMB1"] + 0.7)
    via(top, VIA2, 127.2, row_a + 7.0)
    rect(top, METAL3, 127.0, bias_strips["XMB1"] + 0.3, 127.4, row_a + 7.2)

    # place the PMOS mirror row, XM7C, XM7, XM8, XM8C, with d7 and pc gates below
    mirror_bottom, top_tie = 179.1, 207.1
    pc_rail = upper_tie + 0.6
    mirror = kit_pcell(library, "pmosHV", {"w": "270u", "l": "7u", "ng": "10"}, folder)
    for x in (5.7, 80.7):
        top.add(gdstk.Reference(mirror, (x, mirror_bottom)))
        d7 = gate_bar(top, x + 0.34, x + 73.76, mirror_bottom, -1)
        spots = columns(x, 7.38, 10)
        for column in spots[0::2]:
            rect(top, METAL1, column + 0.02, mirror_bottom + 26.9, column + 0.28, top_tie + 0.1)
        for column in spots[1::2]:
            column_via(top, column, mirror_bottom + 6)
    rect(top, METAL1, 5.0, d7 - 0.13, 154.6, d7 + 0.13)
    rect(top, THICKOX, 5.08, mirror_bottom - 1.2, 155.42, mirror_bottom + 27.62)
    cascode = kit_pcell(library, "pmos", {"w": "30u", "l": "1u", "ng": "3"}, folder)
    for x in (0.0, 156.6):
        top.add(gdstk.Reference(cascode, (x, mirror_bottom)))
        pc = gate_bar(top, x + 0.34, x + 4.1, mirror_bottom, -1)
        for column in (x, x + 2.76):
            column_via(top, column, mirror_bottom + 6)
        for column in (x + 1.38, x + 4.14):
            column_via(top, column, mirror_bottom + 3)
        via(top, VIA1, x + 2.22, pc)
        rect(top, METAL2, x + 2.02, pc_rail - 0.2, x + 2.42, pc + 0.2)
    rect(top, METAL2, 2.02, pc_rail - 0.2, 158.82, pc_rail + 0.2)
    rect(top, METAL2, -0.2, mirror_bottom + 5.7, 72.4, mirror_bottom + 6.3)
    rect(top, METAL2, 87.9, mirror_bottom + 5.7, 159.8, mirror_bottom + 6.3)

    # take d7 from XM7C's drains to the gate strip, and up from XMC5 on Metal3
    rect(top, METAL2, 1.3, mirror_bottom + 2.8, 5.35, mirror_bottom + 3.2)
    via(top, VIA1, 5.15, mirror_bottom + 3)
    rect(top, METAL1, 5.0, d7 - 0.13, 5.3, mirror_bottom + 3.2)
    d7_x = 84.0
    via(top, VIA2, d7_x, cascode_bottom + 13.5)
    via(top, VIA1, d7_x, d7)
    via(top, VIA2, d7_x, d7 + 0.55)
    rect(top, METAL2, d7_x - 0.2, d7 - 0.2, d7_x + 0.2, d7 + 0.75)
    rect(top, METAL3, d7_x - 0.2, cascode_bottom + 13.3, d7_x + 0.2, d7 + 0.75)

    # take pc up to the row, and OUT from XM8C's drains down the right edge
    via(top, VIA2, pc_x, pc_rail)
    rect(top, METAL3, pc_x - 0.2, cascode_bottom + 3.9, pc_x + 0.2, pc_rail + 0.2)
    rect(top, METAL2, 157.8, mirror_bottom + 2.8, out_x + 0.3, mirror_bottom + 3.2)
    via(top, VIA2, out_x, mirror_bottom + 3)
    via(top, VIA2, out_x, cascode_bottom + 13.5)
    rect(top, METAL3, out_x - 0.2, out_y - 0.2, out_x + 0.2, mirror_bottom + 3.2)

    # draw the VDD well over the arm and the PMOS rows, its ties on a Metal2 rail at the right edge
    short_tie = kit_pcell(library, "ntap1", {"w": "42.70u", "l": "1u"}, folder)
    long_tie = kit_pcell(library, "ntap1", {"w": "164.20u", "l": "1u"}, folder)
    ties = ((island_tie, short_tie, 121.0), (middle_tie, long_tie, -0.5), (upper_tie, long_tie, -0.5), (top_tie, long_tie, -0.5))
    for y, tie, left in ties:
        top.add(gdstk.Reference(tie, (left, y)))
        via(top, VIA1, 163.3, y + 0.5)
    rect(top, METAL2, 163.0, island_tie + 0.3, 163.6, top_tie + 0.7)
    rect(top, NWELL, -1.0, row_a - 1.7, 164.2, top_tie + 1.4)
    rect(top, NWELL, 120.0, island_tie - 0.8, 164.2, row_a - 1.7)

    # label the ports
    label(top, METAL2, "INP", pair_x + 66.2, pair_y + 29.0)
    label(top, METAL1, "INM", pair_x - 1.75, pair_y + 29.2)
    label(top, METAL3, "OUT", out_x, 120.0)
    label(top, METAL3, "IB", ib_x, middle_tie + 0.5)
    label(top, METAL2, "VDD", 163.3, 200.0)
    label(top, METAL2, "VSS", 163.3, 40.0)
    return top


if __name__ == "__main__":
    main("ota", ota)
