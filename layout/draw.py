# Drawing helpers shared by the leaf scripts: the kit's PCells placed one at a time in rows,
# wired on fixed Metal3 and Metal4 tracks to one Metal3 spine a net at the right.

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "SG13_dev"

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "contact": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PORT_TEXT = (30, 25)
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# all dimensions in nm
VIA = 190
CONTACT = 160
CONTACT_PITCH = 360
M1_PAD = 320
PAD = 400
WIRE = 300
PITCH = 800
SLOT_GAP = 800
TIE_GAP = 800
TIE_COLUMN = 900
WELL_MARGIN = 600
# Wells of different nets stand 4 um apart, because the ntap PCell draws nBuLay (NBL.c, NBL.d).
WELL_GAP = 4000
ROW_GAP = 4400
CHANNEL_MARGIN = 600
SPINE_GAP = 2000
MAX_PART_WIDTH = 45000
ARRAY_WIDTH = 160000
TWO_TIES_ABOVE = 15000

# finger wiring, measured from the active area's bottom edge
GATE_BAR = (-780, -180)
GATE_M1 = (-660, -300)
SOURCE_REACH = 500
SOURCE_BAR = 360


class LayoutError(Exception):
    pass


def snap(value, grid=10):
    return int(round(value / grid)) * grid


def micro(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the number {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def nanometres(text):
    nm = spice_number(text) * 1e9
    if abs(nm - round(nm)) > 1e-3:
        raise LayoutError(f"{text} is not a whole number of nanometres")
    return int(round(nm))


class Element:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    def size(self, key):
        if key not in self.params:
            raise LayoutError(f"{self.name} has no {key}")
        return nanometres(self.params[key])


def read_subcircuit(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    elements, ports, inside = {}, None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, elements
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            elements[words[0].upper()] = Element(words[0].upper(), plain[:-1], plain[-1].lower(), params)
    raise LayoutError(f"{path} holds no complete .subckt {name}")


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def place(self, child, x, y, rotation=0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, x, y)))

    def stack(self, x, y, bottom, top):
        """Vias from one metal up to another at one point, with landing pads between."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.square(VIAS[level], x, y, VIA)
            for metal in (METALS[level], METALS[level + 1]):
                self.square(metal, x, y, M1_PAD if metal == "metal1" else PAD)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(string, db.Trans(x, y)))


def pcell(layout, name, params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise LayoutError(f"the kit's library {LIBRARY} has no PCell {name}")
    return cell


def shapes_of(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


class Drop:
    """A vertical Metal3 wire from a terminal up to its net's track in the channel above the row."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class MosPart:
    def __init__(self, layout, kind, finger_width, length, fingers):
        self.cell = pcell(layout, kind, {"w": micro(finger_width * fingers), "l": micro(length), "ng": fingers})
        actives = shapes_of(layout, self.cell, "active")
        self.active = max(actives, key=lambda box: box.area())
        self.polys = shapes_of(layout, self.cell, "poly")
        self.strips = shapes_of(layout, self.cell, "metal1")
        if self.active.left != 0 or self.active.bottom != 0:
            raise LayoutError(f"the {kind} PCell moved its active area to {self.active}")
        if len(self.polys) != fingers or len(self.strips) != fingers + 1:
            raise LayoutError(f"the {kind} PCell drew {len(self.polys)} gates and {len(self.strips)} contact rows "
                              f"for {fingers} fingers of {micro(finger_width)} by {micro(length)}")
        self.finger_width = finger_width
        self.height = -GATE_BAR[0] + finger_width + SOURCE_REACH + SOURCE_BAR


class MosSlot:
    """One transistor, its fingers split into parts that are stacked and wired in parallel."""

    def __init__(self, layout, name, kind, nets, finger_width, length, fingers, parts=None):
        check_finger(name, finger_width)
        self.name, self.kind = name, kind
        self.nets = dict(zip(("drain", "gate", "source"), nets))
        if parts is None:
            pitch = length + 380
            parts = max(1, math.ceil((fingers * pitch + 300) / MAX_PART_WIDTH))
            parts = min(parts, fingers)
        counts = [fingers // parts + (index < fingers % parts) for index in range(parts)]
        self.parts = [MosPart(layout, kind, finger_width, length, count) for count in counts]
        self.width = snap(max(max(part.active.right for part in self.parts), 300 + PITCH * 3) + 5)
        self.height = sum(part.height for part in self.parts) + 400 * (len(self.parts) - 1)
        # sources leave at the left, gates in the middle, drains at the right
        self.drop_x = {"source": 450, "gate": snap(self.width / 2), "drain": self.width - 450}

    def reach(self, terminal, low, high):
        x = self.drop_x[terminal]
        return min(low, x - PAD // 2), max(high, x + PAD // 2)

    def draw(self, canvas, x0, y0):
        drops = {}
        y = y0
        for part in self.parts:
            base = y - GATE_BAR[0]
            canvas.place(part.cell, x0, base)
            width = part.finger_width

            # gate bar
            left, right = x0 + part.polys[0].left, x0 + part.polys[-1].right
            if right - left < CONTACT + 140:
                centre = (left + right) // 2
                left, right = centre - CONTACT // 2 - 70, centre + CONTACT // 2 + 70
            canvas.rect("poly", left, base + GATE_BAR[0], right, base + GATE_BAR[1])
            middle = base + (GATE_BAR[0] + GATE_BAR[1]) // 2
            count = max(1, (right - left - 200 + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
            start = snap((left + right) / 2 - ((count - 1) * CONTACT_PITCH) / 2)
            for index in range(count):
                canvas.square("contact", start + index * CONTACT_PITCH, middle, CONTACT)
            low, high = self.reach("gate", left - x0, right - x0)
            canvas.rect("metal1", x0 + low, base + GATE_M1[0], x0 + high, base + GATE_M1[1])

            # sources on Metal1 above
            top = base + width + SOURCE_REACH
            sources = part.strips[0::2]
            for strip in sources:
                canvas.rect("metal1", x0 + strip.left, base + strip.top - 10, x0 + strip.right, top + 10)
            low, high = self.reach("source", sources[0].left, sources[-1].right)
            canvas.rect("metal1", x0 + low, top, x0 + high, top + SOURCE_BAR)

            # drains on Metal2 across the middle
            level = snap(base + width / 2)
            for strip in part.strips[1::2]:
                centre = x0 + snap((strip.left + strip.right) / 2)
                canvas.rect("metal1", centre - 145, level - 145, centre + 145, level + 145)
                canvas.square("via1", centre, level, VIA)
            drains = [snap((strip.left + strip.right) / 2) for strip in part.strips[1::2]]
            low, high = self.reach("drain", drains[0] - 145, drains[-1] + 145)
            canvas.rect("metal2", x0 + low, level - 200, x0 + high, level + 200)

            for terminal, level_of in (("gate", middle), ("source", top + SOURCE_BAR // 2), ("drain", level)):
                x = self.drop_x[terminal]
                canvas.stack(x0 + x, level_of, "metal2" if terminal == "drain" else "metal1", "metal3")
                drops.setdefault(terminal, Drop(self.nets[terminal], x0 + x, level_of))
            y += part.height + 400
        return list(drops.values())


def check_finger(name, width):
    # The kit's PCells leave out the contacts of a finger under 0.3 um that is no multiple of 10 nm.
    if width % 5 or (width < 300 and width % 10):
        raise LayoutError(f"{name}: a finger of {micro(width)} is off the PCells' grid")


class ResistorSlot:
    def __init__(self, layout, name, nets, width, length, bends, rotation):
        self.name, self.nets, self.rotation = name, nets[:2], rotation
        self.cell = pcell(layout, "rppd", {"w": micro(width), "l": micro(length), "b": bends})
        trans = db.Trans(rotation, False, 0, 0)
        body = trans * self.cell.bbox()
        self.shift = db.Vector(-body.left + 1500, -body.bottom)
        self.terminals = [trans * box for box in shapes_of(layout, self.cell, "metal1")]
        if len(self.terminals) != 2:
            raise LayoutError(f"{name}: the rppd PCell drew {len(self.terminals)} terminals")
        self.width, self.height = body.width() + 1500, body.height()

    def draw(self, canvas, x0, y0):
        canvas.place(self.cell, x0 + self.shift.x, y0 + self.shift.y, self.rotation)
        drops = []
        # The upper terminal drops where it is. The lower one is led out to the left when it lies below the upper.
        order = sorted(range(2), key=lambda index: -self.terminals[index].center().y)
        upper, lower = (self.terminals[index].moved(self.shift + db.Vector(x0, y0)) for index in order)
        x, y = snap(upper.center().x), snap(upper.center().y)
        canvas.stack(x, y, "metal1", "metal3")
        drops.append(Drop(self.nets[order[0]], x, y))
        x, y = snap(lower.center().x), snap(lower.center().y)
        if abs(x - upper.center().x) < 2 * PITCH:
            x = x0 + 450
            canvas.rect("metal1", x - M1_PAD // 2, y - 150, lower.right, y + 150)
        canvas.stack(x, y, "metal1", "metal3")
        drops.append(Drop(self.nets[order[1]], x, y))
        return drops


class CapacitorSlot:
    """A MIM capacitor: the top plate leaves to the left on TopMetal1, the bottom plate to the right on Metal5."""

    def __init__(self, layout, name, nets, width, length):
        self.name, self.nets = name, nets
        self.cell = pcell(layout, "cmim", {"w": micro(width), "l": micro(length)})
        self.plate = (width, length)
        self.width, self.height = width + 5400, length + 1200

    def draw(self, canvas, x0, y0):
        width, length = self.plate
        left, bottom = x0 + 3600, y0 + 600
        canvas.place(self.cell, left, bottom)
        middle = snap(bottom + length / 2)

        # top plate
        canvas.rect("topmetal1", left - 3600, middle - 1000, left + 1000, middle + 1000)
        canvas.square("topvia1", left - 2900, middle, 420)
        canvas.rect("metal5", left - 3400, middle - 400, left - 1300, middle + 400)
        canvas.stack(left - 1700, middle, "metal3", "metal5")

        # bottom plate
        canvas.rect("metal5", left + width, middle - 400, left + width + 1800, middle + 400)
        canvas.stack(left + width + 1400, middle, "metal3", "metal5")
        return [Drop(self.nets[0], left - 1700, middle), Drop(self.nets[1], left + width + 1400, middle)]


class Group:
    """Slots side by side over a common tie: a ptap row for NMOS, an n-well with its ntap for PMOS."""

    def __init__(self, slots, tie, well=None):
        self.slots, self.tie, self.well = slots, tie, well
        self.slot_height = max(slot.height for slot in slots)
        self.width = sum(slot.width for slot in slots) + SLOT_GAP * (len(slots) - 1)
        if tie:
            self.width += SLOT_GAP // 2 + TIE_COLUMN
        self.tie_height = {"ptap": 780, "ntap": 1000, None: 0}[tie]
        self.two_ties = bool(tie) and self.slot_height > TWO_TIES_ABOVE
        ties = (2 if self.two_ties else 1) if tie else 0
        self.height = self.slot_height + ties * (self.tie_height + TIE_GAP)
        self.margin = WELL_MARGIN if well else 0

    def draw(self, canvas, layout, x0, y0):
        drops = []
        slot_y = y0 + (self.tie_height + TIE_GAP if self.tie else 0)
        x = x0
        for slot in self.slots:
            drops += slot.draw(canvas, x, slot_y)
            x += slot.width + SLOT_GAP
        if self.tie:
            net = self.well or "VSS"
            column = x0 + self.width - TIE_COLUMN // 2
            levels = [y0]
            if self.two_ties:
                levels.append(slot_y + self.slot_height + TIE_GAP)
            for level in levels:
                if self.tie == "ptap":
                    cell = pcell(layout, "ptap1", {"w": micro(self.width), "l": micro(780)})
                else:
                    cell = pcell(layout, "ntap1", {"w": micro(self.width), "l": micro(1000)})
                canvas.place(cell, x0, level)
                canvas.stack(column, level + self.tie_height // 2, "metal1", "metal3")
            drops.append(Drop(net, column, y0 + self.tie_height // 2))
        if self.well:
            canvas.rect("nwell", x0 - self.margin, y0 - self.margin, x0 + self.width + self.margin, y0 + self.height + self.margin)
        return drops

    @property
    def well_size(self):
        return (self.width + 2 * self.margin) / 1000, (self.height + 2 * self.margin) / 1000


class Row:
    def __init__(self, groups):
        self.groups = groups
        self.margin = max(group.margin for group in groups)
        self.height = max(group.height for group in groups) + 2 * self.margin
        widths = [group.width + 2 * group.margin for group in groups]
        self.width = sum(widths) + WELL_GAP * (len(groups) - 1)

    def draw(self, canvas, layout, y0):
        drops, x = [], 0
        for group in self.groups:
            drops += group.draw(canvas, layout, x + group.margin, y0 + self.margin)
            x += group.width + 2 * group.margin + WELL_GAP
        return drops


class Floorplan:
    slot = MosSlot

    def __init__(self, layout, elements, netlist):
        self.layout, self.elements, self.netlist, self.placed = layout, elements, netlist, set()

    def take(self, name):
        if name not in self.elements:
            raise LayoutError(f"the floorplan places {name}, which {self.netlist.name} does not hold")
        if name in self.placed:
            raise LayoutError(f"the floorplan places {name} twice")
        self.placed.add(name)
        return self.elements[name]

    def mos(self, name):
        element = self.take(name)
        kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
        if element.model not in kinds:
            raise LayoutError(f"{name} is a {element.model}, not a low-voltage MOS")
        width, length, fingers = element.size("w"), element.size("l"), int(element.params.get("ng", "1"))
        if width % fingers:
            raise LayoutError(f"{name}: w={micro(width)} does not split into {fingers} equal fingers")
        return self.slot(self.layout, name, kinds[element.model], element.nets[:3], width // fingers, length, fingers)

    def unit(self, name, nets):
        """One finger of name, as a device of its own, for interdigitation."""
        element = self.elements[name]
        width, length, fingers = element.size("w"), element.size("l"), int(element.params.get("ng", "1"))
        return MosSlot(self.layout, name, "nmos", nets, width // fingers, length, 1, 1)

    def interdigitated(self, first, second):
        """Both devices finger by finger, alternating, in rows with a shorted dummy at each end."""
        devices = [self.take(first), self.take(second)]
        fingers = [int(device.params.get("ng", "1")) for device in devices]
        for device, count in zip(devices, fingers):
            if device.model != "sg13_lv_nmos" or device.size("w") % count:
                raise LayoutError(f"{device.name} cannot be split into equal NMOS fingers")
        shapes = {(device.size("w") // count, device.size("l")) for device, count in zip(devices, fingers)}
        if len(shapes) > 1:
            raise LayoutError(f"{first} and {second} need the same finger to be interdigitated")

        # each next finger goes to the device that is furthest behind its share
        sequence, placed = [], [0, 0]
        for _ in range(sum(fingers)):
            which = min((0, 1), key=lambda index: (placed[index] + 0.5) / fingers[index])
            sequence.append(which)
            placed[which] += 1

        sample = self.unit(first, devices[0].nets[:3])
        per_row = max(2, (ARRAY_WIDTH + SLOT_GAP) // (sample.width + SLOT_GAP) - 2)
        count = math.ceil(len(sequence) / per_row)
        per_row = math.ceil(len(sequence) / count)
        rows = []
        for index in range(count):
            chunk = sequence[index * per_row:(index + 1) * per_row]
            if index % 2:
                chunk.reverse()
            slots = [self.unit(first, ["VSS"] * 3)]
            slots += [self.unit(devices[which].name, devices[which].nets[:3]) for which in chunk]
            slots += [self.unit(first, ["VSS"] * 3)]
            rows.append(Row([Group(slots, "ptap")]))
        return rows

    def resistor(self, name, rotation=0):
        element = self.take(name)
        if element.model != "rppd" or element.nets[2] != "VSS":
            raise LayoutError(f"{name} must be an rppd over the VSS substrate")
        return ResistorSlot(self.layout, name, element.nets, element.size("w"), element.size("l"),
                            int(element.params.get("b", "0")), rotation)

    def capacitor(self, name):
        element = self.take(name)
        if element.model != "cap_cmim":
            raise LayoutError(f"{name} is a {element.model}, not a cap_cmim")
        return CapacitorSlot(self.layout, name, element.nets, element.size("w"), element.size("l"))

    def well(self, name):
        """A bulk-driven PMOS in an n-well of its own, whose tap is its bulk terminal."""
        slot = self.mos(name)
        if slot.kind != "pmos":
            raise LayoutError(f"{name} must be a PMOS to sit in a well of its own")
        return Group([slot], "ntap", self.elements[name].nets[3])

    def check_bulks(self):
        for name in self.placed:
            element = self.elements[name]
            if element.model == "sg13_lv_nmos" and element.nets[3] != "VSS":
                raise LayoutError(f"{name} has its bulk on {element.nets[3]}, but every NMOS sits on the VSS substrate")

    def check_complete(self):
        missing = sorted(set(self.elements) - self.placed)
        if missing:
            raise LayoutError(f"{self.netlist.name} holds elements that the floorplan does not place: {', '.join(missing)}")


def mirrored(nets, sides):
    """Each side's nets as far from the other side's as the channel allows, in mirror order."""
    first = [net for net in sides[0] if net in nets]
    second = [net for net in sides[1] if net in nets]
    middle = sorted(net for net in nets if net not in sides[0] + sides[1])
    return first + middle + second[::-1]


def route(canvas, rows, sides=((), ())):
    """Rows from the bottom up, each with the channel of tracks above it, and one spine for each net at
    the right; returns each net's spine as (x, bottom, top)."""
    y, tracks = 0, {}
    right = max(row.width for row in rows)
    for row in rows:
        drops = row.draw(canvas, canvas.layout, y)
        top = y + row.height
        nets = mirrored({drop.net for drop in drops}, sides)
        levels = {net: top + CHANNEL_MARGIN + WIRE // 2 + PITCH * index for index, net in enumerate(nets)}
        for drop in drops:
            level = levels[drop.net]
            canvas.rect("metal3", drop.x - WIRE // 2, drop.y - PAD // 2, drop.x + WIRE // 2, level + WIRE // 2)
            canvas.square("via3", drop.x, level, VIA)
        for net in nets:
            start = min(drop.x for drop in drops if drop.net == net)
            tracks.setdefault(net, []).append((start, levels[net]))
        channel = 2 * CHANNEL_MARGIN + PITCH * len(nets)
        y = top + max(channel, ROW_GAP)

    spines = {}
    for index, net in enumerate(mirrored(set(tracks), sides)):
        x = right + SPINE_GAP + PITCH * index
        levels = [level for _, level in tracks[net]]
        for start, level in tracks[net]:
            canvas.rect("metal4", start - WIRE // 2, level - WIRE // 2, x + WIRE // 2, level + WIRE // 2)
            canvas.square("via3", x, level, VIA)
        canvas.rect("metal3", x - WIRE // 2, min(levels) - PAD, x + WIRE // 2, max(levels) + PAD)
        spines[net] = (x, min(levels) - PAD, max(levels) + PAD)
    return spines


def wire(canvas, rows, ports, sides=((), ())):
    """route, with each port's label at the middle of its spine."""
    spines = route(canvas, rows, sides)
    for port in ports:
        if port not in spines:
            raise LayoutError(f"the port {port} reaches no device")
        x, bottom, top = spines[port]
        canvas.text(PORT_TEXT, port, x, (bottom + top) // 2)


def dummy(plan, like, net):
    """A shorted copy of one finger of like, every terminal on net, in the plan's kind of slot."""
    element = plan.elements[like]
    fingers = int(element.params.get("ng", "1"))
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[element.model]
    return plan.slot(plan.layout, like, kind, [net] * 3, element.size("w") // fingers, element.size("l"), 1, 1)


def ended(plan, names, net):
    """The named devices in a row with a shorted dummy at each end."""
    return [dummy(plan, names[0], net)] + [plan.mos(name) for name in names] + [dummy(plan, names[-1], net)]


def begin(netlist, top):
    """Removes build/gds/TOP.gds, so that a failed run leaves no older drawing for the checks to
    find, and reads top from netlist: the output's path, the ports, the elements, and an empty
    layout with its top cell."""
    output = ROOT / "build" / "gds" / f"{top}.gds"
    output.unlink(missing_ok=True)
    ports, elements = read_subcircuit(netlist, top)
    layout = db.Layout()
    layout.dbu = 0.001
    return output, ports, elements, layout, layout.create_cell(top)


def finish(output, layout, cell, plan):
    """Writes the drawing and says its size and how many devices it holds."""
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = cell.dbbox()
    print(f"wrote {output.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, "
          f"{box.width() * box.height():.0f} um2, {len(plan.placed)} devices")


def run(script, netlist, top, floorplan, sides=((), ()), report=None):
    """Reads top from netlist, draws floorplan's rows and writes build/gds/TOP.gds; exits 1 on a LayoutError."""
    try:
        output, ports, elements, layout, cell = begin(netlist, top)
        canvas = Canvas(layout, cell)

        plan = Floorplan(layout, elements, netlist)
        rows = floorplan(plan)
        plan.check_complete()
        plan.check_bulks()
        wire(canvas, rows, ports, sides)

        finish(output, layout, cell, plan)
        if report:
            report(rows)
    except LayoutError as problem:
        print(f"{script}: {problem}", file=sys.stderr)
        sys.exit(1)


class GridSlot(MosSlot):
    """A MosSlot whose narrow gate bars grow by the 5 nm that the contact's snap can take from them.
    A single finger whose poly is centred on an odd 5 nm kept only 65 nm of poly beside its gate
    contact (Cnt.d asks 70 nm)."""

    def draw(self, canvas, x0, y0):
        drops = super().draw(canvas, x0, y0)
        y = y0
        for part in self.parts:
            base = y - GATE_BAR[0]
            left, right = x0 + part.polys[0].left, x0 + part.polys[-1].right
            if right - left < CONTACT + 140:
                contact = snap((left + right) // 2)
                half = CONTACT // 2 + 70
                canvas.rect("poly", contact - half, base + GATE_BAR[0], contact + half, base + GATE_BAR[1])
                canvas.rect("metal1", contact - half, base + GATE_M1[0], contact + half, base + GATE_M1[1])
            y += part.height + 400
        return drops


class MirrorPlan(Floorplan):
    """A floorplan of one half whose mirror image holds each device's twin, the same device with
    every net of one side swapped for its partner on the other."""

    slot = GridSlot

    def __init__(self, layout, elements, netlist, sides):
        super().__init__(layout, elements, netlist)
        self.partner = dict(zip(sides[0], sides[1]))
        self.partner.update(zip(sides[1], sides[0]))
        self.units = {}

    def swapped(self, nets):
        return [self.partner.get(net, net) for net in nets]

    def twin(self, name):
        element = self.elements[name]
        matches = [other for other in self.elements.values()
                   if other.nets == self.swapped(element.nets) and other.model == element.model
                   and other.params == element.params]
        if len(matches) != 1:
            raise LayoutError(f"{name} has {len(matches)} mirror twins in {self.netlist.name}, not one")
        return matches[0].name

    def pair(self, name):
        """name in this half, and its twin, placed by the mirror image."""
        slot = self.mos(name)
        twin = self.twin(name)
        if twin != name:
            self.take(twin)
        return slot

    def finger(self, name, count=1):
        """One finger of name as a device of its own; its twin's finger lands in the mirror image."""
        element = self.elements[name]
        if element.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise LayoutError(f"{name} is a {element.model}, not a low-voltage MOS")
        width, length, fingers = element.size("w"), element.size("l"), int(element.params.get("ng", "1"))
        if width % fingers:
            raise LayoutError(f"{name}: w={micro(width)} does not split into {fingers} equal fingers")
        for each in (name, self.twin(name)):
            self.units[each] = self.units.get(each, 0) + count
            self.placed.add(each)
        kind = "nmos" if element.model == "sg13_lv_nmos" else "pmos"
        return GridSlot(self.layout, name, kind, element.nets[:3], width // fingers, length, 1, 1)

    def check_fingers(self):
        for name, count in self.units.items():
            fingers = int(self.elements[name].params.get("ng", "1"))
            if count != fingers:
                raise LayoutError(f"{name} has {count} fingers drawn, but ng={fingers}")


def run_mirrored(script, netlist, top, half, centre, sides, straps):
    """Draws half's rows on the left, their mirror image on the right with each side's nets swapped,
    the spines of both between them, and centre's groups (left, right) in a row below, joined to the
    spines by Metal4 straps in a channel of their own, in the order straps gives from the bottom up. Writes build/gds/TOP.gds; exits 1 on a LayoutError."""
    try:
        output, ports, elements, layout, cell = begin(netlist, top)
        canvas = Canvas(layout, cell)
        plan = MirrorPlan(layout, elements, netlist, sides)

        # half and its image
        half_cell = layout.create_cell(f"{top}_half")
        rows = half(plan)
        left_groups, right_groups = centre(plan)
        plan.check_complete()
        plan.check_bulks()
        plan.check_fingers()
        spines = route(Canvas(layout, half_cell), rows, sides)
        axis = max(x for x, _, _ in spines.values()) + PITCH // 2

        # centre row
        groups = left_groups + right_groups
        row_height = max(group.height + 2 * group.margin for group in groups)
        drops, x = [], 0
        for group in left_groups:
            drops += group.draw(canvas, layout, x + group.margin, group.margin)
            x += group.width + 2 * group.margin + WELL_GAP
        x = 2 * axis
        for group in reversed(right_groups):
            x -= group.width + 2 * group.margin
            drops += group.draw(canvas, layout, x + group.margin, group.margin)
            x -= WELL_GAP

        # straps: every net's points on the spines of both halves and the centre row's drops
        points = {}
        for net, (x, low, high) in spines.items():
            points.setdefault(net, []).append((x, low))
            points.setdefault(plan.partner.get(net, net), []).append((2 * axis - x, low))
        for drop in drops:
            points.setdefault(drop.net, []).append((drop.x, None))
        needed = {net for net, marks in points.items() if len(marks) > 1 or net in ports}
        if needed != set(straps):
            raise LayoutError(f"the straps are {', '.join(sorted(needed))}, but the order given lists {', '.join(sorted(straps))}")
        strapped = list(straps)
        base = row_height + CHANNEL_MARGIN + WIRE // 2
        levels = {net: base + PITCH * index for index, net in enumerate(strapped)}
        shift = base + PITCH * max(len(strapped) - 1, 0) + WIRE // 2 + CHANNEL_MARGIN
        shift = max(shift, row_height + ROW_GAP)

        cell.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(0, False, 0, shift)))
        cell.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(2, True, 2 * axis, shift)))
        for drop in drops:
            if drop.net in levels:
                level = levels[drop.net]
                canvas.rect("metal3", drop.x - WIRE // 2, drop.y - PAD // 2, drop.x + WIRE // 2, level + WIRE // 2)
                canvas.square("via3", drop.x, level, VIA)
        # Each strap reaches as far as its partner's mirror image, and each spine down to the lower
        # strap of the pair, so that both of a pair carry the same metal.
        spans = {net: (min(x for x, _ in points[net]), max(x for x, _ in points[net])) for net in strapped}
        for net in strapped:
            level = levels[net]
            bottom = min(level, levels.get(plan.partner.get(net, net), level))
            for x, low in points[net]:
                if low is not None:
                    canvas.rect("metal3", x - WIRE // 2, bottom - PAD // 2, x + WIRE // 2, shift + low + PAD)
                    canvas.square("via3", x, level, VIA)
            low, high = spans[net]
            partner_low, partner_high = spans.get(plan.partner.get(net, net), spans[net])
            low, high = min(low, 2 * axis - partner_high), max(high, 2 * axis - partner_low)
            reach = WIRE // 2 if high > low else PAD
            canvas.rect("metal4", low - reach, level - WIRE // 2, high + reach, level + WIRE // 2)

        # port labels on a spine of the left half, or on a centre drop
        for port in ports:
            if port in spines:
                x, low, high = spines[port]
                canvas.text(PORT_TEXT, port, x, shift + (low + high) // 2)
            elif port in levels:
                drop = next(drop for drop in drops if drop.net == port)
                canvas.text(PORT_TEXT, port, drop.x, levels[port])
            elif plan.partner.get(port) in spines:
                x, low, high = spines[plan.partner[port]]
                canvas.text(PORT_TEXT, port, 2 * axis - x, shift + (low + high) // 2)
            else:
                raise LayoutError(f"the port {port} reaches no device")

        finish(output, layout, cell, plan)
    except LayoutError as problem:
        print(f"{script}: {problem}", file=sys.stderr)
        sys.exit(1)
