# Draws the trim DAC from the sizes in cells/trim_dac.spice into build/gds/trim_dac.gds.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Drop, Group, LayoutError, Row, dummy, micro, pcell, run  # noqa: E402

BITS = 7

# Track order in every channel and among the spines. A data line that toggles next to a current
# node kicks it by tens of fC, which its nanoamperes take microseconds to restore, so the data
# lines take the two ends, beyond XP and XN, and VDDA and VBP flank the current nodes.
SIDES = ([f"D{bit}B" for bit in reversed(range(BITS))] + ["HALFB", "XP", "VDDA"]
         + [f"C{bit}" for bit in reversed(range(BITS))] + ["CH", "MH", "VBP", "VSS"],
         [f"D{bit}" for bit in reversed(range(BITS))] + ["HALF", "XN"])
ARRAY_ROWS = 7
ARRAY_COLUMNS = 19
PTAP_HEIGHT = 780


class TieRow:
    """A ptap strip that ties the substrate to VSS below the DAC."""

    def __init__(self, width):
        self.width, self.height = width, PTAP_HEIGHT

    def draw(self, canvas, layout, y0):
        canvas.place(pcell(layout, "ptap1", {"w": micro(self.width), "l": micro(PTAP_HEIGHT)}), 0, y0)
        x = self.width - 450
        canvas.stack(x, y0 + PTAP_HEIGHT // 2, "metal1", "metal3")
        return [Drop("VSS", x, y0 + PTAP_HEIGHT // 2)]


def unit_names(plan):
    bits = [[f"XU{bit}_{index}" for index in range(2 ** bit)] for bit in range(BITS)]
    for name in [name for names in bits for name in names] + ["XUH_0", "XUH_1"]:
        element = plan.elements.get(name)
        if element is None:
            raise LayoutError(f"the netlist has no unit {name}")
        if element.nets[3] != "VDDA":
            raise LayoutError(f"{name} has its bulk on {element.nets[3]}, not in the VDDA well")
    return bits


def centroid_grid(bits):
    """Unit names on the array grid, None for a spare place, every bit point-symmetric about the centre."""
    middle_row, middle_column = ARRAY_ROWS // 2, ARRAY_COLUMNS // 2
    grid = [[None] * ARRAY_COLUMNS for _ in range(ARRAY_ROWS)]

    # bit 0 at the centre, the half element's two units either side of it
    grid[middle_row][middle_column] = bits[0][0]
    grid[middle_row][middle_column - 1] = "XUH_0"
    grid[middle_row][middle_column + 1] = "XUH_1"

    # The other places go in pairs through the centre, nearest first on the drawn pitch, and each
    # pair goes to the bit furthest behind its share, so that every bit spreads from the middle out.
    half_plane = [(row, column) for row in range(ARRAY_ROWS) for column in range(ARRAY_COLUMNS)
                  if (row, column) > (middle_row, middle_column + 1)]
    half_plane.sort(key=lambda place: (math.hypot((place[0] - middle_row) * 1.6, place[1] - middle_column),
                                       place))
    pairs = {bit: len(bits[bit]) // 2 for bit in range(1, BITS)}
    if sum(pairs.values()) > len(half_plane):
        raise LayoutError(f"{2 * sum(pairs.values()) + 3} units do not fit a {ARRAY_ROWS} x {ARRAY_COLUMNS} array")
    given = dict.fromkeys(pairs, 0)
    for row, column in half_plane[:sum(pairs.values())]:
        bit = min((bit for bit in pairs if given[bit] < pairs[bit]), key=lambda bit: ((given[bit] + 0.5) / pairs[bit], -bit))
        index = 2 * given[bit]
        grid[row][column] = bits[bit][index]
        grid[2 * middle_row - row][2 * middle_column - column] = bits[bit][index + 1]
        given[bit] += 1
    return grid


def floorplan(plan):
    bits = unit_names(plan)
    grid = centroid_grid(bits)
    # Dummies are units with drain, gate and source on VDDA, so LVS drops them.
    def unit_row(names):
        slots = [plan.mos(name) if name else dummy(plan, "XU0_0", "VDDA") for name in names]
        slots = [dummy(plan, "XU0_0", "VDDA")] + slots + [dummy(plan, "XU0_0", "VDDA")]
        return Row([Group(slots, "ntap", "VDDA")])

    # switches, XP's side at the left and XN's at the right
    switches = [f"XSP{bit}" for bit in reversed(range(BITS))] + ["XSPH", "XSNH"]
    switches += [f"XSN{bit}" for bit in range(BITS)]
    for name in switches:
        if plan.elements[name].nets[3] != "VDDA":
            raise LayoutError(f"{name} has its bulk on {plan.elements[name].nets[3]}, not in the VDDA well")
    switch_row = Row([Group([plan.mos(name) for name in switches], "ntap", "VDDA")])

    # unit array in a ring of dummies
    array = [unit_row([None] * ARRAY_COLUMNS)]
    array += [unit_row(names) for names in grid]
    array += [unit_row([None] * ARRAY_COLUMNS)]

    width = max(row.width for row in [switch_row] + array)
    return [TieRow(width), switch_row] + array


def report(rows):
    print(f"unit array {ARRAY_ROWS} x {ARRAY_COLUMNS} in a ring of dummies")


if __name__ == "__main__":
    run("layout/trim_dac.py", ROOT / "cells" / "trim_dac.spice", "trim_dac", floorplan, SIDES, report)
