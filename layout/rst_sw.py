#!/usr/bin/env python3
"""Layout of the reset switch."""
import gdstk

from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, THICKOX, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                 VIA3, VIA4, column_via, gate_bar, kit_pcell, label, main, rect, via)

PITCH = 0.83
ROW_Y = 3.0
DUMMY_X, SWITCH_X = 1.0, 5.62
SWITCH_FINGERS, DUMMY_FINGERS = 6, 3
DUMMY_LENGTH = 0.455

# MIM origins, the hold capacitor beside the switch column and the delay capacitor under the logic
HOLD = (17.0, 1.0, 58.0)
DELAY = (96.0, 1.0, 16.0)

# logic rows: substrate tie, NMOS tops, PMOS bottoms, n-well ties, keeper
TAP_N, TOP_N, BOTTOM_P, TAP_P, KEEPER_Y = 40.0, 43.0, 46.0, 49.0, 51.5
# one column of the logic for each gate: sample switch, the two dummy drivers, inverters B and A, and
# the delay's transmission gate
SAMPLE_X, DRIVER_X, DUMO_X, BUFFER_X, DELAY_X, GATE_X, RSTG_X = 80.5, 84.0, 90.0, 94.0, 98.0, 103.0, 110.0
KEEPER_X = 90.0
GATE_LENGTH = 4.0
RST_X = 113.5

# trunks on Metal3 from the switch column to the logic, under the hold capacitor
DUMG_Y, RSTG_Y, DUMO_Y, RST_B_Y = 43.6, 44.75, 45.9, 55.0


def stack(cell, x, y, layers):
    for layer in layers:
        via(cell, layer, x, y)


def gate_tab(cell, x, length, edge, side, contact=1.35):
    # poly tab on a single gate, reaching past the right column of a short one, contacted at x + contact
    near, far = edge + side * 0.18, edge + side * 1.0
    rect(cell, GATPOLY, x + 0.34, min(near, far), max(x + 0.34 + length, x + contact + 0.25), max(near, far))
    cy = edge + side * 0.6
    rect(cell, CONT, x + contact - 0.08, cy - 0.08, x + contact + 0.08, cy + 0.08)
    rect(cell, METAL1, x + contact - 0.13, cy - 0.13, x + contact + 0.13, cy + 0.13)
    return cy


def transmission_gate(cell, library, folder, x, widths, length):
    """NMOS under PMOS at column x, gates on the VDD and VSS ties; return the joined (left, right) columns.

    The NMOS gate rises to the VDD tie and the PMOS gate falls to the VSS tie on Metal2, so the
    two tabs take their contacts at different points along the gate.
    """
    gate_n = kit_pcell(library, "nmosHV", {"w": f"{widths[0]}u", "l": f"{length}u", "ng": "1"}, folder)
    gate_p = kit_pcell(library, "pmosHV", {"w": f"{widths[1]}u", "l": f"{length}u", "ng": "1"}, folder)
    cell.add(gdstk.Reference(gate_n, (x, TOP_N - widths[0])))
    cell.add(gdstk.Reference(gate_p, (x, BOTTOM_P)))
    # a short gate's contacts stand clear of the right columns' strap
    near = 1.35 if length > 1.0 else 1.6
    apart = max(length - 0.65, near + 1.0)
    high = gate_tab(cell, x, length, BOTTOM_P, -1, contact=apart)
    low = gate_tab(cell, x, length, TOP_N, 1, contact=near)
    left, right = x + 0.15, x + length + 0.53
    for column in (left, right):
        rect(cell, METAL1, column - 0.08, TOP_N - 0.1, column + 0.08, BOTTOM_P + 0.1)
    for gate_x, y0, y1 in ((x + near, low, TAP_P + 0.5), (x + apart, TAP_N + 0.5, high)):
        via(cell, VIA1, gate_x, y0)
        via(cell, VIA1, gate_x, y1)
        rect(cell, METAL2, gate_x - 0.2, y0 - 0.2, gate_x + 0.2, y1 + 0.2)
    return left, right


def plate_tab(cell, x, y, horizontal):
    """Take a MIM's top plate out past its Metal5 rim at the edge point (x, y) and return the Via4 spot.

    The TopMetal1 tab reaches 2.64 um beyond the MIM edge, onto a Metal5 island clear of the rim.
    """
    if horizontal:
        rect(cell, TOPMETAL1, x - 1.0, y - 1.0, x + 2.64, y + 1.0)
        rect(cell, METAL5, x + 1.04, y - 0.6, x + 2.44, y + 0.6)
        rect(cell, TOPVIA1, x + 1.44, y - 0.21, x + 1.86, y + 0.21)
        return x + 2.14, y
    rect(cell, TOPMETAL1, x - 1.0, y - 1.0, x + 1.0, y + 2.64)
    rect(cell, METAL5, x - 0.6, y + 1.04, x + 0.6, y + 2.44)
    rect(cell, TOPVIA1, x - 0.21, y + 1.44, x + 0.21, y + 1.86)
    return x, y + 2.14


def rst_sw(library, folder):
    """S_rst with its two dummies in one row at the left edge, the VQ logic and both MIMs to the right.

    The row runs X-side dummy, S_rst, OUTP-side dummy, all gates contacted above it.
    S_rst and the OUTP-side dummy are one diffusion of 9 fingers of 10 um whose outer
    columns are OUTP, so X sits only on S_rst's three inner columns and on the X-side
    dummy. X leaves to the left on Metal2 across the middle of the row and OUTP on a
    Metal1 strap under it. S_rst's gate and the dummies' gates rise to trunks from the
    logic, where RST comes in from the top edge to the dummies' drivers and, through a
    transmission gate, to S_rst's trunk.

    The hold capacitor fills the middle, and the delay capacitor and the logic sit at the
    right, the logic above the delay capacitor. Both bottom plates are VSS, so the trunks
    of RSTG, RST_B, DUMG and DUMO pass under the hold capacitor shielded.
    """
    top = gdstk.Cell("rst_sw")
    library.add(top)

    # place the switch row, bottoms aligned
    fingers = SWITCH_FINGERS + DUMMY_FINGERS
    row = kit_pcell(library, "nmosHV", {"w": f"{10 * fingers}u", "l": "0.45u", "ng": str(fingers)}, folder)
    dummy = kit_pcell(library, "nmosHV", {"w": f"{10 * DUMMY_FINGERS}u", "l": f"{DUMMY_LENGTH}u", "ng": str(DUMMY_FINGERS)},
                      folder)
    top.add(gdstk.Reference(dummy, (DUMMY_X, ROW_Y)))
    top.add(gdstk.Reference(row, (SWITCH_X, ROW_Y)))
    dummy_columns = [DUMMY_X + (DUMMY_LENGTH + 0.38) * k for k in range(DUMMY_FINGERS + 1)]
    columns = [SWITCH_X + PITCH * k for k in range(fingers + 1)]
    x_columns = dummy_columns + columns[1:SWITCH_FINGERS:2]
    outp_columns = columns[0:SWITCH_FINGERS:2] + columns[SWITCH_FINGERS:]
    right = columns[-1] + 0.3

    # contact DUMG, RSTG and DUMO on bars above the row
    split = SWITCH_X + SWITCH_FINGERS * PITCH
    dumg_y = gate_bar(top, DUMMY_X + 0.34, dummy_columns[-1] - 0.035, ROW_Y + 10.0, 1)
    gate_y = gate_bar(top, SWITCH_X + 0.34, split - 0.04, ROW_Y + 10.0, 1)
    gate_bar(top, split + 0.34, columns[-1] - 0.04, ROW_Y + 10.0, 1)

    # join X across the middle of the row on Metal2, out to the left edge
    x_level = ROW_Y + 5.0
    for column in x_columns:
        column_via(top, column, x_level - 0.3)
        column_via(top, column, x_level + 0.3)
    rect(top, METAL2, 0.0, x_level - 0.5, x_columns[-1] + 0.345, x_level + 0.5)
    label(top, METAL2, "X", 0.2, x_level)

    # drop the OUTP columns to a strap under the row, out to the left edge
    strap = (ROW_Y - 1.3, ROW_Y - 0.3)
    for column in outp_columns:
        rect(top, METAL1, column + 0.07, strap[1] - 0.1, column + 0.23, ROW_Y + 0.1)
    rect(top, METAL1, 0.0, strap[0], right, strap[1])
    label(top, METAL1, "OUTP", 0.2, sum(strap) / 2)

    # lay the substrate tie above the gate bars, and join it to the hold capacitor's bottom plate
    tie_y = ROW_Y + 12.0
    tie_right = HOLD[0] - 1.0
    tap = kit_pcell(library, "ptap1", {"w": f"{tie_right - 0.5:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tap, (0.5, tie_y)))
    stack(top, tie_right - 0.6, tie_y + 0.5, (VIA1, VIA2, VIA3, VIA4))
    rect(top, METAL5, tie_right - 0.8, tie_y + 0.3, HOLD[0] - 0.5, tie_y + 0.7)
    label(top, METAL1, "VSS", 1.0, tie_y + 0.5)
    rect(top, THICKOX, 0.2, ROW_Y - 0.6, tie_right + 0.3, tie_y + 1.6)

    # raise RSTG and DUMO from their bars to their trunks, and take RST_B from the top edge to its trunk
    summit = HOLD[1] + HOLD[2] + 0.6
    rstg_x, rst_b_x, dumo_x = 7.25, 11.75, 12.6
    for x, y in ((rstg_x, RSTG_Y), (dumo_x, DUMO_Y)):
        via(top, VIA1, x, gate_y)
        via(top, VIA2, x, y)
        rect(top, METAL2, x - 0.2, gate_y, x + 0.2, y + 0.2)
    rect(top, METAL2, rst_b_x - 0.2, RST_B_Y, rst_b_x + 0.2, summit)
    label(top, METAL2, "RST_B", rst_b_x, summit - 0.3)

    # place the hold and delay capacitors, bottom plates bridged on Metal5
    hold = kit_pcell(library, "cmim", {"w": "58u", "l": "58u"}, folder)
    delay = kit_pcell(library, "cmim", {"w": f"{DELAY[2]:g}u", "l": f"{DELAY[2]:g}u"}, folder)
    top.add(gdstk.Reference(hold, HOLD[:2]))
    top.add(gdstk.Reference(delay, DELAY[:2]))
    hold_right = HOLD[0] + HOLD[2]
    rect(top, METAL5, hold_right, 10.0, DELAY[0], 20.0)

    # place the logic: NMOS over the tie, PMOS above, drains joined in the middle
    nmos = {size: kit_pcell(library, "nmosHV", {"w": f"{size[0]}u", "l": f"{size[1]}u", "ng": "1"}, folder)
            for size in ((0.5, 2.0), (1.0, 0.45), (0.5, 0.45))}
    pmos = {size: kit_pcell(library, "pmosHV", {"w": f"{size[0]}u", "l": f"{size[1]}u", "ng": "1"}, folder)
            for size in ((2.0, 0.45), (1.2, 0.45), (1.0, 0.45))}
    pairs = {
        SAMPLE_X: (None, (2.0, 0.45)),
        DRIVER_X: ((0.5, 2.0), (1.2, 0.45)),
        DUMO_X: ((0.5, 2.0), (1.2, 0.45)),
        BUFFER_X: ((1.0, 0.45), (2.0, 0.45)),
        DELAY_X: ((0.5, 0.45), (1.0, 0.45)),
    }
    gates = {}
    for x, (lower, upper) in pairs.items():
        width, length = upper
        top.add(gdstk.Reference(pmos[upper], (x, BOTTOM_P)))
        high = gate_tab(top, x, length, BOTTOM_P, -1)
        right_column = x + length + 0.38

        # raise the PMOS's right column to its well tie
        rect(top, METAL1, right_column + 0.07, BOTTOM_P + width - 0.1, right_column + 0.23, TAP_P + 0.5)
        low = high
        if lower:
            width, length = lower
            y = TOP_N - width
            top.add(gdstk.Reference(nmos[lower], (x, y)))
            low = gate_tab(top, x, length, TOP_N, 1)

            # drop the NMOS's right column to the tie and join both left columns
            right_column = x + length + 0.38
            rect(top, METAL1, right_column + 0.07, TAP_N + 0.5, right_column + 0.23, y + 0.1)
            rect(top, METAL1, x + 0.07, TOP_N - 0.1, x + 0.23, BOTTOM_P + 0.1)
        rect(top, METAL1, x + 1.22, low - 0.13, x + 1.48, high + 0.13)
        gates[x] = x + 1.35

    # lay the ties: VSS under the NMOS, VQ's well and VDD's well above the PMOS
    logic_left, logic_right = SAMPLE_X - 1.0, RST_X + 1.0
    tap = kit_pcell(library, "ptap1", {"w": f"{logic_right - logic_left:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tap, (logic_left, TAP_N)))
    vq_right, vdd_left = DRIVER_X + 1.8, DUMO_X - 0.5
    vq_tie = kit_pcell(library, "ntap1", {"w": f"{vq_right - logic_left:.2f}u", "l": "1u"}, folder)
    vdd_tie = kit_pcell(library, "ntap1", {"w": f"{logic_right - vdd_left:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(vq_tie, (logic_left, TAP_P)))
    top.add(gdstk.Reference(vdd_tie, (vdd_left, TAP_P)))
    rect(top, NWELL, logic_left - 0.7, BOTTOM_P - 0.7, vq_right + 0.7, TAP_P + 1.7)
    rect(top, NWELL, vdd_left - 0.7, BOTTOM_P - 0.7, logic_right + 0.7, KEEPER_Y + 1.0)

    # join the tie to the bridge between the bottom plates
    ground_x = logic_left + 0.5
    stack(top, ground_x, TAP_N + 0.5, (VIA1, VIA2, VIA3, VIA4))
    rect(top, METAL5, ground_x - 0.2, 19.0, ground_x + 0.2, TAP_N + 0.7)

    # place the keeper above the VDD tie, VQ at its left end
    keeper = kit_pcell(library, "pmosHV", {"w": "0.3u", "l": "20u", "ng": "1"}, folder)
    top.add(gdstk.Reference(keeper, (KEEPER_X, KEEPER_Y)))
    iunit_y = gate_bar(top, KEEPER_X + 0.34, KEEPER_X + 20.34, KEEPER_Y + 0.3, 1)
    rect(top, METAL1, KEEPER_X + 20.45, TAP_P + 0.5, KEEPER_X + 20.61, KEEPER_Y + 0.1)
    label(top, METAL1, "IUNIT", KEEPER_X + 10.34, iunit_y)
    label(top, METAL1, "VDD", logic_right - 1.0, TAP_P + 0.5)

    # take VQ from its tie to the keeper and to the hold capacitor's top plate
    vq_x = DRIVER_X
    column_via(top, KEEPER_X, KEEPER_Y + 0.15)
    rect(top, METAL2, vq_x - 0.2, KEEPER_Y - 0.05, KEEPER_X + 0.3, KEEPER_Y + 0.35)
    rect(top, METAL1, vq_x - 0.13, TAP_P + 0.5, vq_x + 0.13, KEEPER_Y + 0.15)
    via(top, VIA1, vq_x, KEEPER_Y + 0.15)
    plate_x, plate_y = plate_tab(top, hold_right, TAP_P + 1.0, True)
    stack(top, plate_x, plate_y, (VIA1, VIA2, VIA3, VIA4))
    rect(top, METAL1, plate_x - 0.2, plate_y - 0.2, logic_left + 0.5, plate_y + 0.2)

    # feed the sample switch's source from VDD over the driver
    vdd_y = BOTTOM_P + 1.0
    column_via(top, SAMPLE_X, vdd_y)
    rect(top, METAL2, SAMPLE_X - 0.045, vdd_y - 0.2, vdd_left + 0.4, vdd_y + 0.2)
    via(top, VIA1, vdd_left + 0.4, TAP_P + 0.5)
    rect(top, METAL2, vdd_left + 0.2, vdd_y - 0.2, vdd_left + 0.6, TAP_P + 0.7)

    # join SAMG from inverter B to the sample switch, SDLYB from inverter A to inverter B
    samg_y, sdlyb_y, sdly_y = BOTTOM_P - 0.8, TOP_N + 1.0, TOP_N + 1.8
    for x0, x1, y in ((gates[SAMPLE_X], BUFFER_X + 0.15, samg_y), (gates[BUFFER_X], DELAY_X + 0.15, sdlyb_y)):
        via(top, VIA1, x0, y)
        via(top, VIA1, x1, y)
        rect(top, METAL2, x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.2)

    # place the two transmission gates: SDLY from RST_B, and RSTG from RST
    gate_columns = {}
    for x, (width, length) in ((GATE_X, (0.5, GATE_LENGTH)), (RSTG_X, (1.0, 0.45))):
        gate_columns[x] = transmission_gate(top, library, folder, x, (0.5, width), length)
    left, right = gate_columns[GATE_X]
    rstg_left, rstg_right = gate_columns[RSTG_X]

    # bring RSTG, DUMG and DUMO over from the switch column on Metal3
    for x0, x1, y in ((rstg_x, rstg_left, RSTG_Y), (2.8, DRIVER_X + 0.15, DUMG_Y), (dumo_x, DUMO_X + 0.15, DUMO_Y)):
        stack(top, x1, y, (VIA1, VIA2))
        rect(top, METAL3, x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.2)
    via(top, VIA1, 2.8, dumg_y)
    via(top, VIA2, 2.8, DUMG_Y)
    rect(top, METAL2, 2.6, dumg_y, 3.0, DUMG_Y + 0.2)

    # bring RST down from the top edge to the drivers' gates and its gate's right columns on Metal3
    rst_y = TOP_N + 0.6
    for x in (gates[DRIVER_X], gates[DUMO_X], rstg_right):
        stack(top, x, rst_y, (VIA1, VIA2))
    via(top, VIA2, RST_X, rst_y)
    rect(top, METAL3, gates[DRIVER_X] - 0.2, rst_y - 0.2, RST_X + 0.2, rst_y + 0.2)
    rect(top, METAL2, RST_X - 0.2, rst_y - 0.2, RST_X + 0.2, summit)
    label(top, METAL2, "RST", RST_X, summit - 0.3)

    # take RST_B over to the gate's right columns on Metal3, above the logic
    rst_b_y = BOTTOM_P - 1.0
    via(top, VIA2, rst_b_x, RST_B_Y)
    via(top, VIA2, right, RST_B_Y)
    rect(top, METAL3, rst_b_x - 0.2, RST_B_Y - 0.2, right + 0.2, RST_B_Y + 0.2)
    via(top, VIA1, right, rst_b_y)
    rect(top, METAL2, right - 0.2, rst_b_y - 0.2, right + 0.2, RST_B_Y + 0.2)

    # join SDLY: the gate's left columns, the delay capacitor's top plate and inverter A
    sdly_x = DELAY[0] + 5.0
    plate_x, plate_y = plate_tab(top, sdly_x, DELAY[1] + DELAY[2], False)
    stack(top, plate_x, plate_y, (VIA2, VIA3, VIA4))
    via(top, VIA1, gates[DELAY_X], sdly_y)
    via(top, VIA1, left, sdly_y)
    rect(top, METAL2, sdly_x - 0.2, plate_y - 0.2, sdly_x + 0.2, sdly_y + 0.2)
    rect(top, METAL2, gates[DELAY_X] - 0.2, sdly_y - 0.2, left + 0.2, sdly_y + 0.2)

    # cover the logic with thick oxide
    rect(top, THICKOX, logic_left - 1.0, TAP_N - 0.6, logic_right + 1.0, iunit_y + 0.8)
    return top


if __name__ == "__main__":
    main("rst_sw", rst_sw)
