import math
import os
import re
import sys

try:
    import pya
except ImportError:
    # the netlist merge below runs, and is tested, without KLayout
    pya = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "m3text": (30, 25), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
}

# routing pitches, all above the kit's minimum width and space
STRAP_HALF = 0.1
TRACK_HALF = 0.12
TRACK_PITCH = 0.6
STRAP_SPACE = 0.42
VIA_HALF = 0.095
PAD_HALF = 0.145
M1_HALF = 0.155
SPINE_CLEAR = 0.8
SEGMENT_MAX = 20.0
CAP_GAP = 5.0
CAP_ROW = 140.0
FINGER_MAX = 10.0


def fail(message):
    # klayout -r swallows the text of SystemExit
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)


def nm(value):
    return int(round(value * 1000))


def microns(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}
    match = re.fullmatch(r"([0-9.e+-]+)([unpm]?)", text.lower())
    return float(match[1]) * scale[match[2]] if match[2] else float(match[1]) * 1e6


# netlist

KIT_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


class Device:
    def __init__(self, name, nodes, model, values):
        self.name, self.nodes, self.model, self.values = name, nodes, model, values
        self.kind = KIT_MODELS[model]
        self.w, self.l = microns(values["w"]), microns(values["l"])
        self.ng = int(values.get("ng", "1"))
        self.m = int(values.get("m", "1"))
        if self.m != 1 and self.kind not in ("nmos", "pmos"):
            fail(f"{name}: m is drawn for transistors only")
        self.units, self.finger = self.ng * self.m, self.w / self.ng

    def split(self, longest):
        """Fingers of at most longest um on the 10 nm grid; the extraction merges the parallel units."""
        if self.kind not in ("nmos", "pmos"):
            return
        least = self.ng * max(1, math.ceil(self.w / self.ng / longest - 1e-9))
        count = min(range(least, 4 * least + 1, self.ng), key=lambda count: abs(round(self.w / count, 2) * count - self.w))
        if abs(round(self.w / count, 2) * count - self.w) > 1e-3 * self.w:
            fail(f"{self.name}: {self.w} um does not split into fingers on the 10 nm grid")
        self.units, self.finger = count * self.m, round(self.w / count, 2)

    @property
    def gate(self):
        return self.nodes[1] if self.kind in ("nmos", "pmos") else None

    @property
    def source(self):
        return self.nodes[2] if self.kind in ("nmos", "pmos") else None


def read_cell(name):
    """The cell's ports and its kit devices, with its own subcircuits flattened (x1/n becomes x1_n)."""
    circuits, inside = {}, None
    for raw in open(os.path.join(ROOT, "cells", f"{name}.sp")):
        words = raw.split() if not raw.lstrip().startswith("*") else []
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
            circuits[inside] = (words[2:], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            circuits[inside][1].append((words[0], plain[:-1], plain[-1], values))
        elif inside and words[0][0] not in "cC":
            fail(f"{name}: cannot draw '{raw.strip()}'")
    if name not in circuits:
        fail(f"{name}: no .subckt {name} in cells/{name}.sp")

    def expand(circuit, prefix, nets):
        ports, elements = circuits[circuit]
        for element, nodes, model, values in elements:
            nodes = [nets.get(node, prefix + node) for node in nodes]
            if model in circuits:
                inner = circuits[model][0]
                if len(inner) != len(nodes):
                    fail(f"{name}: {element} gives {len(nodes)} nodes to {model}, which has {len(inner)}")
                yield from expand(model, f"{prefix}{element}_", dict(zip(inner, nodes)))
            elif model in KIT_MODELS:
                yield Device(prefix + element, nodes, model, values)
            else:
                fail(f"{name}: {element} is a {model}, neither a kit device nor a subcircuit of the file")

    ports = circuits[name][0]
    return ports, list(expand(name, "", {port: port for port in ports}))


# drawing

class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pcells = {}
        self.target = self.top

    def box(self, layer, x0, y0, x1, y1):
        self.target.shapes(self.index[layer]).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, pcell, params, x, y):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
            if self.pcells[key] is None:
                fail(f"no {pcell} PCell in SG13_dev")
        cell = self.pcells[key]
        self.target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, nm(x), nm(y))))
        return cell

    def shapes(self, cell, layer):
        found = []
        for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
            if shape.is_box():
                box = shape.box
                found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(set(found))


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


# units: one finger of a MOS, one segmented resistor, one capacitor

def draw_mos(drawing, kind, width, length, nets, x, y, strap_left=False):
    """One finger at (x, y); nets are drain, gate, source. Returns the pins and the right edge.

    A short finger's gate strap lies right of its drain, or left of its source with strap_left."""
    shift = 0.5 + PAD_HALF if strap_left and length < 0.5 else 0.0
    x += shift
    cell = drawing.place(kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": "1"}, x, y)
    strips = drawing.shapes(cell, "m1")
    left, right = strips[0], strips[-1]
    source_x, drain_x = x + (left[0] + left[2]) / 2, x + (right[0] + right[2]) / 2
    gate_x0, gate_x1 = x + left[2] + 0.11, x + right[0] - 0.11
    gate_x = (gate_x0 + gate_x1) / 2
    top = y + width
    pins = []
    for net, px in ((nets[2], source_x), (nets[0], drain_x)):
        drawing.square("m1", px, top - 0.25, M1_HALF)
        drawing.square("via1", px, top - 0.25, VIA_HALF)
        pins.append(Pin(net, px, top - 0.25))

    # gate contact above the active, a bar to the right where the finger is short
    contact_y = top + 0.40
    drawing.box("poly", gate_x0, top, gate_x1, contact_y + 0.15)
    if length < 0.3:
        drawing.box("poly", gate_x - 0.15, contact_y - 0.15, gate_x + 0.15, contact_y + 0.15)
    drawing.square("cont", gate_x, contact_y, 0.08)
    if length < 0.5 and shift:
        strap_x = source_x - 0.5
        drawing.box("m1", strap_x - PAD_HALF, contact_y - PAD_HALF, gate_x + PAD_HALF, contact_y + PAD_HALF)
    elif length < 0.5:
        strap_x = drain_x + 0.5
        drawing.box("m1", gate_x - PAD_HALF, contact_y - PAD_HALF, strap_x + PAD_HALF, contact_y + PAD_HALF)
    else:
        strap_x = gate_x
        drawing.square("m1", gate_x, contact_y, M1_HALF)
    drawing.square("via1", strap_x, contact_y, VIA_HALF)
    pins.append(Pin(nets[1], strap_x, contact_y))
    edge = x + (right[2] + 0.07) + (0.5 + PAD_HALF if length < 0.5 and not shift else 0)
    return pins, edge


def draw_rppd(drawing, device, x, y):
    """The resistor as an even number of series segments, so both ends leave at the top; the extraction merges them."""
    count = 2 * max(1, math.ceil(device.l / SEGMENT_MAX / 2 - 1e-9))
    while abs(round(device.l / count, 2) * count - device.l) > 1e-6:
        count += 2
    segment = round(device.l / count, 2)
    width, pitch = device.w, device.w + 1.0
    cell = None
    for i in range(count):
        cell = drawing.place("rppd", {"w": f"{width:.3f}u", "l": f"{segment:.3f}u", "b": "0"}, x + i * pitch, y)
    pads = drawing.shapes(cell, "m1")
    bottom, top = pads[0], pads[-1]
    for i in range(count - 1):
        pad = bottom if i % 2 == 0 else top
        drawing.box("m1", x + i * pitch + pad[0], y + pad[1], x + (i + 1) * pitch + pad[2], y + pad[3])
    pins = []
    high_y = y + (top[1] + top[3]) / 2
    for node, left in zip(device.nodes[:2], (x, x + (count - 1) * pitch)):
        drawing.square("via1", left + width / 2, high_y, VIA_HALF)
        pins.append(Pin(node, left + width / 2, high_y))
    return pins, x + (count - 1) * pitch + width


def draw_cmim(drawing, device, x, y):
    """Top plate (first node) down through a TopMetal1 tab, bottom plate out to the left on Metal5."""
    size, length = device.w, device.l
    drawing.place("cmim", {"w": f"{size:.3f}u", "l": f"{length:.3f}u"}, x, y)
    pins = []
    tab_x = x + size / 2
    drawing.box("tm1", tab_x - 1.0, y - 4.5, tab_x + 1.0, y + 1.0)
    drawing.square("topvia1", tab_x, y - 3.8, 0.21)
    drawing.box("m5", tab_x - 0.5, y - 4.4, tab_x + 0.5, y - 3.2)
    drawing.square("via4", tab_x, y - 3.8, VIA_HALF)
    drawing.square("m4", tab_x, y - 3.8, 0.2)
    pins.append(Pin(device.nodes[0], tab_x, y - 3.8))
    drawing.box("m5", x - 3.0, y, x - 0.6, y + 2.0)
    drawing.square("via4", x - 2.0, y + 1.0, VIA_HALF)
    drawing.square("m4", x - 2.0, y + 1.0, 0.2)
    pins.append(Pin(device.nodes[1], x - 2.0, y + 1.0))
    return pins, x + size + 0.6


# placement

def centroid_order(counts, inward=False):
    """A one-row common-centroid sequence: each device's pairs mirrored about the middle, odd units at the middle.

    inward puts the device with the fewest units nearest the middle rather than at the ends.
    """
    half, middle = [], []
    pending = {name: count // 2 for name, count in counts.items()}
    while any(pending.values()):
        for name in counts:
            if pending[name]:
                half.append(name)
                pending[name] -= 1
    odd = [name for name, count in counts.items() if count % 2]
    for i, name in enumerate(odd):
        (middle.insert(0, name) if i % 2 else middle.append(name))
    if inward:
        half = sorted(half, key=lambda name: -counts[name]) if len(set(counts.values())) > 1 else half[::-1]
    return half + middle + half[::-1]


def spread(counts):
    """Units of each device at even intervals along one row."""
    slots = [((k + 0.5) / count, name) for name, count in counts.items() for k in range(count)]
    return [name for _, name in sorted(slots)]


def select(devices, rule, taken):
    chosen = []
    for device in devices:
        if device.name in taken:
            continue
        if isinstance(rule, (list, tuple)):
            hit = device.name in rule
        else:
            hit = all(getattr(device, key) == value if not isinstance(value, (list, tuple))
                      else getattr(device, key) in value for key, value in rule.items())
        if hit:
            chosen.append(device)
    taken.update(device.name for device in chosen)
    return chosen


def unit_width(device):
    return device.l + 1.5 + (0.65 if device.l < 0.5 else 0)


def pair_rows(rows):
    """Index pairs (below, above) of the rows that share a channel; a folded array keeps its two rows together.

    A capacitor row only sits above, over the row before it in the plan or else in a channel of its own.
    """
    pairs = []
    for i, (kind, opens) in enumerate(rows):
        if kind == "cmim":
            if pairs and pairs[-1][1] is None:
                pairs[-1][1] = i
            else:
                pairs.append([None, i])
            continue
        if pairs and pairs[-1][1] is None and not opens:
            pairs[-1][1] = i
        else:
            pairs.append([i, None])
    return pairs


def shorten(rows, anchored=False, weights={}):
    """Reorder the blocks of rows that hold no matched group, two rows at a time, for short tracks.

    anchored counts the pins of the other rows too, so that a net which leaves the channel on a spine
    lines up with its pins there; weights makes some nets' tracks count more than others.

    A block is one device's units, or the interleaved units of a matched switch group, which move as one.
    """
    def blocks(units):
        found = []
        for unit in units:
            if found and found[-1][0][1].block == unit[1].block:
                found[-1].append(unit)
            else:
                found.append([unit])
        return found

    def cost(orders):
        spans = {net: (min(xs), max(xs)) for net, xs in fixed.items()}
        for row in orders:
            x = 0.0
            for block in row:
                width = sum(unit_width(device) for _, device in block)
                for net in {net for _, device in block for net in device.nodes[:3]}:
                    low, high = spans.get(net, (x + width / 2, x + width / 2))
                    spans[net] = (min(low, x + width / 2), max(high, x + width / 2))
                x += width
        return sum((high - low) * weights.get(net, 1) for net, (low, high) in spans.items() if net not in ("vdd", "vss"))

    def pins(i):
        found, x = {}, 0.0
        for what, device in rows[i][1]:
            width = unit_width(device)
            if what == "unit":
                for net in device.nodes[:3]:
                    found.setdefault(net, []).append(x + width / 2)
            x += width
        return found

    for pair in pair_rows([(row[0], row[2]) for row in rows]):
        pair = [i for i in pair if i is not None and rows[i][0] in ("nmos", "pmos")]
        if any(what == "dummy" for i in pair for what, _ in rows[i][1]):
            continue
        # pins of the same nets in the other rows, which their spines reach
        fixed = {}
        if anchored:
            for i in range(len(rows)):
                if i not in pair and rows[i][0] in ("nmos", "pmos"):
                    for net, xs in pins(i).items():
                        fixed.setdefault(net, []).extend(xs)
        orders = [blocks(rows[i][1]) for i in pair]
        best = cost(orders)
        better = True
        while better:
            better = False
            for row in orders:
                for a in range(len(row)):
                    for b in range(len(row)):
                        if a == b:
                            continue
                        moved = row[:a] + row[a + 1:]
                        moved.insert(b, row[a])
                        trial = [moved if other is row else other for other in orders]
                        value = cost(trial)
                        if value < best - 1e-9:
                            best, better = value, True
                            row[:] = moved
        for i, row in zip(pair, orders):
            rows[i] = (rows[i][0], [unit for block in row for unit in block], rows[i][2])


def build_rows(devices, plan, rails=("vdd", "vss")):
    """Rows of (device or dummy, unit) in order, from the plan's selectors; what no row takes gets a row of its kind.

    Matched groups choose their devices first, so a broad selector further up the plan leaves them alone.
    A row with an ("opens", None) entry starts a channel of its own rather than sharing the one below.
    """
    for device in devices:
        device.block = device.name
    taken, chosen = set(), {}
    for stage in ("match", "fold", "pairs", "switches", "plain"):
        for i, row in enumerate(plan):
            for j, (mode, rule) in enumerate(row):
                if mode == stage or (stage == "match" and mode == "centre"):
                    chosen[i, j] = select(devices, rule, taken)
    rows = []
    for i, row in enumerate(plan):
        units, kind = [], None
        opens = any(mode == "opens" for mode, _ in row)
        for j, (mode, _) in enumerate(row):
            if mode == "opens":
                continue
            group = chosen[i, j]
            if not group:
                continue
            kind = group[0].kind
            if mode in ("match", "centre"):
                by_name = {device.name: device for device in group}
                order = centroid_order({device.name: device.units for device in group}, inward=mode == "centre")
                units.append(("dummy", by_name[order[0]]))
                units += [("unit", by_name[name]) for name in order]
                units.append(("dummy", by_name[order[-1]]))
            elif mode == "fold":
                # two rows, the second the first read backwards: every device's centroid sits at the
                # array's centre in both directions
                by_name = {device.name: device for device in group}
                first = spread({device.name: (device.units + 1) // 2 for device in group})
                second = spread({device.name: device.units // 2 for device in group})[::-1]
                for order, opens in ((first, True), (second, False)):
                    row = [("dummy", by_name[order[0]])] + [("unit", by_name[name]) for name in order]
                    rows.append((group[0].kind, row + [("dummy", by_name[order[-1]])], opens))
            elif mode == "pairs":
                sources = {}
                for device in group:
                    sources.setdefault(device.source, []).append(device)
                for pair in sources.values():
                    by_name = {device.name: device for device in pair}
                    units += [("unit", by_name[name]) for name in centroid_order({d.name: d.units for d in pair})]
            elif mode == "switches":
                # the pairs that share a leg's drain node interleave and move as one block; devices on a
                # rail (the gate buffers) stay whole, so each can sit next to the switch it drives
                sources = {}
                for device in group:
                    sources.setdefault(device.source, []).append(device)
                for source, pair in sources.items():
                    if source in rails or len(pair) == 1:
                        for device in pair:
                            units += [("unit", device)] * device.units
                        continue
                    by_name = {device.name: device for device in pair}
                    for device in pair:
                        device.block = f"pair {source}"
                    units += [("unit", by_name[name]) for name in centroid_order({d.name: d.units for d in pair})]
            else:
                for device in group:
                    units += [("unit", device)] * device.units
        if units:
            rows.append((kind, units, opens))
    for kind in ("nmos", "pmos", "rppd", "cmim"):
        rest = select(devices, {"kind": kind}, taken)
        if rest:
            rows.append((kind, [("unit", device) for device in rest for _ in range(device.units)], False))
    return rows


def draw_row(drawing, kind, units, x0, y0, rails, left_straps=()):
    """Units left to right from x0 with the row's body tap below them; returns pins and the row's top."""
    pins, x = [], x0
    if kind in ("nmos", "pmos"):
        tap_x0, units_y = x0, y0 + 2.0
        x = x0 + 1.6
        heights = [device.finger for _, device in units]

        # tops aligned on the channel side, so that short fingers get short straps
        for what, device in units:
            nets = [rails[kind]] * 3 if what == "dummy" else device.nodes[:3]
            found, edge = draw_mos(drawing, kind, device.finger, device.l, nets, x, units_y + max(heights) - device.finger,
                                   what != "dummy" and device.name in left_straps)
            pins += found
            x = edge + 0.7
        tap_length = x - tap_x0
        tap = "ntap1" if kind == "pmos" else "ptap1"
        drawing.place(tap, {"w": f"{tap_length:.3f}u", "l": "1u"}, tap_x0, y0)
        drawing.square("m1", tap_x0 + 0.5, y0 + 0.5, M1_HALF)
        drawing.square("via1", tap_x0 + 0.5, y0 + 0.5, VIA_HALF)
        pins.append(Pin(rails[kind], tap_x0 + 0.5, y0 + 0.5))
        top = units_y + max(heights) + 0.55
        if kind == "pmos":
            drawing.box("nwell", tap_x0 - 0.31, y0 - 0.31, x + 0.31, units_y + max(heights) + 0.31)
        return pins, top, x
    if kind == "rppd":
        x += 1.2
        for _, device in units:
            found, edge = draw_rppd(drawing, device, x, y0 + 1.0)
            pins += found
            x = edge + 2.0
        return pins, y0 + 1.0 + max(min(d.l / 2, SEGMENT_MAX) for _, d in units) + 0.5, x
    # capacitors in rows of at most CAP_ROW um; the straps of an upper row pass under the plates
    # of the rows below, so each capacitor is nudged clear of the pads already there
    caps = sorted((device for _, device in units), key=lambda device: -device.l)
    pitch, y, x, right = caps[0].l + 7.2, y0 + 5.0, x0 + 3.0, x0
    taken = []
    for device in caps:
        if x + device.w > x0 + CAP_ROW and x > x0 + 3.0:
            y, x = y + pitch, x0 + 3.0
        while True:
            columns = (x - 2.0, x + device.w / 2)
            if all(abs(column - other) >= 0.7 for column in columns for other in taken):
                break
            x += 0.2
        found, edge = draw_cmim(drawing, device, x, y)
        pins += found
        taken += list(columns)
        right, x = max(right, edge), edge + CAP_GAP
    return pins, y + caps[0].l + 0.6, right


# routing: straps up (Metal2) or down (Metal4) into a channel of Metal3 tracks, Metal4 spines between channels

def assign_tracks(spans):
    """Left-edge packing of {net: (x0, x1)} into track numbers."""
    tracks, ends = {}, []
    for net, (start, stop) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for i, end in enumerate(ends):
            if end + 0.6 < start:
                tracks[net], ends[i] = i, stop
                break
        else:
            tracks[net] = len(ends)
            ends.append(stop)
    return tracks, len(ends)


def check_straps(pins, what):
    columns = sorted(pin.x for pin in pins)
    for a, b in zip(columns, columns[1:]):
        if b - a < STRAP_SPACE:
            fail(f"{what}: straps at {a:.3f} and {b:.3f} um are too close")


def place_spines(groups, where, quiet=(), noisy=()):
    """A Metal4 spine for each net in more than one channel, near its pins and clear of the Metal4 straps it passes.

    A spine of a quiet net keeps SPINE_CLEAR from the straps and spines of noisy nets.
    """
    blocked = [[(pin.x, pin.net) for row in group[1:] if row for pin in row[2]] for group in groups]
    spines, taken = {}, []
    for net in sorted((net for net in where if len(where[net]) > 1), key=lambda net: -len(where[net])):
        span = range(min(where[net]), max(where[net]) + 1)
        ranges = []
        for i in where[net]:
            xs = [pin.x for row in filter(None, groups[i]) for pin in row[2] if pin.net == net]
            ranges.append((min(xs), max(xs)))

        # where the tracks need the least extension to reach it
        centre = min((x for pair in ranges for x in pair),
                     key=lambda x: sum(max(0, low - x, x - high) for low, high in ranges))
        # a quiet net's spine may also lie exactly on one of its own straps
        obstacles = [(x, STRAP_SPACE if net not in quiet or other not in noisy else SPINE_CLEAR, net in quiet and other == net)
                     for i in span for x, other in blocked[i]]
        obstacles += [(x, STRAP_SPACE if net not in quiet or other not in noisy else SPINE_CLEAR, False) for x, other in taken]
        for step in range(40000):
            x = round(centre + (step + 1) // 2 * 0.02 * (1 if step % 2 else -1), 3)
            if all(abs(x - other) >= space or own and abs(x - other) < 1e-6 for other, space, own in obstacles):
                break
        else:
            fail(f"no room for the spine of {net}")
        spines[net] = x
        taken.append((x, net))
    return spines


def draw_cell(name, plan):
    ports, devices = read_cell(name)
    for device in devices:
        device.split(FINGER_MAX)
    drawing = Drawing(name)
    rails = {"pmos": "vdd", "nmos": "vss"}
    for device in devices:
        if device.kind in rails and device.nodes[3] != rails[device.kind]:
            fail(f"{name}: {device.name} has its body on {device.nodes[3]}, not {rails[device.kind]}")
    rows = build_rows(devices, plan)
    shorten(rows, name in ANCHORED, WEIGHTS.get(name, {}))
    core_x0 = 1.0

    # each row in a cell of its own at the origin, placed once the channels below it are known
    drawn = []
    for i, (kind, units, opens) in enumerate(rows):
        drawing.target = drawing.layout.create_cell(f"{name}_row{i}")
        pins, height, edge = draw_row(drawing, kind, units, core_x0, 0.0, rails, LEFT_STRAPS.get(name, ()))
        check_straps(pins, f"{name} row {i}")
        drawn.append((kind, drawing.target, pins, height, opens))
    drawing.target = drawing.top

    # two rows share a channel: the lower one reaches it upwards on Metal2, the upper one is
    # mirrored and reaches down on Metal4, so their straps never meet
    groups = [[drawn[i] if i is not None else None for i in pair] for pair in pair_rows([(row[0], row[4]) for row in drawn])]

    where = {}
    for i, group in enumerate(groups):
        for row in filter(None, group):
            for pin in row[2]:
                where.setdefault(pin.net, set()).add(i)
    noisy = [net for group in SWITCHING.get(name, []) for net in group]
    noisy += [net for pair in SHIELDED.get(name, []) for net in pair]
    spines = place_spines(groups, where, QUIET.get(name, ()), noisy)

    y, channels = 0.0, []
    for below, above in groups:
        straps = []
        if below:
            drawing.top.insert(pya.CellInstArray(below[1].cell_index(), pya.Trans(0, False, 0, nm(y))))
            straps += [(pin, pin.y + y, "up") for pin in below[2]]
            y += below[3] + 1.0
        spans = {}
        for pin in (below[2] if below else []) + (above[2] if above else []):
            start, stop = spans.get(pin.net, (spines.get(pin.net, pin.x), pin.x))
            spans[pin.net] = (min(start, pin.x), max(stop, pin.x, start + 0.6))
        pairs = [pair for pair in SHIELDED.get(name, []) if all(net in spans for net in pair)]
        shielded = [net for pair in pairs for net in pair]

        # a quiet net takes the outermost track on the side of the row it comes from, so that its
        # strap or spine stays short, with a grounded track on the inner side
        def shield(key, nets):
            spans[key] = (min(spines["vss"], *(spans[net][0] for net in nets)) - 0.5,
                          max(spines["vss"], *(spans[net][1] for net in nets)) + 0.5)

        quiet = [net for net in QUIET.get(name, []) if net in spans]
        from_above = {pin.net for pin in above[2]} if above else set()
        top = [net for net in quiet if net in from_above and not any(pin.net == net for pin in (below[2] if below else []))]
        bottom = [net for net in quiet if net not in top]

        # each class of nets packed on tracks of its own above the rest, a grounded track between
        # classes
        classes = [[net for net in spans if net not in shielded and net not in quiet
                    and not any(net in group for group in SWITCHING.get(name, []))]]
        classes += [[net for net in group if net in spans] for group in SWITCHING.get(name, [])]
        classes = [group for group in classes if group]
        tracks, count = {}, 0
        for net in bottom:
            tracks[net] = count
            count += 1
        if bottom:
            shield("vss~b", bottom + classes[0])
            tracks["vss~b"] = count
            count += 1
        for k, group in enumerate(classes):
            if k:
                shield(f"vss~c{k}", classes[k - 1] + group)
                tracks[f"vss~c{k}"] = count
                count += 1
            packed, used = assign_tracks({net: spans[net] for net in group})
            tracks.update({net: count + track for net, track in packed.items()})
            count += used

        # each pair on tracks of its own above the others, with a grounded track either side
        if pairs:
            if "vss" not in spines:
                fail(f"{name}: the shields need a vss spine")
            low = min(spines["vss"], *(spans[net][0] for net in shielded)) - 0.5
            high = max(spines["vss"], *(spans[net][1] for net in shielded)) + 0.5
            block = ["vss~0"]
            for i, pair in enumerate(pairs):
                block += [*pair, f"vss~{i + 1}"]
            for net in block:
                if net.startswith("vss~"):
                    spans[net] = (low, high)
                tracks[net] = count
                count += 1
        if top and not pairs:
            shield("vss~t", top + classes[-1])
            tracks["vss~t"] = count
            count += 1
        for net in top:
            tracks[net] = count
            count += 1
        track_y = {net: y + 0.6 + k * TRACK_PITCH for net, k in tracks.items()}
        y += 1.2 + count * TRACK_PITCH
        if above and above[0] == "cmim":
            drawing.top.insert(pya.CellInstArray(above[1].cell_index(), pya.Trans(0, False, 0, nm(y))))
            straps += [(pin, pin.y + y, "down") for pin in above[2]]
        elif above:
            flip = pya.Trans(pya.Trans.M0, pya.Vector(0, nm(y + above[3])))
            drawing.top.insert(pya.CellInstArray(above[1].cell_index(), flip))
            straps += [(pin, y + above[3] - pin.y, "stack") for pin in above[2]]
        if above:
            y += above[3]
        channels.append((straps, spans, track_y))
        # two n-taps face each other here at worst, and their nBuLay needs 1.5 um
        y += 2.2

    for net, x in spines.items():
        heights = [channels[i][2][net] for i in where[net]]
        if net == "vss":
            heights += [track_y[key] for _, _, track_y in channels for key in track_y if key.startswith("vss~")]
        drawing.box("m4", x - STRAP_HALF, min(heights) - PAD_HALF, x + STRAP_HALF, max(heights) + PAD_HALF)
        for height in heights:
            drawing.square("via3", x, height, VIA_HALF)

    labelled = set()
    for straps, spans, track_y in channels:
        for pin, height, way in straps:
            track = track_y[pin.net]
            if way == "up":
                drawing.box("m2", pin.x - STRAP_HALF, height - PAD_HALF, pin.x + STRAP_HALF, track + PAD_HALF)
                drawing.square("via2", pin.x, track, VIA_HALF)
                continue
            if way == "stack":
                # tall pads keep the minimum area at the pitch of the straps
                for layer in ("m2", "m3"):
                    drawing.box(layer, pin.x - STRAP_HALF, height - 0.375, pin.x + STRAP_HALF, height + 0.375)
                drawing.square("via2", pin.x, height, VIA_HALF)
                drawing.square("via3", pin.x, height, VIA_HALF)
            drawing.box("m4", pin.x - STRAP_HALF, track - PAD_HALF, pin.x + STRAP_HALF, height + PAD_HALF)
            drawing.square("via3", pin.x, track, VIA_HALF)
        for net, (start, stop) in spans.items():
            drawing.box("m3", start - PAD_HALF, track_y[net] - TRACK_HALF, stop + PAD_HALF, track_y[net] + TRACK_HALF)
            if net in ports and net not in labelled:
                labelled.add(net)
                text = pya.Text(net, pya.Trans(nm(stop), nm(track_y[net])))
                drawing.top.shapes(drawing.index["m3text"]).insert(text)
    # a port that no device uses still gets its labelled piece of metal
    top = drawing.top.bbox().top / 1000
    for i, port in enumerate(port for port in ports if port not in labelled):
        drawing.box("m3", core_x0, top + 1.0 + i * TRACK_PITCH - TRACK_HALF, core_x0 + 1.0, top + 1.0 + i * TRACK_PITCH + TRACK_HALF)
        drawing.top.shapes(drawing.index["m3text"]).insert(pya.Text(port, pya.Trans(nm(core_x0 + 0.5), nm(top + 1.0 + i * TRACK_PITCH))))
    return drawing


# complementary switch drives run between grounded tracks
SHIELDED = {"cp": [["up", "upb"], ["dn", "dnb"]], "pfd": [["up", "upb"], ["dn", "dnb"]]}

# cells whose switch rows line up with the cascodes' pins
ANCHORED = {"cp"}

# leg 0's switch nodes follow the switch gate at low output voltage, and every femtofarad on them
# moves charge between short and long leads; their gates come next
WEIGHTS = {"cp": {"pu0": 20, "nd0": 20, "po0": 5, "pd0": 5, "no0": 5, "nd0g": 5}}

# their tracks sit at the channel's edge and their spines stay clear of the switch gates' straps
QUIET = {"cp": ["pu0", "nd0"]}

# the switch gates of each side, apart from each other and from the legs: a few femtofarads between
# them move the pump's charge at short leads by more than its gain allows
SWITCHING = {"cp": [["po0", "pd0", "pog", "pdg", "upg", "upbg", "xbog_mid", "xbdg_mid"],
                   ["no0", "nd0g", "nog", "ndgg", "dng", "dnbg", "xbng_mid", "xbmg_mid"]]}

# leg 0's out switches have their gate strap beside the source, since beside the drain it coupled the
# gate to out. legs 1-9 keep theirs beside the drain: beside the source their shared gate coupled
# about 20 fF to pug, and the wide setting's gain mismatch doubled
LEFT_STRAPS = {"cp": {"xmpo_0", "xmno_0"}}

# device groups, bottom row first; a selector is a list of names or a set of attributes

PLANS = {
    "cp_bias": [
        [("fold", {"kind": "nmos", "gate": "vbn"})],
        [("match", {"kind": "nmos", "gate": "vbnc"}), ("match", ["xma1", "xma2"]), ("match", ["xmb1", "xmb2"]),
         ("pairs", {"kind": "nmos"})],
        [("match", {"kind": "pmos", "gate": "vbpc"}), ("match", ["xmbl1", "xmbl2"]), ("pairs", {"kind": "pmos"})],
        [("match", {"kind": "pmos", "l": 4.0})],
        [("plain", {"kind": "rppd"})],
        [("plain", {"kind": "cmim"})],
    ],
    # a flip-flop a channel, with the reset gate and its rc between them, keeps the reset loop short
    "pfd": [
        [("plain", ["xmu1n0", "xmu2n0", "xmu2n1", "xmu2n2", "xmuan", "xmubn", "xmutn"])],
        [("plain", ["xmu1p0", "xmu1p1", "xmu2p0", "xmu2p1", "xmu2p2", "xmuap", "xmubp", "xmutp"])],
        [("plain", ["xmr1n0", "xmr1n1", "xmr1n2", "xmr2n", "xmr2m"])],
        [("plain", ["xmr1p0", "xmr1p1", "xmr1p2", "xmr2p"])],
        [("plain", {"kind": "rppd"})],
        [("plain", {"kind": "cmim"})],
        [("plain", ["xmd1n0", "xmd2n0", "xmd2n1", "xmd2n2", "xmdan", "xmdbn", "xmdtn"])],
        [("plain", ["xmd1p0", "xmd1p1", "xmd2p0", "xmd2p1", "xmd2p2", "xmdap", "xmdbp", "xmdtp"])],
    ],
    "lpf": [
        [("plain", {"kind": "nmos"})],
        [("plain", {"kind": "pmos"})],
        [("plain", {"kind": "rppd"})],
        [("plain", {"kind": "cmim"})],
    ],
    # the switches and their buffers share one channel, so no switch gate needs a spine
    "cp": [
        [("fold", {"kind": "nmos", "gate": "vbn"})],
        [("match", {"kind": "nmos", "gate": ["vbnc", "vbnc_wide"]})],
        [("opens", None), ("switches", {"kind": "nmos"})],
        [("switches", {"kind": "pmos"})],
        # leg 0's cascode in the middle of the row keeps its drain, which the switches share, short
        [("opens", None), ("centre", {"kind": "pmos", "gate": ["vbpc", "vbpc_wide"]})],
        [("fold", {"kind": "pmos", "gate": "vbp"})],
    ],
}


# extracted netlists

def merge_fingers(text):
    """Magic's netlist with each device's parallel fingers joined into one, and shorted dummies dropped.

    The loop simulates one instance per schematic device, as the schematic does, and keeps every
    wiring capacitor; sizes and junctions add up.
    """
    kept, merged, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx" or not re.fullmatch(r"sg13_lv_[np]mos", words[5] if len(words) > 5 else ""):
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if any(key not in values for key in ("w", "l", "ad", "as", "pd", "ps")):
            raise ValueError(f"a device with no size: {line}")
        if drain == gate == source == body:
            continue
        if source > drain:
            drain, source = source, drain
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        others = " ".join(f"{name}={value}" for name, value in values.items() if name not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        key = (model, drain, gate, source, body, values["l"], others)
        if key not in merged:
            merged[key] = {"name": words[0], "ng": 0, **{name: 0.0 for name in ("w", "ad", "as", "pd", "ps")}}
            order.append(key)
        entry = merged[key]
        entry["ng"] += int(values.get("ng", "1"))
        for name in ("w", "ad", "as", "pd", "ps"):
            entry[name] += spice_number(values[name])
    devices = []
    for key in order:
        model, drain, gate, source, body, length, others = key
        entry = merged[key]
        devices.append(f"{entry['name']} {drain} {gate} {source} {body} {model} w={entry['w']:.6g} l={length} ng={entry['ng']} "
                       f"ad={entry['ad']:.6g} as={entry['as']:.6g} pd={entry['pd']:.6g} ps={entry['ps']:.6g} {others}".rstrip())
    at = next((i for i, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if at is None:
        raise ValueError("the netlist holds no .subckt")
    return "\n".join(kept[:at + 1] + devices + kept[at + 1:]) + "\n"


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def picture(path):
    """The three drawn cells side by side, as one small image."""
    layout = pya.Layout()
    core = layout.create_cell("core")
    x = 0
    for name in ("cp_bias", "pfd", "cp"):
        layout.read(os.path.join(OUT, f"{name}.gds"))
        cell = layout.cell(name)
        if cell is None:
            fail(f"build/gds/{name}.gds holds no cell {name}")
        core.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - cell.bbox().left, -cell.bbox().bottom)))
        x += cell.bbox().width() + 20000
    merged = os.path.join(OUT, "core.gds")
    layout.write(merged)
    view = pya.LayoutView()
    view.load_layout(merged, "sg13g2", True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 500)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    if os.environ.get("MERGE"):
        source, target = os.environ["MERGE"].split(":")
        with open(target, "w") as file:
            file.write(merge_fingers(open(source).read()))
        sys.exit(0)
    if os.environ.get("PICTURE"):
        picture(os.environ["PICTURE"])
        sys.exit(0)
    for name in os.environ.get("CELLS", "cp_bias pfd cp").split():
        drawing = draw_cell(name, PLANS[name])
        drawing.layout.write(os.path.join(OUT, f"{name}.gds"))
        box = drawing.top.bbox()
        print(f"{name}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
