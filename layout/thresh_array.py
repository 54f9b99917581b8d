"""thresh_array layout"""

# The common-centroid placement is the map of thresh.array_map, so the layout and the
# netlist share one source. Section 4 (layout) of "Development of the Readout ASIC Chip's
# Threshold Generating and Regulating Circuit for Plastic Scintillator Detector" places its
# current-source array the same way. The ring of dummy units and the two guard rings follow
# the section Layout of the bei-thresh architecture.

import argparse
from pathlib import Path

import gdstk

from layout.kit import (DIFF, LI, LICON, LVTN, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, MET3, MET3_LABEL,
                        MET3_PIN, NSDM, NWELL, POLY, PSDM, TAP, box, gate_contact, label, square, tap_ring,
                        via1, via2)
from thresh.array_map import BITS, DUMMY, SIZE, array_map

# unit pitch and the centre line of its devices
PITCH_X = 47.0
PITCH_Y = 12.0
CENTRE = 6.0

# track offsets from the centre line, mirrored below it
# The summing tracks lie over the switch drain pads, inside the select gate pads, so no
# select stub crosses them. A vdd shield takes the place that the summing track had beside
# select slot 0, which keeps every select line's load as it was.
TRACK_SUM = 0.47
TRACK_SHIELD = 1.6
TRACK_SELECT = 2.2
TRACK_STEP = 0.6
SLOTS = 5
TRACK_BIAS = TRACK_SELECT + SLOTS * TRACK_STEP
TRACK_WIDTH = 0.3
VDD_WIDTH = 0.6
STUB_WIDTH = 0.3

# stub columns inside a unit
STUB_VDD = 0.7
STUB_VBP = 21.535
STUB_VBPC = 43.66
STUB_SELECT = 45.89
STUB_SUM = 46.735

# pad tops (a side) and bottoms (b side) from the centre line
PAD_VBP = 0.635
PAD_VBPC = 0.885
PAD_SELECT = 0.885
PAD_SUM = 0.31

SPINE_PITCH = 1.2
SPINE_WIDTH = 0.6

GRID = SIZE + 2


def diffusion_contacts(cell, x0, y_centre):
    """Two licons at x0, one each side of the centre line."""
    for y in (y_centre - 0.17, y_centre + 0.17):
        box(cell, LICON, x0, y - 0.085, x0 + 0.17, y + 0.085)


def unit_cell():
    cell = gdstk.Cell("thresh_unit")
    c = CENTRE

    # source pair on one strip, sharing the mid diffusion
    box(cell, DIFF, 1.1, c - 0.425, 41.97, c + 0.425)
    box(cell, POLY, 1.39, c - 0.555, 21.39, c + 0.95)
    box(cell, POLY, 21.68, c - 0.555, 41.68, c + 0.95)
    box(cell, POLY, 1.39, c + 0.555, 41.68, c + 0.95)
    diffusion_contacts(cell, 1.16, c)
    diffusion_contacts(cell, 41.74, c)
    gate_contact(cell, STUB_VBP, c + 0.785)

    # vdd contact and n-tap strip under the sources
    # The strip keeps every p-diffusion within 15 um of a tap (LU.3) along the 40 um pair.
    box(cell, LI, 0.6, c - 0.34, 1.36, c + 0.34)
    square(cell, MCON, STUB_VDD, c, 0.17)
    box(cell, TAP, 0.4, c - 1.35, 40.0, c - 0.95)
    box(cell, NSDM, 0.275, c - 1.475, 40.125, c - 0.825)
    box(cell, LI, 0.45, c - 1.315, 39.95, c - 0.985)
    x = 0.615
    while x < 39.7:
        box(cell, LICON, x, c - 1.235, x + 0.17, c - 1.065)
        x += 3.0
    square(cell, MCON, STUB_VDD, c - 1.15, 0.17)

    # cascode
    box(cell, DIFF, 42.37, c - 0.5, 44.95, c + 0.5)
    box(cell, POLY, 42.66, c - 1.2, 44.66, c + 0.63)
    diffusion_contacts(cell, 42.43, c)
    diffusion_contacts(cell, 44.72, c)
    gate_contact(cell, STUB_VBPC, c - 1.035)
    box(cell, LI, 41.71, c - 0.38, 42.63, c + 0.38)

    # steering switches, one each side of the centre line
    for sign in (1, -1):
        y_inner, y_outer = c + sign * 0.25, c + sign * 0.67
        box(cell, DIFF, 45.35, min(y_inner, y_outer), 46.43, max(y_inner, y_outer))
        box(cell, POLY, 45.64, min(c + sign * 0.12, c + sign * 1.2), 46.14, max(c + sign * 0.12, c + sign * 1.2))
        y_contact = c + sign * 0.46
        box(cell, LICON, 45.41, y_contact - 0.085, 45.58, y_contact + 0.085)
        box(cell, LICON, 46.2, y_contact - 0.085, 46.37, y_contact + 0.085)
        gate_contact(cell, STUB_SELECT, c + sign * 1.035)
        box(cell, LI, 46.2, min(c + sign * 0.295, c + sign * 0.625), 46.9, max(c + sign * 0.295, c + sign * 0.625))
        square(cell, MCON, STUB_SUM, y_contact, 0.17)
        square(cell, MET1, STUB_SUM, y_contact, 0.3)
    box(cell, LI, 44.72, c - 0.625, 45.58, c + 0.625)

    # implants and threshold adjust
    box(cell, PSDM, 0.975, c - 0.55, 42.3, c + 0.55)
    box(cell, PSDM, 42.245, c - 0.795, 46.555, c + 0.795)
    box(cell, LVTN, 1.21, c - 0.605, 41.86, c + 0.605)
    box(cell, LVTN, 42.48, c - 0.85, 46.32, c + 0.85)
    return cell


def stub(cell, x, y_pad, y_track):
    """Vertical met1 from a pad edge to a track, with its via."""
    overhang = 0.16 if y_track > y_pad else -0.16
    y0, y1 = sorted((y_pad, y_track + overhang))
    box(cell, MET1, x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)
    via1(cell, x, y_track)


def track(cell, y, x0, x1, width=TRACK_WIDTH):
    box(cell, MET2, x0, y - width / 2, x1, y + width / 2)


def build():
    grid = array_map()
    library = gdstk.Library("thresh_array", unit=1e-6, precision=1e-9)
    unit = unit_cell()
    top = gdstk.Cell("thresh_array")
    library.add(unit, top)
    width = GRID * PITCH_X
    height = GRID * PITCH_Y

    # place the 18 x 18 grid, map row 0 on top
    # ring positions and the map dummy get None or DUMMY
    bits = [[None] * GRID for _ in range(GRID)]
    for map_row in range(SIZE):
        for map_col in range(SIZE):
            bits[SIZE - map_row][map_col + 1] = grid[map_row][map_col]
    for row in range(GRID):
        for col in range(GRID):
            top.add(gdstk.Reference(unit, (col * PITCH_X, row * PITCH_Y)))

    # right spines, summing nodes between two vdd spines and ahead of every select spine
    # The select tracks then pass under both summing spines alike, and no summing track
    # passes under a select spine.
    left = [-4.0 - index * SPINE_PITCH for index in range(3)]
    right_names = (["vbp", "vbpc", "vdd", "suma", "sumb", "shield"]
                   + [f"sela{bit}" for bit in reversed(range(BITS))] + [f"selb{bit}" for bit in range(BITS)])
    right = {name: width + 4.0 + index * SPINE_PITCH for index, name in enumerate(right_names)}
    left_spine = {"vdd": left[0], "vbp": left[1], "vbpc": left[2]}
    span = SPINE_WIDTH / 2

    # vdd tracks on every row boundary, tied to every vdd spine
    for row in range(GRID + 1):
        y = row * PITCH_Y
        track(top, y, left_spine["vdd"] - span, right["shield"] + span, VDD_WIDTH)
        for x in (left_spine["vdd"], right["vdd"], right["shield"]):
            via2(top, x, y)

    # route each row
    for row in range(GRID):
        y_centre = row * PITCH_Y + CENTRE
        y_vdd_top = (row + 1) * PITCH_Y
        y_vdd_bottom = row * PITCH_Y
        present = sorted({bit for bit in bits[row] if bit is not None and bit != DUMMY})
        slot = {bit: index for index, bit in enumerate(present)}
        y_vbp = y_centre + TRACK_BIAS
        y_vbpc = y_centre - TRACK_BIAS

        # The unit is not symmetric about its centre line (vbp bar above, n-tap strip below),
        # so every other row takes the b side above to give suma and sumb the same neighbours.
        sides = (("b", 1), ("a", -1)) if row % 2 == 0 else (("a", 1), ("b", -1))

        # bit lines take their units left to right along the row
        if present:
            x_start = PITCH_X + STUB_VDD
            for bit in present:
                offset = TRACK_SELECT + slot[bit] * TRACK_STEP
                for side, sign in sides:
                    y = y_centre + sign * offset
                    track(top, y, x_start, right[f"sel{side}{bit}"] + span)
                    via2(top, right[f"sel{side}{bit}"], y)
            for side, sign in sides:
                y = y_centre + sign * TRACK_SUM
                track(top, y, x_start, right[f"sum{side}"] + span)
                via2(top, right[f"sum{side}"], y)
            for name, y in (("vbp", y_vbp), ("vbpc", y_vbpc)):
                track(top, y, left_spine[name] - span, right[name] + span)
                via2(top, left_spine[name], y)
                via2(top, right[name], y)

            # shield each summing track from its select slots
            for sign in (1, -1):
                y = y_centre + sign * TRACK_SHIELD
                track(top, y, left_spine["vdd"] - span, right["shield"] + span)
                for x in (left_spine["vdd"], right["vdd"], right["shield"]):
                    via2(top, x, y)
                for col in range(GRID):
                    via1(top, col * PITCH_X + STUB_VDD, y)

        for col in range(GRID):
            x = col * PITCH_X
            bit = bits[row][col]

            # every unit ties its source and taps to both vdd tracks
            box(top, MET1, x + STUB_VDD - STUB_WIDTH / 2, y_vdd_bottom - 0.16,
                x + STUB_VDD + STUB_WIDTH / 2, y_vdd_top + 0.16)
            via1(top, x + STUB_VDD, y_vdd_bottom)
            via1(top, x + STUB_VDD, y_vdd_top)

            # ring dummies tie every terminal to vdd
            if bit is None:
                stub(top, x + STUB_VBP, y_centre + PAD_VBP, y_vdd_top)
                stub(top, x + STUB_SELECT, y_centre + PAD_SELECT, y_vdd_top)
                stub(top, x + STUB_SUM, y_centre + PAD_SUM, y_vdd_top)
                stub(top, x + STUB_VBPC, y_centre - PAD_VBPC, y_vdd_bottom)
                stub(top, x + STUB_SELECT, y_centre - PAD_SELECT, y_vdd_bottom)
                stub(top, x + STUB_SUM, y_centre - PAD_SUM, y_vdd_bottom)
                continue

            # the map dummy keeps its cascode and drains, with source and switches off
            # The drain pad grows to 0.32 um so that it encloses the via by 0.085 um on every side (via.5a).
            for sign in (1, -1):
                square(top, MET1, x + STUB_SUM, y_centre + sign * TRACK_SUM, 0.32)
                via1(top, x + STUB_SUM, y_centre + sign * TRACK_SUM)
            stub(top, x + STUB_VBPC, y_centre - PAD_VBPC, y_vbpc)
            if bit == DUMMY:
                stub(top, x + STUB_VBP, y_centre + PAD_VBP, y_vdd_top)
                stub(top, x + STUB_SELECT, y_centre + PAD_SELECT, y_vdd_top)
                stub(top, x + STUB_SELECT, y_centre - PAD_SELECT, y_vdd_bottom)
                continue
            offset = TRACK_SELECT + slot[bit] * TRACK_STEP
            stub(top, x + STUB_VBP, y_centre + PAD_VBP, y_vbp)
            stub(top, x + STUB_SELECT, y_centre + PAD_SELECT, y_centre + offset)
            stub(top, x + STUB_SELECT, y_centre - PAD_SELECT, y_centre - offset)

    # spines on met3
    y_low, y_high = -0.5, height + 4.5
    for x in list(left_spine.values()) + list(right.values()):
        box(top, MET3, x - span, y_low, x + span, y_high)

    # n-tap guard ring in the well, tied to the vdd tracks at its sides
    tap_ring(top, NSDM, -1.5, -1.5, width + 1.5, height + 1.5)
    for row in range(GRID + 1):
        via1(top, -1.25, row * PITCH_Y)
        via1(top, width + 1.25, row * PITCH_Y)
    box(top, NWELL, -1.75, -1.75, width + 1.75, height + 1.75)

    # p-tap guard ring on the substrate
    tap_ring(top, PSDM, -2.5, -2.5, width + 2.5, height + 2.5)

    # label the ports
    for name, x in right.items():
        if name != "shield":
            label(top, name, x, height + 4.0, MET3_LABEL, MET3_PIN)
    label(top, "vss", -2.25, height / 2, MET1_LABEL, MET1_PIN, size=0.4)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/thresh_array.gds")
    args = parser.parse_args()

    # write the layout
    library = build()
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}: {GRID} x {GRID} units, {GRID * PITCH_X:.1f} x {GRID * PITCH_Y:.1f} um")


if __name__ == "__main__":
    main()
