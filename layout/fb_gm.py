#!/usr/bin/env python3
"""Layout of the feedback transconductor."""
import math

import gdstk

from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, THICKOX, VIA1, VIA2, kit_pcell, label, main, rect,
                 tie_column)


def fb_gm(library, folder):
    """The 8:1 input pair XM1A..H and XM2 over the 8:1 mirror XM3A..H and XM4, each one interdigitated row.

    Both rows run dummy, A, B, C, D, the output unit (XM2 or XM4), E, F, G, H, dummy, so the
    output unit has a ratioed unit on either side like every inner unit. The NMOS units are
    turned by 90 degrees so that the mirror row is no wider than the pair. XM4 sits under
    XM2's drain, and OUT drops straight between them on Metal1. Nothing on VDD comes near it.

    The n-well tie runs along the top of the PMOS row, within the 20 um of LU.a of every
    unit, so the gates are contacted below the row and the sources hop over the tie on
    Metal2 to ITAIL. INM leaves XM2's gate on Metal3 over the unit. The NMOS units are
    40.68 um long, so a substrate tie at their ends leaves their middle 21 um away; a tie
    column stands in each gap of the row instead, beside the whole length of every unit
    and within 1.3 um of it (LU.b), so each mirror unit has a column on either side.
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

    # stand a 0.3 um tie column in each gap, from the strip to the top of the row, its pSD 0.4 um
    # from the left neighbour's gate (pSD.j1) and clear of the gate tab
    for x0 in origins[1:]:
        tie_column(top, library, folder, x0 - 1.27, y0 - 1.0, 41.68)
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


if __name__ == "__main__":
    main("fb_gm", fb_gm)
