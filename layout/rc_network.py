# Draws R1, R2 and Cf of both sides from the sizes in cells/rc_network.spice into build/gds/rc_network.gds.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (PAD, PITCH, ROOT, WIRE, CapacitorSlot, Drop, Group, LayoutError, Row,  # noqa: E402
                  micro, pcell, run, shapes_of, snap)

SIDES = (["INP", "SUMP", "OUTN"], ["INN", "SUMN", "OUTP"])
PORTS = ("INP", "INN", "SUMP", "SUMN", "OUTP", "OUTN", "VSS")

UNIT_PITCH = 2000
LANE_CLEARANCE = 1200
RISER_MARGIN = 1000


def numbered(plan, prefix):
    """The units named PREFIX_0, PREFIX_1, ... in the netlist, in their index order."""
    units = [(int(match[1]), name) for name in plan.elements if (match := re.fullmatch(rf"{prefix}_(\d+)", name))]
    if not units:
        raise LayoutError(f"the netlist holds no {prefix}_N units")
    return [plan.take(name) for _, name in sorted(units)]


class ResistorArray:
    """R1 and R2 of one side as one row of rppd segments, R1's segments spread symmetrically among
    R2's, with a dummy segment tied to VSS at each end."""

    def __init__(self, layout, first, second):
        units = first + second
        for element in units:
            if element.model != "rppd" or element.nets[2] != "VSS" or element.params.get("b", "0") != "0":
                raise LayoutError(f"{element.name} must be a straight rppd segment over the VSS substrate")
        widths = {element.size("w") for element in units}
        if len(widths) != 1:
            raise LayoutError("R1 and R2 must have one segment width")
        self.width_nm = widths.pop()

        # Each segment is drawn at its netlist length, so that a netlist whose R1 and R2 segments
        # differ is drawn as it stands and the ratio row judges it.
        cells = {}
        for element in units:
            length = element.size("l")
            if length not in cells:
                cells[length] = pcell(layout, "rppd", {"w": micro(self.width_nm), "l": micro(length), "b": 0})
        cell_of = {element.name: cells[element.size("l")] for element in units}
        self.heads = {cell.cell_index(): self.heads_of(layout, cell) for cell in cell_of.values()}

        # R1 segments where each takes an equal share of the row, symmetric about its centre
        count = len(units)
        places = [round((index + 0.5) * count / len(first) - 0.5) for index in range(len(first))]
        if sorted(count - 1 - place for place in places) != places:
            raise LayoutError(f"{len(first)} R1 segments among {count} cannot sit symmetrically")
        order, rest = [], iter(second)
        chain = iter(first)
        for place in range(count):
            order.append(next(chain) if place in places else next(rest))

        # series chains: each segment enters on the side where the one before left
        self.segments = [None] + order + [None]
        self.cells = [cell_of[order[0].name]] + [cell_of[element.name] for element in order] + [cell_of[order[-1].name]]
        self.ends = {}
        for chain_units, start in ((first, "bottom"), (second, "top")):
            side = start
            for index, element in enumerate(chain_units):
                if index and element.nets[0] != chain_units[index - 1].nets[1]:
                    raise LayoutError(f"{element.name} does not follow {chain_units[index - 1].name} in series")
                other = "top" if side == "bottom" else "bottom"
                self.ends[element.name] = {side: element.nets[0], other: element.nets[1]}
                side = other

        self.head_nets = []
        for element in self.segments:
            ends = self.ends[element.name] if element else {"bottom": "VSS", "top": "VSS"}
            self.head_nets.append(ends)
        self.plan_lanes()
        body = max((cell.bbox() for cell in self.cells), key=lambda box: box.height())
        self.bottom_room = RISER_MARGIN + PITCH * len(self.lanes["bottom"]) + LANE_CLEARANCE - body.bottom
        self.width = self.riser_room + UNIT_PITCH * len(self.segments)
        self.height = self.bottom_room + body.height() + LANE_CLEARANCE + PITCH * len(self.lanes["top"]) + RISER_MARGIN

    @staticmethod
    def heads_of(layout, cell):
        heads = shapes_of(layout, cell, "metal1")
        if len(heads) != 2:
            raise LayoutError(f"the rppd PCell drew {len(heads)} heads")
        return sorted(heads, key=lambda box: box.bottom)

    def plan_lanes(self):
        """Nets that join heads further apart than neighbours, and external nets below the row, get a
        Metal2 lane; external nets below rise at the left of the row."""
        self.straps, self.lanes, self.risers = [], {"top": [], "bottom": []}, []
        for side in ("top", "bottom"):
            places = {}
            for index, ends in enumerate(self.head_nets):
                places.setdefault(ends[side], []).append(index)
            spans = []
            for net, indices in places.items():
                if net in PORTS:
                    if side == "bottom":
                        if net not in self.risers:
                            self.risers.append(net)
                        riser = -1 - self.risers.index(net)
                        spans.append((riser, max(indices), net, riser, indices))
                elif len(indices) == 2 and indices[1] - indices[0] == 1 and self.head(indices[0], side) == self.head(indices[1], side):
                    self.straps.append((side, indices))
                else:
                    spans.append((min(indices), max(indices), net, None, indices))

            # greedy lanes: each span takes the first lane whose last span ends before it starts
            lanes = self.lanes[side]
            for low, high, net, riser, indices in sorted(spans, key=lambda span: span[:2]):
                for lane in lanes:
                    if lane[-1][0] < low:
                        lane.append((high, net, riser, indices))
                        break
                else:
                    lanes.append([(high, net, riser, indices)])
        self.riser_room = PITCH * (len(self.risers) + 1)

    def head(self, index, side):
        return self.heads[self.cells[index].cell_index()][0 if side == "bottom" else 1]

    def head_x(self, x0, index):
        return x0 + self.riser_room + UNIT_PITCH * index + snap(self.head(index, "bottom").center().x)

    def riser_x(self, x0, riser):
        return x0 + self.riser_room + riser * PITCH

    def draw(self, canvas, x0, y0):
        base = y0 + self.bottom_room
        for index, cell in enumerate(self.cells):
            canvas.place(cell, x0 + self.riser_room + UNIT_PITCH * index, base)
        def level(index, side):
            return base + snap(self.head(index, side).center().y)

        # neighbours joined on Metal1 at their heads
        for side, (left, right) in self.straps:
            head = self.head(left, side)
            canvas.rect("metal1", x0 + self.riser_room + UNIT_PITCH * left + head.left, base + head.bottom,
                        x0 + self.riser_room + UNIT_PITCH * right + head.right, base + head.top)

        drops = []
        for index, ends in enumerate(self.head_nets):
            net = ends["top"]
            if net in PORTS:
                x, y = self.head_x(x0, index), level(index, "top")
                canvas.stack(x, y, "metal1", "metal3")
                drops.append(Drop(net, x, y))

        # lanes: a Metal3 leg from each head, a Metal2 run along the lane
        for side, sign, edge in (("bottom", -1, min), ("top", 1, max)):
            start = edge(level(index, side) for index in range(len(self.cells)))
            for number, lane in enumerate(self.lanes[side]):
                y = start + sign * (LANE_CLEARANCE + PITCH * number + PITCH // 2)
                for _, net, riser, indices in lane:
                    points = [self.head_x(x0, index) for index in indices]
                    for index, x in zip(indices, points):
                        head = level(index, side)
                        canvas.stack(x, head, "metal1", "metal3")
                        canvas.rect("metal3", x - WIRE // 2, min(y, head) - PAD // 2, x + WIRE // 2, max(y, head) + PAD // 2)
                        canvas.stack(x, y, "metal2", "metal3")
                    if riser is not None:
                        x = self.riser_x(x0, riser)
                        canvas.stack(x, y, "metal2", "metal3")
                        drops.append(Drop(net, x, y))
                        points.append(x)
                    canvas.rect("metal2", min(points) - PAD // 2, y - WIRE // 2, max(points) + PAD // 2, y + WIRE // 2)
        return drops


def capacitor_array(plan, first, second):
    """Cf of both sides as a common-centroid block of units, first A B B A over B A A B, in a ring of
    dummy units whose plates are both on VSS."""
    units = first + second
    sizes = {(element.size("w"), element.size("l")) for element in units}
    if len(sizes) != 1 or any(element.model != "cap_cmim" for element in units):
        raise LayoutError("Cf of both sides must be built from one cap_cmim unit")
    if len(first) != len(second) or len(first) % 2:
        raise LayoutError("each side needs the same even number of Cf units")
    width, length = sizes.pop()

    def slot(element):
        return CapacitorSlot(plan.layout, element.name, element.nets, width, length)

    def dummy():
        return CapacitorSlot(plan.layout, "dummy", ["VSS", "VSS"], width, length)

    half = len(first) // 2
    columns = 2 * half + 2
    units = {"A": iter(first), "B": iter(second)}
    rows = [[dummy() for _ in range(columns)]]
    for start, other in (("A", "B"), ("B", "A")):
        left = [start if index % 2 == 0 else other for index in range(half)]
        rows.append([dummy()] + [slot(next(units[which])) for which in left + left[::-1]] + [dummy()])
    rows.append([dummy() for _ in range(columns)])
    return [Row([Group(row, None)]) for row in rows]


def floorplan(plan):
    rows = []

    # R1 and R2 of each side, the two sides side by side over one substrate tie
    arrays = [ResistorArray(plan.layout, numbered(plan, f"XR1{side}"), numbered(plan, f"XR2{side}")) for side in "PN"]
    rows.append(Row([Group(arrays, "ptap")]))

    # Cf of both sides
    rows += capacitor_array(plan, numbered(plan, "XCFP"), numbered(plan, "XCFN"))
    return rows


run("layout/rc_network.py", ROOT / "cells" / "rc_network.spice", "rc_network", floorplan, SIDES)
