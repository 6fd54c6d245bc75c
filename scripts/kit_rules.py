# SG13G2 layout rules LU.b (7.2), M1.e and M1.f (5.16), M2.e to M5.e and M2.f to M5.f (5.17), TM2.bR (5.25) on a flattened top cell
import math
import os
import sys

import klayout.db as db

# layer, datatype from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# rule, layer, min space, line wider than, parallel run longer than (um)
WIDE_METAL_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_METAL_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                         (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_METAL_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

MEASURED = ["Activ"] + sorted({layer for _, layer, *_ in WIDE_METAL_RULES})


class CannotRun(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no file {path}")
    with open(path, "rb") as handle:
        head = handle.read(4)
    # A GDS stream opens with its HEADER record (length 6, type 0x0002). KLayout would
    # also take a gzipped one, and would guess at other formats, which we do not want.
    if head != b"\x00\x06\x00\x02" and head[:2] != b"\x1f\x8b":
        raise CannotRun(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path} is not a readable GDS file: {error}") from None
    cell = layout.cell(top_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CannotRun(f"{path} has no cell {top_name} (top cells: {tops})")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return regions


def disk(radius):
    # The vertices lie on the circle, so a tie grown by this polygon never reaches further
    # than the true distance. Their count keeps the polygon within half a grid step of the circle.
    count = max(64, math.ceil(math.pi / math.acos(1 - 0.5 / max(radius, 1))))
    angles = [2 * math.pi * step / count for step in range(count)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles])


def grown(ties, radius):
    """Ties (a list of polygons) grown by radius in database units: a band along each edge and a disk at each vertex."""
    circle = disk(radius)
    parts = db.Region()
    for tie in ties:
        parts.insert(tie)
        for edge in tie.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            shift = db.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
            parts.insert(db.Polygon([edge.p1 + shift, edge.p2 + shift, edge.p2 - shift, edge.p1 - shift]))
            parts.insert(circle.moved(edge.p1.x, edge.p1.y))
    return parts


def beyond(area, ties, radius):
    """The parts of area farther than radius (database units) from every tie."""
    return area - grown(ties, radius) if radius > 0 else area - db.Region(ties)


def point_distance(point, ties):
    best = math.inf
    for tie in ties:
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            best = min(best, db.DEdge(edge.x1, edge.y1, edge.x2, edge.y2).euclidian_distance(db.DPoint(point.x, point.y)))
    return best


def box_distance(first, second):
    return math.hypot(max(0, first.left - second.right, second.left - first.right),
                      max(0, first.bottom - second.top, second.bottom - first.top))


def nearby(piece, ties):
    """The ties that can be nearest to some point of piece, and a distance that no point of piece exceeds."""
    # any point of a tie bounds the distance of the whole piece from above
    box = piece.bbox()
    corners = [db.Point(x, y) for x in (box.left, box.right) for y in (box.bottom, box.top)]
    bound = min(max(corner.distance(next(tie.each_point_hull())) for corner in corners) for tie in ties)
    return [tie for tie in ties if box_distance(box, tie.bbox()) <= bound], bound


def farthest(piece, ties):
    """Distance in database units from the nearest tie to the farthest point of one polygon."""
    near, bound = nearby(piece, ties)
    area = db.Region(piece)

    # The farthest vertex bounds the answer from below and is most often the answer. A
    # grown tie that covers the piece a grid step or two further bounds it from above.
    vertices = list(piece.each_point_hull()) + [point for hole in range(piece.holes()) for point in piece.each_point_hole(hole)]
    at_vertex = max(point_distance(vertex, near) for vertex in vertices)
    low, high = math.ceil(at_vertex) + 1, math.ceil(bound) + 2
    if beyond(area, near, low).is_empty():
        return at_vertex
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, near, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def latchup(regions, dbu):
    """LU.b: (worst distance in um, violation lines)."""
    # derived layers as the rules define them
    activ = regions["Activ"]
    n_plus = (activ - regions["pSD"] - regions["nSD:block"]) + (activ & regions["nSD"])
    p_plus = activ & regions["pSD"]
    not_pwell = regions["NWell"] + regions["PWell:block"]
    n_plus = (n_plus - not_pwell) + (n_plus & regions["PWell"])
    p_plus = (p_plus - not_pwell) + (p_plus & regions["PWell"])
    ties = p_plus.interacting(regions["Cont"] & regions["Metal1"] & p_plus)

    if n_plus.is_empty():
        return 0.0, []
    if ties.is_empty():
        return math.inf, [f"LU.b: N+ Activ with no substrate tie in the cell, {box_text(piece.bbox(), dbu)}"
                          for piece in n_plus.each()]

    ties = list(ties.each())
    limit = round(LU_B_UM / dbu)
    worst, lines = 0.0, []
    for shape in n_plus.each():
        distance = farthest(shape, ties)
        worst = max(worst, distance * dbu)
        if distance <= limit:
            continue
        # every part beyond the limit, however close the rest of its shape
        for piece in beyond(db.Region(shape), nearby(shape, ties)[0], limit).each():
            lines.append(f"LU.b: N+ Activ {farthest(piece, ties) * dbu:.3f} um from the nearest substrate tie "
                         f"(max {LU_B_UM:g}), {box_text(piece.bbox(), dbu)}")
    return worst, lines


def run_length(portion, other):
    """Length of other covered by the projection of portion onto it, in database units."""
    along = db.DVector(other.p2 - other.p1)
    length = along.length()
    if length == 0:
        return 0.0
    ends = [db.DVector(point - other.p1).sprod(along) / length for point in (portion.p1, portion.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_metal(regions, dbu):
    """M1.e, M1.f, Mn.e, Mn.f, TM2.bR: (largest shortfall in um, violation lines)."""
    shortfall, lines = 0.0, []
    for rule, layer, space, width, run in WIDE_METAL_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue
        # TM2.bR is not checked within IND regions.
        lines_from = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = lines_from.sized(-half).sized(half)
        # two grid steps larger, so that the wide lines' own edges fall inside
        near_wide = wide.sized(2)

        # Every gap under the limit first, then those with a wide line on one side over a long
        # enough run. A separation check of the metal against its own wide part, as the kit's
        # deck does it, misses the gap between two wide lines, because each line's edge is in
        # both inputs and shields the other.
        kept = []
        for pair in metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, None, None, True).each():
            for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
                if any(run_length(portion, other) > round(run / dbu) for portion in db.Edges([side]).inside_part(near_wide).each()):
                    kept.append(pair)
                    break
        if not kept:
            continue

        # One gap can come back as more than one pair: count places, not pairs
        places = [[piece, math.inf] for piece in db.EdgePairs(kept).polygons().merged().each()]
        for pair in kept:
            center = pair.bbox().center()
            for place in places:
                if place[0].inside(center):
                    place[1] = min(place[1], pair.distance() * dbu)
                    break
        for piece, found in places:
            shortfall = max(shortfall, space - found)
            lines.append(f"{rule}: {layer} space {found:.3f} um under {space:g} um beside a line wider than {width:g} um "
                         f"over more than {run:g} um, {box_text(piece.bbox(), dbu)}")
    return shortfall, lines


def main(argv):
    if len(argv) != 3:
        print("usage: kit_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2])
        regions = read_layers(layout, cell)
        if all(regions[name].is_empty() for name in MEASURED):
            raise CannotRun(f"{argv[2]} has no shapes on {', '.join(MEASURED)}")
    except CannotRun as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    worst, latchup_lines = latchup(regions, layout.dbu)
    shortfall, metal_lines = wide_metal(regions, layout.dbu)
    print(f"lu_b_violations = {len(latchup_lines)}")
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"wide_metal_violations = {len(metal_lines)}")
    print(f"wide_metal_worst_shortfall_um = {shortfall:.3f}")
    for line in latchup_lines + metal_lines:
        print(line)
    return 0 if not latchup_lines and not metal_lines else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
