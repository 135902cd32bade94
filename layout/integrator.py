from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "integrator.spice"
GDS = ROOT / "build" / "gds" / "integrator.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
MET3_LABEL = (70, 5)

# cross quad corners, top row first, each with the gate that it is wired to
QUAD = [[("xina", "inn"), ("xinb", "vref")],
        [("xinc", "vref"), ("xind", "inn")]]

# cint units by bank, bottom row first
# banks 1 to 3 are centred on the array, and base and bank0 face each other across its centre
CINT = [["bank1", "bank3", "bank2", "bank3"],
        ["bank3", "base", "bank3", "bank2"],
        ["bank2", "bank3", "bank0", "bank3"],
        ["bank3", "bank2", "bank3", "bank1"]]

# devices on n1 and nd, placed together under the quad
TO_N1 = [f"xb{bit}/xset" for bit in range(5)]
FIRST_STAGE = ["xg2", "xlift", "xkdrv", "xlo", "xld"]
TO_ND = [f"xb{bit}/xclr" for bit in range(5)] + ["xhset", "xhdump"]
FIRST = set(TO_N1 + FIRST_STAGE + TO_ND)
NEAR = ("n1", "nd")

SD = 0.29           # source and drain length
TRACK = 0.6         # channel track pitch
TRUNK = 0.8         # trunk pitch
GAP = 0.6           # space between devices in a bank


def snap(value):
    return round(value / 0.005) * 0.005


class Sketch:
    """Boxes and pins of a device, bank or row, in its own coordinates."""

    def __init__(self):
        self.boxes, self.pins, self.texts = [], [], []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, net, x, y, way):
        self.pins.append((net, x, y, way))

    def add(self, other, dx=0.0, dy=0.0):
        for layer, x1, y1, x2, y2 in other.boxes:
            self.box(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        for net, x, y, way in other.pins:
            self.pin(net, x + dx, y + dy, way)
        for text, x, y in other.texts:
            self.texts.append((text, x + dx, y + dy))

    def extent(self, layers=None):
        chosen = [b for b in self.boxes if layers is None or b[0] in layers]
        return (min(b[1] for b in chosen), min(b[2] for b in chosen),
                max(b[3] for b in chosen), max(b[4] for b in chosen))


# schematic

class Device:
    def __init__(self, name, model, nets, values):
        self.name, self.model, self.nets, self.values = name, model, nets, values

    @property
    def short(self):
        return self.model.replace("sky130_fd_pr__", "")


def _evaluate(text, scope):
    return float(eval(text.strip("{}'"), {"__builtins__": {}}, dict(scope)))


def read_schematic(path):
    cards, subcircuits, body = [], {}, None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt":
            body = []
            ports = [w for w in words[2:] if "=" not in w]
            subcircuits[words[1]] = (ports, dict(w.split("=", 1) for w in words[2:] if "=" in w), body)
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return subcircuits


def flatten(subcircuits, name, nets=None, values=None, prefix=""):
    ports, defaults, body = subcircuits[name]
    scope = {key: _evaluate(text, {}) for key, text in defaults.items()} | (values or {})
    table = dict(zip(ports, nets or ports))
    found = []
    for words in body:
        plain = [w for w in words if "=" not in w]
        given = {key: _evaluate(text, scope) for key, text in (w.split("=", 1) for w in words if "=" in w)}
        instance, model = plain[0], plain[-1]
        local = [table.get(net, prefix + net) for net in plain[1:-1]]
        # ideal elements (the wire loads) have no layout
        if model in subcircuits:
            found += flatten(subcircuits, model, local, given, prefix + instance + "/")
        elif instance[0].lower() == "x":
            found.append(Device(prefix + instance, model, local, given))
    return found


# devices

def mos(kind, w, l, drain, gate, source, narrow=False):
    """One finger with a vertical gate, the source on its left and the gate contact above the channel.

    A narrow gate contact head keeps the poly small on a long device whose gate is a sensitive node.
    """
    sketch = Sketch()
    length = SD + l + SD
    sketch.box("diff", 0, 0, length, w)
    cx = snap(SD + l / 2)
    half = 0.165 if narrow else max(l / 2, 0.165)
    sketch.box("poly", SD, -0.13, SD + l, w + 0.22)
    sketch.box("poly", cx - half, w + 0.22, cx + half, w + 0.55)
    sketch.box("licon", cx - 0.085, w + 0.30, cx + 0.085, w + 0.47)
    sketch.box("npc", cx - 0.185, w + 0.20, cx + 0.185, w + 0.57)
    sketch.box("li", cx - 0.085, w + 0.21, cx + 0.085, w + 0.56)
    sketch.box("mcon", cx - 0.085, w + 0.30, cx + 0.085, w + 0.47)
    sketch.box("met1", cx - 0.13, w + 0.24, cx + 0.13, w + 0.53)
    sketch.pin(gate, cx, w + 0.24, "up")

    count = max(1, int((w + 0.05 + 1e-6) / 0.34))
    first = snap((w - (0.34 * count - 0.17)) / 2)
    for net, x in ((source, 0.06), (drain, SD + l + 0.06)):
        top = first + 0.34 * (count - 1) + 0.17
        for k in range(count):
            sketch.box("licon", x, first + 0.34 * k, x + 0.17, first + 0.34 * k + 0.17)
        vias = int((top - first - 0.17) / 0.36 + 1e-6) + 1
        for k in range(vias):
            sketch.box("mcon", x, first + 0.36 * k, x + 0.17, first + 0.36 * k + 0.17)
        sketch.box("li", x, first - 0.09, x + 0.17, top + 0.09)
        sketch.box("met1", x - 0.045, first - 0.06, x + 0.215, first + 0.36 * (vias - 1) + 0.23)
        sketch.pin(net, x + 0.085, first - 0.06, "down")

    sketch.box("nsdm" if kind.startswith("n") else "psdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if kind == "nlvt":
        sketch.box("lvtn", -0.2, -0.31, length + 0.2, w + 0.31)
    return sketch


def res_high_po(l, bottom, top):
    """A 0.69 um high-resistance poly bar, vertical, with the kit's contact heads at both ends.

    Each head mirrors the other, as the kit's generator draws them: the 0.19 x 2.0 um contact abuts the resistor
    body and stops 0.08 um short of the poly's end, and the npc drawn by the caller 0.095 um beyond the poly
    encloses it by 0.175 um.
    """
    sketch = Sketch()
    head, end = 2.08, l + 4.16
    sketch.box("poly", -0.345, 0, 0.345, end)
    sketch.box("polyres", -0.345, head, 0.345, head + l)

    def span(low, high, lower_head):
        """A height in the lower head, measured from the poly's lower end, or its mirror in the upper head."""
        return (low, high) if lower_head else (end - high, end - low)

    for lower_head, net, way in ((True, bottom, "down"), (False, top, "up")):
        low, high = span(0.08, 2.08, lower_head)
        sketch.box("licon", -0.095, low, 0.095, high)
        low, high = span(0.0, 2.16, lower_head)
        sketch.box("li", -0.345, low, 0.345, high)
        for k in range(6):
            low, high = span(0.095 + 0.36 * k, 0.265 + 0.36 * k, lower_head)
            sketch.box("mcon", -0.265, low, -0.095, high)
            sketch.box("mcon", 0.095, low, 0.265, high)
        low, high = span(0.03, 2.13, lower_head)
        sketch.box("met1", -0.295, low, 0.295, high)
        sketch.pin(net, 0.0, low if way == "down" else high, way)
    return sketch


def stack(sketch, x, y, net):
    """Vias from met4 down to a met1 pin."""
    sketch.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sketch.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    sketch.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sketch.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sketch.box("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sketch.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sketch.box("met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sketch.pin(net, x, y - 0.25, "down")


def bottom_contact(sketch, x, y, net):
    """Vias from a met3 plate down to a met1 pin."""
    sketch.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sketch.box("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sketch.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sketch.box("met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sketch.pin(net, x, y - 0.25, "down")


def mim(sketch, x, y, side_x, side_y):
    """capm and its met4 top plate, joined by a sparse via3 array. The caller draws the met3 bottom plate."""
    sketch.box("capm", x, y, x + side_x, y + side_y)
    sketch.box("met4", x + 0.2, y + 0.2, x + side_x - 0.2, y + side_y - 0.2)
    nx, ny = int((side_x - 1.0) / 1.0), int((side_y - 1.0) / 1.0)
    ox, oy = snap((side_x - (nx - 1) * 1.0) / 2), snap((side_y - (ny - 1) * 1.0) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x + ox + i * 1.0, y + oy + j * 1.0
            sketch.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def cint_array(sides, grid, bottom):
    """Units on one shared met3 bottom plate, each top plate with its own met4 line down the gap to its left.

    Each unit is drawn at its own bank's size, centred on a grid of the largest unit's pitch. A unit's line lies
    further from its column the higher the unit sits, so that no strap crosses a line.
    """
    sketch = Sketch()
    gap, rows, columns = 4.4, len(grid), len(grid[0])
    largest = max(sides.values())
    pitch = largest + gap
    base = 6.0
    plate_low = base - 1.5
    for c in range(columns):
        for r in range(rows):
            x, y = gap + c * pitch, base + r * pitch
            side = sides[grid[r][c]]
            inset = snap((largest - side) / 2)
            mim(sketch, x + inset, y + inset, side, side)
            line = x - 0.75 - r * 0.8
            middle = y + largest / 2
            sketch.box("met4", line - 0.15, middle - 1.0, x + inset + 1.0, middle + 1.0)
            sketch.box("met4", line - 0.15, 1.0, line + 0.15, middle + 1.0)
            stack(sketch, line, 1.0, grid[r][c])
        bottom_contact(sketch, gap + c * pitch + largest / 2, plate_low + 0.5, bottom)
    sketch.box("met3", gap - 1.0, plate_low, columns * pitch + 1.0, base + rows * pitch - gap + 1.5)
    return sketch


def mim_single(side, top, bottom):
    sketch = Sketch()
    base, x = 6.0, 1.0
    mim(sketch, x, base, side, side)
    sketch.box("met3", x - 1.0, base - 1.5, x + side + 1.0, base + side + 1.5)
    sketch.box("met4", x + side / 2 - 1.0, 1.0, x + side / 2 + 1.0, base + 1.0)
    stack(sketch, x + side / 2, 1.0, top)
    bottom_contact(sketch, x + 2.0, base - 1.0, bottom)
    return sketch


def side_by_side(items):
    sketch, x = Sketch(), 0.0
    for item, space in items:
        left, _, right, _ = item.extent()
        sketch.add(item, x - left, 0)
        x += right - left + space
    return sketch


def bank(items, kind=None, tap=None):
    """Devices left to right on one base line, with their implant, well and a tap strip below."""
    sketch = side_by_side(items)
    if tap:
        right = sketch.extent()[2]
        sketch.box("tap", -1.2, -1.45, right, -0.85)
        sketch.box("nsdm" if kind == "p" else "psdm", -1.325, -1.575, right + 0.125, -0.725)
        sketch.box("li", -1.1, -1.235, right - 0.1, -1.065)
        for k in range(int((right - 0.365 + 0.9) / 0.6) + 1):
            cx = -0.9 + 0.6 * k
            sketch.box("licon", cx - 0.085, -1.235, cx + 0.085, -1.065)
        sketch.box("mcon", -0.985, -1.235, -0.815, -1.065)
        sketch.box("met1", -1.03, -1.295, -0.77, -1.005)
        sketch.pin(tap, -0.9, -1.295, "down")
    if kind in ("n", "p"):
        left, _, right, top = sketch.extent(["diff"])
        sketch.box("nsdm" if kind == "n" else "psdm", left - 0.125, -0.125, right + 0.125, top + 0.125)
        if kind == "p":
            sketch.box("nwell", -1.5, -1.75, right + 0.35, top + 0.3)
    if kind == "res":
        left, _, right, top = sketch.extent(["poly"])
        sketch.box("psdm", left - 0.11, -0.11, right + 0.11, top + 0.11)
        sketch.box("npc", left - 0.095, -0.095, right + 0.095, top + 0.095)
        sketch.box("rpm", left - 0.29, -0.2, right + 0.29, top + 0.2)
    return sketch


# rows and wiring

class Block:
    """Rows stacked upwards, each between two channels of met2 tracks.

    Every net has one track in each channel that it enters. A net in more than one channel, and every port,
    also has a met3 trunk at the block's left edge, unless it is given a local strap. Pins reach their tracks
    on met1, down from sources, drains and lower ends, and up from gates and upper ends.
    """

    def __init__(self):
        self.sketch = Sketch()
        self.y = 0.0
        self.tracks = {}

    def row(self, items):
        row = side_by_side(items)
        down = list(dict.fromkeys(net for net, *_, way in row.pins if way == "down"))
        up = list(dict.fromkeys(net for net, *_, way in row.pins if way == "up"))

        # n1 and nd take the tracks next to the row, with an empty track between them and the rest,
        # because every femtofarad on n1 slows the comparator decision in calibration
        near = [net for net in NEAR if net in down]
        others = [net for net in down if net not in NEAR]
        down = others + [None] + near if near and others else others + near
        near = [net for net in NEAR if net in up]
        others = [net for net in up if net not in NEAR]
        up = near + [None] + others if near and others else near + others
        _, low, _, high = row.extent()
        shift = self.y + 0.3 + TRACK * len(down) + 0.8 - low
        self.channel(row, down, self.y + 0.3 - shift, "down", shift)
        self.channel(row, up, high + 0.8, "up", shift)
        self.sketch.add(row, 0, shift)
        self.y = shift + high + 0.8 + TRACK * len(up) + 1.0

    def channel(self, row, nets, y0, way, shift):
        for k, net in enumerate(nets):
            if net is None:
                continue
            ty = y0 + TRACK * k
            pins = [(x, y) for n, x, y, w in row.pins if n == net and w == way]
            self.tracks.setdefault(net, []).append((ty + shift, min(pins)[0], max(pins)[0]))
            for x, y in pins:
                row.box("via1", x - 0.075, ty + 0.075, x + 0.075, ty + 0.225)
                if way == "down":
                    row.box("met1", x - 0.13, ty - 0.01, x + 0.13, y + 0.05)
                else:
                    row.box("met1", x - 0.13, y - 0.05, x + 0.13, ty + 0.31)

    def trunks(self, ports, straps=None):
        """Tracks, and trunks for the nets that leave their channel or are ports.

        A net in straps joins its tracks with a met3 strap at the given x instead of a trunk.
        """
        sketch, order = self.sketch, 0
        for net, tracks in self.tracks.items():
            if len(tracks) == 1 and net not in ports:
                y, left, right = tracks[0]
                sketch.box("met2", left - 0.25, y, right + 0.25, y + 0.3)
                continue
            if net in (straps or {}):
                x = straps[net]
                ys = [y for y, _, _ in tracks]
                for y, left, right in tracks:
                    sketch.box("met2", min(left, x) - 0.25, y, max(right, x) + 0.25, y + 0.3)
                    sketch.box("via2", x - 0.1, y + 0.05, x + 0.1, y + 0.25)
                sketch.box("met3", x - 0.2, min(ys) - 0.1, x + 0.2, max(ys) + 0.4)
                continue
            x = -2.2 - TRUNK * order
            order += 1
            ys = [y for y, _, _ in tracks]
            for y, _, right in tracks:
                sketch.box("met2", x - 0.25, y, right + 0.25, y + 0.3)
                sketch.box("via2", x - 0.1, y + 0.05, x + 0.1, y + 0.25)
            sketch.box("met3", x - 0.2, min(ys) - 0.1, x + 0.2, max(ys + [min(ys) + 0.3]) + 0.4)
            if net in ports:
                sketch.texts.append((net, x, snap((min(ys) + max(ys)) / 2 + 0.15)))

    def write(self, path, name="integrator"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in self.sketch.boxes:
            box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
            cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
        for index in layout.layer_indexes():
            region = db.Region(cell.shapes(index))
            cell.shapes(index).clear()
            cell.shapes(index).insert(region.merged())
        for text, x, y in self.sketch.texts:
            cell.shapes(layout.layer(*MET3_LABEL)).insert(db.DText(text, x, y))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return cell.dbbox()


def capacitors(by_name):
    units = [device for name, device in by_name.items() if name.startswith("xcu")]
    sides = {unit.nets[0]: unit.values["w"] for unit in units}
    if any(unit.values["w"] != sides[unit.nets[0]] for unit in units):
        raise ValueError("cint units of one bank differ in size")
    cc = by_name["xcc"]
    return [(cint_array(sides, CINT, units[0].nets[1]), 6.0), (mim_single(cc.values["w"], *cc.nets), 6.0)]


def resistors(by_name):
    """R2's segments, Rz and the gate stopper side by side, alternate ends up, between dummies."""
    bars = [by_name[f"xr2{letter}"] for letter in "abcdefgh"] + [by_name["xrz"], by_name["xrg"]]
    longest = max(bar.values["l"] for bar in bars)
    edge = (res_high_po(longest, "vss", "vss"), 1.31)
    items = [edge]
    for k, bar in enumerate(bars):
        ends = bar.nets[:2] if k % 2 == 0 else bar.nets[1::-1]
        items.append((res_high_po(bar.values["l"], *ends), 1.31))
    return bank(items + [edge], kind="res", tap="vss")


def quad(by_name):
    """The input pair as a cross quad, one bank for each half, with a dummy at each end."""
    halves = []
    for corners in reversed(QUAD):
        members = [by_name[name] for name, _ in corners]
        edge = (dummy(members[0], "tail"), GAP)
        middle = [(transistor(member, gate), GAP) for member, (_, gate) in zip(members, corners)]
        halves.append(bank([edge] + middle + [edge], kind="p", tap="tail"))
    return halves


def trim_plan(trim, size=8):
    """Units on the even squares of a checkerboard and the diode on the odd ones.

    Units go in pairs on squares mirrored through the centre, biggest bit first, so that every bit but the
    lowest has its centroid there. Pairs are taken in bit-reversed order to spread each bit over the rows.
    """
    units = [d for d in trim if d.name != "xdcd" and not d.name.startswith("xuhalf")]
    rest = [d for d in trim if d.name == "xdcd" or d.name.startswith("xuhalf")]
    weight = {net: sum(d.nets[0] == net for d in units) for net in {d.nets[0] for d in units}}
    units.sort(key=lambda d: -weight[d.nets[0]])
    half = [(r, c) for r in range(size // 2) for c in range(size) if (r + c) % 2 == 0]
    bits = len(half).bit_length() - 1
    grid = [[None] * size for _ in range(size)]
    for k in range(len(half)):
        r, c = half[int(f"{k:0{bits}b}"[::-1], 2)]
        grid[r][c], grid[size - 1 - r][size - 1 - c] = units[2 * k], units[2 * k + 1]
    for r, c in ((r, c) for r in range(size) for c in range(size) if grid[r][c] is None):
        grid[r][c] = rest.pop(0)
    return grid


def trim_array(trim):
    lines = []
    for line in trim_plan(trim):
        edge = (dummy(line[0], "vdd"), GAP)
        lines.append(bank([edge] + [(transistor(d), GAP) for d in line] + [edge], kind="p", tap="vdd"))
    return lines


def transistor(device, gate=None, narrow=False):
    drain, wired, source, _ = device.nets
    kind = "nlvt" if device.short.endswith("_lvt") else device.short[0]
    return mos(kind, device.values["w"], device.values["l"], drain, gate or wired, source, narrow)


def dummy(like, net):
    return mos(like.short[0], like.values["w"], like.values["l"], net, net, net)


def build():
    schematic = read_schematic(SCHEMATIC)
    devices = flatten(schematic, "integrator")
    by_name = {d.name: d for d in devices}
    copies = [one for d in devices if "fet" in d.model for one in [d] * int(d.values.get("m", 1))]
    inputs = {name for corners in QUAD for name, _ in corners}
    nmos = [d for d in copies if d.short.startswith("nfet")]
    pmos = [d for d in copies if d.short.startswith("pfet") and d.name not in inputs]
    block = Block()

    # resistors, then cint and cc
    block.row([(resistors(by_name), 6.0)] + capacitors(by_name))

    # second stage and trim reference, then the switches and gates
    nmos = [d for d in nmos if d.name not in FIRST]
    loads = bank([(transistor(d), GAP) for d in nmos if d.values["l"] >= 2], kind="n", tap="vss")
    gates = bank([(transistor(d), GAP) for d in nmos if d.values["l"] < 2], kind="n", tap="vss")
    block.row([(loads, 3.0), (gates, 0)])

    # pmos of the gates, then the bias mirror
    logic = bank([(transistor(d), GAP) for d in pmos if d.values["l"] == 0.15 and d.name not in FIRST],
                 kind="p", tap="vdd")
    mirror = bank([(transistor(d), GAP) for d in pmos if d.values["l"] == 1], kind="p", tap="vdd")
    block.row([(logic, 3.0), (mirror, 0)])

    # trim steering and first-stage load right under the quad, so that n1 and nd stay short
    to_nd = bank([(transistor(by_name[name]), GAP) for name in TO_ND], kind="p", tap="vdd")
    first = [by_name[name] for name in FIRST_STAGE]
    stage = bank([(transistor(d, narrow=True), 1.0 if d.short.endswith("_lvt") else GAP) for d in first],
                 kind="n", tap="vss")
    to_n1 = bank([(transistor(by_name[name]), GAP) for name in TO_N1], kind="p", tap="vdd")
    block.row([(to_n1, 3.0), (stage, 3.0), (to_nd, 0)])

    # cross quad halves at the left of the first two trim rows
    halves = quad(by_name)
    for k, line in enumerate(trim_array([d for d in pmos if d.values["l"] == 15])):
        block.row([(halves[k], 3.0), (line, 0)] if k < len(halves) else [(line, 0)])

    # local straps, n1 between the quad drains and nd at the xumid drain (its topmost pin),
    # so that the two seldom run side by side
    quad_drains = [x for _, x, _ in block.tracks["n1"][-2:]]
    _, unit, _ = block.tracks["nd"][-1]
    block.trunks(schematic["integrator"][0], {"n1": snap(sum(quad_drains) / 2), "nd": unit - 0.5})
    return block


if __name__ == "__main__":
    box = build().write(GDS)
    print(f"{GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")
