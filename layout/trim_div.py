#!/usr/bin/env python3
"""Layout of the trim current divider."""
import gdstk

from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, THICKOX, VIA1, VIA2, column_via, gate_bar,
                 kit_pcell, label, main, rect, via)

PITCH = 11.68
SLOTS = 21
TRACK = 0.8
SWITCHED = ("A16", "A8", "A4O", "A2O", "A1O", "VSS")
FIXED = ("ITAIL", "ITAIL", "VSS", "VSS", "ITAIL", "VSS")
BIT_LEGS = ("A1O", "A2O", "A4O", "A8", "A16")

# pairs of ladder units, the first at (row, slot) and the second point-symmetric at (2 - row, 20 - slot)
PAIRS = [
    ("XBL16A", "XBL16B", 0, 10), ("XAL16A", "XAL16B", 0, 9), ("XAL8A", "XAL8B", 0, 11),
    ("XBL8A", "XBL8B", 0, 8), ("XBL1A", "XBL1B", 0, 12), ("XAL4A", "XAL4B", 0, 7),
    ("XAL2A", "XAL2B", 0, 13), ("XBL4A", "XBL4B", 0, 6), ("XBL2A", "XBL2B", 0, 14),
    ("XAL1A", "XAL1B", 0, 5), ("XALTA", "XALTB", 0, 15),
    ("XBS1", "XBS2", 1, 9), ("XAS1", "XAS2", 1, 8), ("XBS3", "XBS4", 1, 7),
    ("XAS3", "XAS4", 1, 6), ("XBLTA", "XBLTB", 1, 5),
]


def ladder(side, outputs):
    """{unit: (source, drain)} of one ladder, legs of two units and series arms of one."""
    nodes = ["VDD"] + [f"{side}{k}" for k in range(1, 5)]
    units = {}
    for k, (weight, out) in enumerate(zip(("16", "8", "4", "2", "1", "T"), outputs)):
        top = nodes[min(k, 4)]
        units[f"X{side}L{weight}A"] = (top, f"{side}M{weight}")
        units[f"X{side}L{weight}B"] = (f"{side}M{weight}", out)
        if k < 4:
            units[f"X{side}S{k + 1}"] = (top, nodes[k + 1])
    return units


def placement():
    """{(row, slot): (unit, source, drain)} of the whole array, diodes and dummies included."""
    nets = {**ladder("A", SWITCHED), **ladder("B", FIXED)}
    grid = {}
    for first, second, row, slot in PAIRS:
        grid[row, slot] = (first, *nets.pop(first))
        grid[2 - row, 20 - slot] = (second, *nets.pop(second))
    assert not nets, f"units left unplaced: {sorted(nets)}"
    diodes = 0
    for row in range(3):
        for slot in range(SLOTS):
            if slot in (0, SLOTS - 1):
                grid[row, slot] = ("dummy", "VDD", "VDD")
            elif (row, slot) not in grid:
                grid[row, slot] = (f"XD{diodes:02d}", "VDD", "IUNIT")
                diodes += 1
    assert diodes == 25
    return grid


def trim_div(library, folder):
    """The divider: every 4/10 unit in one array of three rows, the steering switches and inverters above it.

    Each row holds 19 units between two dummies. The 25 diode units fill both ends of every
    row and the centre. The 32 ladder units sit in the middle, each leg's two units
    point-symmetric about the centre unit, so every binary leg of both ladders has its
    centroid there, and the A and B ladders alternate along each row.

    Each unit's source and drain drop on Metal1 to Metal2 tracks in a channel beside the
    row, and VDD rises to the n-well tie on the far side of the gate. Rows 0 and 1 face
    their channels downwards, row 2 upwards, so rows 1 and 2 share one tie. A net that
    is used in more than one channel runs up a Metal3 column left of the array. The
    switches face down into the channel of row 2, which carries the legs' outputs.
    """
    unit = kit_pcell(library, "pmosHV", {"w": "4u", "l": "10u", "ng": "1"}, folder)
    switch = kit_pcell(library, "pmosHV", {"w": "1u", "l": "1u", "ng": "1"}, folder)
    inverter_p = kit_pcell(library, "pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}, folder)
    inverter_n = kit_pcell(library, "nmosHV", {"w": "0.5u", "l": "0.5u", "ng": "1"}, folder)
    top = gdstk.Cell("trim_div")
    library.add(top)
    grid = placement()
    row_end = (SLOTS - 1) * PITCH + 10.68

    # collect each channel's nets, the switches' nets in the channel of row 2
    channels = {row: set() for row in range(3)}
    for (row, slot), (name, source, drain) in grid.items():
        channels[row] |= {source, drain} - {"VDD", "IUNIT"}
    steering = set(BIT_LEGS) | {"ITAIL", "VSS", "VDD"}
    channels[2] |= steering

    # give a bus column to every net of two channels, and to VSS for the substrate tie
    shared = sorted(net for net in set().union(*channels.values())
                    if sum(net in nets for nets in channels.values()) > 1 or net == "VSS")

    # order the tracks, the switches' nets nearest the switches
    order = {row: sorted(nets, key=lambda net: (net in steering, net)) for row, nets in channels.items()}
    counts = {row: len(nets) for row, nets in order.items()}

    # stack the rows: channel 0, row 0, tie, channel 1, row 1, shared tie, row 2, channel 2, switches
    bottom = {0: 1.0 + TRACK * (counts[0] - 1)}
    bottom[1] = bottom[0] + 8.6 + TRACK * (counts[1] - 1)
    bottom[2] = bottom[1] + 9.0
    facing = {0: 1, 1: 1, 2: -1}
    ties = [bottom[0] + 6.0, bottom[1] + 6.0]
    tracks = {}
    for row in range(3):
        for index, net in enumerate(order[row]):
            if facing[row] > 0:
                tracks[row, net] = bottom[row] - 1.0 - TRACK * index
            else:
                tracks[row, net] = bottom[row] + 5.0 + TRACK * index

    # place the bus columns left of the array, the VDD bar beyond them
    bus = {net: -1.5 - TRACK * index for index, net in enumerate(["IUNIT"] + shared)}
    vdd_x = min(bus.values()) - 1.2
    reach = {}

    def drop(row, column, net):
        # take a source or drain column to its track in the row's channel
        y, level = bottom[row], tracks[row, net]
        if facing[row] > 0:
            rect(top, METAL1, column + 0.02, level, column + 0.28, y + 0.3)
        else:
            rect(top, METAL1, column + 0.02, y + 3.7, column + 0.28, level)
        column_via(top, column, level)
        reach.setdefault((row, net), []).append(column + 0.15)

    def rise(row, column):
        # take a VDD column across the gate side to the row's tie
        y = bottom[row]
        if facing[row] > 0:
            rect(top, METAL1, column + 0.02, y + 3.7, column + 0.28, y + 6.5)
        else:
            rect(top, METAL1, column + 0.02, y - 2.5, column + 0.28, y + 0.3)

    # place the units, contact every gate and join the active ones to IUNIT
    iunit_lines = {}
    for (row, slot), (name, source, drain) in sorted(grid.items()):
        x, y = slot * PITCH, bottom[row]
        top.add(gdstk.Reference(unit, (x, y)))
        edge = y + 4.0 if facing[row] > 0 else y
        strip = gate_bar(top, x + 0.34, x + 10.34, edge, facing[row])
        if name == "dummy":
            # tie gate, source and drain to the tie so that LVS drops the unit
            rect(top, METAL1, x + 0.02, strip - 0.13, x + 10.66, strip + 0.13)
            rise(row, x)
            rise(row, x + 10.38)
            continue
        via(top, VIA1, x + 5.34, strip)
        iunit_lines[row] = (strip, x + 5.34)
        if drain == "IUNIT":
            # a diode unit: join the drain to the gate strip
            rect(top, METAL1, x + 10.0, strip - 0.13, x + 10.66, strip + 0.13)
            low, high = sorted((strip, y + 4.0 - 0.3 if facing[row] > 0 else y + 0.3))
            rect(top, METAL1, x + 10.4, low - 0.13, x + 10.66, high + 0.13)
        else:
            drop(row, x + 10.38, drain)
        if source == "VDD":
            rise(row, x)
        else:
            drop(row, x, source)

    # run IUNIT along each row's gate strips on Metal2
    for row, (strip, last) in iunit_lines.items():
        rect(top, METAL2, bus["IUNIT"] - 0.2, strip - 0.2, last + 0.2, strip + 0.2)
        via(top, VIA2, bus["IUNIT"], strip)
    iunit_span = [strip for strip, last in iunit_lines.values()]
    rect(top, METAL3, bus["IUNIT"] - 0.2, min(iunit_span) - 0.2, bus["IUNIT"] + 0.2, max(iunit_span) + 0.2)

    # lay the n-well ties, joined by the VDD bar on Metal1
    tie_left = vdd_x - 0.5
    tie = kit_pcell(library, "ntap1", {"w": f"{row_end + 0.5 - tie_left:.2f}u", "l": "1u"}, folder)
    for y in ties:
        top.add(gdstk.Reference(tie, (tie_left, y)))

    # place the switches and inverters, two slots a bit, facing down into the channel of row 2
    channel_top = max(tracks[2, net] for net in order[2])
    base = channel_top + 1.2
    lines = {"TB": base + 2.8, "T": base + 3.6}
    inverter_y = base + 5.0
    tap_y = inverter_y + 1.6
    local_tie = kit_pcell(library, "ntap1", {"w": "2u", "l": "1u"}, folder)
    for bit, leg in enumerate(BIT_LEGS):
        sx = (1 + 2 * bit) * PITCH
        off, on, inverter = sx + 1.5, sx + 5.5, sx + 14.0
        for x in (off, on):
            top.add(gdstk.Reference(switch, (x, base)))
        top.add(gdstk.Reference(inverter_p, (inverter, base)))
        top.add(gdstk.Reference(inverter_n, (inverter, inverter_y)))
        top.add(gdstk.Reference(local_tie, (sx + 16.5, base)))

        # drop the switches' sources and drains and the inverter's VDD into the channel
        for column, net in ((off, leg), (off + 1.38, "VSS"), (on, leg), (on + 1.38, "ITAIL"), (inverter + 0.88, "VDD")):
            level = tracks[2, net]
            rect(top, METAL1, column + 0.02, level, column + 0.28, base + 0.7)
            column_via(top, column, level)
            reach.setdefault((2, net), []).append(column + 0.15)
        rect(top, METAL1, inverter + 0.9, base + 0.3, sx + 16.9, base + 0.7)

        # contact the switch gates above, OFF's on the bit and ON's on its inverse
        for x, line in ((off, "T"), (on, "TB")):
            strip = gate_bar(top, x + 0.34, x + 1.34, base + 1.0, 1)
            rect(top, METAL1, x + 0.71, strip, x + 0.97, lines[line])
            via(top, VIA1, x + 0.84, lines[line])

        # contact both inverter gates on poly tabs out past the sources, joined on Metal1
        rect(top, GATPOLY, inverter + 0.34, base + 1.18, inverter + 1.6, base + 2.0)
        rect(top, GATPOLY, inverter + 0.34, inverter_y - 1.0, inverter + 1.6, inverter_y - 0.18)
        for cy in (base + 1.6, inverter_y - 0.6):
            rect(top, CONT, inverter + 1.27, cy - 0.08, inverter + 1.43, cy + 0.08)
        rect(top, METAL1, inverter + 1.22, base + 1.45, inverter + 1.48, inverter_y - 0.45)
        via(top, VIA1, inverter + 1.35, lines["T"])

        # join both inverter drains and take them to the ON switch's gate
        rect(top, METAL1, inverter + 0.02, base + 0.5, inverter + 0.28, inverter_y + 0.25)
        via(top, VIA1, inverter + 0.15, lines["TB"])
        rect(top, METAL2, on + 0.64, lines["TB"] - 0.2, inverter + 0.35, lines["TB"] + 0.2)
        rect(top, METAL2, off + 0.64, lines["T"] - 0.2, inverter + 1.55, lines["T"] + 0.2)
        label(top, METAL2, f"T{bit}", off + 0.84, lines["T"])

        # take the inverter's source to the substrate tie
        rect(top, METAL1, inverter + 0.9, inverter_y + 0.2, inverter + 1.16, tap_y + 0.5)

    # lay the substrate tie above the inverters, from the VSS bus column
    switches_end = 11 * PITCH
    tap = kit_pcell(library, "ptap1", {"w": f"{switches_end - bus['VSS'] + 0.5:.2f}u", "l": "1u"}, folder)
    top.add(gdstk.Reference(tap, (bus["VSS"] - 0.5, tap_y)))

    # run each channel's tracks on Metal2, shared nets out to their bus columns
    for (row, net), xs in reach.items():
        level = tracks[row, net]
        ends = xs + ([bus[net]] if net in bus else []) + ([vdd_x] if net == "VDD" else [])
        rect(top, METAL2, min(ends) - 0.2, level - 0.2, max(ends) + 0.2, level + 0.2)
        if net in bus:
            via(top, VIA2, bus[net], level)
    for net in shared:
        levels = [tracks[row, net] for row in range(3) if (row, net) in tracks]
        if net == "VSS":
            levels.append(tap_y + 0.5)
            via(top, VIA1, bus[net], tap_y + 0.5)
            via(top, VIA2, bus[net], tap_y + 0.5)
        rect(top, METAL3, bus[net] - 0.2, min(levels) - 0.2, bus[net] + 0.2, max(levels) + 0.2)

    # join the ties and the switches' VDD track on the VDD bar
    vdd_top = tracks[2, "VDD"]
    rect(top, METAL1, vdd_x - 0.3, ties[0] + 0.2, vdd_x + 0.3, vdd_top + 0.2)
    via(top, VIA1, vdd_x, vdd_top)

    # cover the PMOS with n-well and everything with thick oxide
    left, right = tie_left - 0.7, row_end + 1.2
    rect(top, NWELL, left, bottom[0] - 0.62, right, base + 1.62)
    rect(top, THICKOX, left, bottom[0] - 0.62, right, tap_y + 1.4)

    # label the ports
    label(top, METAL3, "IUNIT", bus["IUNIT"], max(iunit_span))
    label(top, METAL2, "ITAIL", min(reach[2, "ITAIL"]), tracks[2, "ITAIL"])
    label(top, METAL1, "VDD", vdd_x, ties[0] + 0.5)
    label(top, METAL1, "VSS", bus["VSS"] + 1.0, tap_y + 0.5)
    return top


if __name__ == "__main__":
    main("trim_div", trim_div)
