import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GRID = 0.005

# kit layers
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

# via rules: size, space, enclosure by the metal below and above
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
VIA_SPACE = {1: 0.29, 2: 0.29, 3: 0.29, 4: 0.29, 5: 0.42}
VIA_ENCLOSURE = {1: (0.06, 0.06), 2: (0.06, 0.06), 3: (0.06, 0.06), 4: (0.06, 0.06), 5: (0.1, 0.42)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)


class Drawing:
    """One gdstk cell and the few drawing steps that the core needs."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, box):
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
        return box

    def metal(self, level, box):
        return self.box(METAL[level], box)

    def vias(self, level, box):
        """An array of vias joining metal level and level + 1 inside box, each metal enclosing it."""
        size, space = VIA_SIZE[level], VIA_SPACE[level]
        inset = max(VIA_ENCLOSURE[level])
        count_x = max(int((box.width - 2 * inset - size) // (size + space)) + 1, 1)
        count_y = max(int((box.height - 2 * inset - size) // (size + space)) + 1, 1)
        span_x, span_y = count_x * size + (count_x - 1) * space, count_y * size + (count_y - 1) * space
        x = snap(box.cx - span_x / 2)
        y = snap(box.cy - span_y / 2)
        for column in range(count_x):
            for row in range(count_y):
                left, bottom = x + column * (size + space), y + row * (size + space)
                self.box(VIA[level], Box(left, bottom, left + size, bottom + size))

    def stack(self, box, low, high):
        """Metals low to high over box, with vias between them."""
        for level in range(low, high + 1):
            self.metal(level, box)
        for level in range(low, high):
            self.vias(level, box)
        return box

    def place(self, cell, x=0.0, y=0.0, mirror=False, turned=False, flipped=False):
        """A subcell, mirrored about the x axis, turned a quarter left, or flipped about the y axis."""
        if flipped:
            self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi / 2 if turned else 0, x_reflection=mirror))
        return Placed(snap(x), snap(y), mirror, turned, flipped)

    def label(self, text, level, x, y):
        layer = TEXT[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def klayout(script, written, purpose, **values):
    """Run one of layout/'s scripts in batch KLayout with the kit's technology, and check that it wrote a file."""
    paths = f"{KLAYOUT_TECH / 'tech'}:{KLAYOUT_TECH}"
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    done = subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=paths), capture_output=True, text=True)
    if done.returncode != 0 or not Path(written).is_file():
        raise SystemExit(f"layout: KLayout could not {purpose}:\n{done.stdout}{done.stderr}")


class Kit:
    """Static copies of the kit's PCells, made once by batch KLayout and read back by gdstk."""

    def __init__(self, requests):
        BUILD.mkdir(parents=True, exist_ok=True)
        request, out = BUILD / "devices.json", BUILD / "devices.gds"
        out.unlink(missing_ok=True)
        request.write_text(json.dumps([[name, pcell, params] for name, (pcell, params) in sorted(requests.items())]))
        klayout("devices.py", out, "make the kit's devices", request=request, out=out)
        self.cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells if cell.name in requests}
        missing = set(requests) - set(self.cells)
        if missing:
            raise SystemExit(f"layout: the kit's devices {sorted(missing)} were not made")

    def __getitem__(self, name):
        return self.cells[name]


def shapes(cell, layer):
    """Bounding boxes of a device cell's shapes on one layer, left to right, then bottom to top."""
    found = [Box(*polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    return sorted(found, key=lambda box: (box.x0, box.y0))


class Placed:
    """Where a subcell went: its own boxes are mirrored, turned a quarter left, then moved, as gdstk places it."""

    def __init__(self, x=0.0, y=0.0, mirror=False, turned=False, flipped=False):
        self.x, self.y, self.mirror, self.turned, self.flipped = x, y, mirror, turned, flipped

    def at(self, box):
        box = box.mirrored() if self.mirror else box
        box = Box(-box.y1, box.x0, -box.y0, box.x1) if self.turned else box
        box = Box(-box.x1, box.y0, -box.x0, box.y1) if self.flipped else box
        return box.moved(self.x, self.y)


# switch: bus reach beyond the fingers, and the substrate taps under the source bus
BUS = 1.5
REACH = 1.25
TAP_GAP = 0.8
TAP_UNIT = 2.0
TAP_PITCH = 6.0


def tap_row(drawing, kit, x0, x1, y):
    """ptap units from x0 to x1 with their tops at y, joined by one Metal1 strap; returns the strap."""
    count = max(int((x1 - x0 - TAP_UNIT) // TAP_PITCH) + 1, 1)
    step = (x1 - x0 - TAP_UNIT) / max(count - 1, 1)
    for n in range(count):
        drawing.place(kit["ptap"], x0 + n * step, y - 0.78)
    return drawing.metal(1, Box(x0 + 0.07, y - 0.64, x0 + (count - 1) * step + TAP_UNIT - 0.07, y - 0.14))


class Switch:
    """An nmos of many fingers: sources down to a Metal2 bus below it, drains up to one above, gates joined below.

    The buses stay off the fingers and the gate bar is contacted only at its end, which keeps the source to drain
    wiring capacitance near that of the fingers' own Metal1.
    """

    def __init__(self, kit, name, device, exit_right=False):
        self.drawing = Drawing(name)
        self.cell = self.drawing.cell
        draw = self.drawing
        cell = kit[device]
        draw.place(cell)
        active = max(shapes(cell, ACTIV), key=lambda box: box.width * box.height)
        strips = sorted({box.x0: box for box in shapes(cell, METAL[1]) if box.height > 0.5}.values(), key=lambda box: box.x0)
        gates = sorted({box.x0: box for box in shapes(cell, GATPOLY)}.values(), key=lambda box: box.x0)
        finger = self.finger = active.height

        # sources down, drains up, each to a via beyond the gate ends
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                draw.metal(1, Box(strip.x0, -0.7, strip.x1, 0))
                draw.vias(1, draw.metal(1, Box(strip.cx - 0.13, -REACH, strip.cx + 0.13, -0.7)))
            else:
                draw.metal(1, Box(strip.x0, finger, strip.x1, finger + 0.4))
                draw.vias(1, draw.metal(1, Box(strip.cx - 0.13, finger + 0.4, strip.cx + 0.13, finger + REACH)))
        left, right = strips[0].cx - 0.3, strips[-1].cx + 0.3
        self.source = draw.metal(2, Box(left, -REACH - BUS, right, -0.65))
        self.drain = draw.metal(2, Box(left, finger + 0.35, right, finger + REACH + BUS))

        # gate bar under the sources, contacted at one end
        end = strips[-1].cx + 0.6 if exit_right else strips[0].cx - 0.6
        draw.box(GATPOLY, Box(min(gates[0].x0, end - 0.15), -0.54, max(gates[-1].x1, end + 0.15), -0.18))
        draw.box(CONT, Box(end - 0.08, -0.44, end + 0.08, -0.28))
        if exit_right:
            self.gate = draw.metal(1, Box(end - 0.13, -0.49, end + 0.73, -0.23))
        else:
            self.gate = draw.metal(1, Box(end - 0.73, -0.49, end + 0.13, -0.23))

        # substrate taps
        self.tap = tap_row(draw, kit, active.x0, max(active.x1, active.x0 + TAP_UNIT), -REACH - BUS - TAP_GAP)
        self.left, self.width = left, right - left
        self.below = REACH + BUS + TAP_GAP + 0.78
        self.above = finger + REACH + BUS


class Resistor:
    """A resistor device: its body and its two Metal1 ends, low (y < 0) and high."""

    def __init__(self, kit, device):
        self.cell = kit[device]
        ends = sorted({(box.x0, box.y0): box for box in shapes(self.cell, METAL[1])}.values(), key=lambda box: box.y0)
        self.low, self.high = ends[0], ends[-1]
        body = shapes(self.cell, (52, 0))[0]
        self.width, self.length = body.width, body.height

    def place(self, drawing, x, y, turned=False):
        placed = drawing.place(self.cell, x, y, turned=turned)
        return placed.at(self.low), placed.at(self.high)


def mim_top_drop(drawing, pad):
    """TopMetal1 pad to Metal2 through TopVia1 and a Metal5 to Metal2 stack."""
    drawing.metal(6, pad)
    island = Box(pad.cx - 0.5, pad.cy - 0.5, pad.cx + 0.5, pad.cy + 0.5)
    drawing.vias(5, island.grown(0.32))
    return drawing.stack(island, 2, 5)


MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "cap_rfcmim"}


def schematic(name, text=None):
    """The instances of a cell's schematic in circuits/: {name: (model, {parameter: value in um or a count})}."""
    found = {}
    text = (ROOT / "circuits" / f"{name}.sp").read_text() if text is None else text
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word in MODELS)
        found[words[0].lower()] = (model, {key: float(values[key].rstrip("u")) for key in ("w", "l", "ng", "wfeed")
                                           if key in values})
    return found


def sizes(name):
    """Series switch (w, fingers), the units of the arms with their counts, the switch across the halves, and the P
    half's MIMs (model, w, l, wfeed) in drawing order."""
    found = schematic(name)

    def switch(instance):
        return found[instance][1]["w"], int(found[instance][1]["ng"])

    def units(prefix):
        names = sorted(key for key in found if key.rstrip("0123456789") == prefix)
        model, values = found[names[0]]
        return model, values["w"], values["l"], len(names)

    def cap(instance):
        model, values = found[instance]
        if model == "cap_rfcmim" and "wfeed" not in values:
            raise SystemExit(f"layout: {instance} of {name} is a cap_rfcmim with no wfeed")
        return model, values["w"], values["l"], values.get("wfeed")

    if name in PI:
        arm, shunt, caps = units("xr1p"), units("xr2p"), [cap("xc1p"), cap("xc2p")]
    else:
        arm, shunt, caps = units("xr1p"), units("xr3p"), [cap("xc1p")]
    return dict(series=switch("xm1p"), arm=arm, shunt=shunt, across=switch("xm2"), caps=caps)


# MIMs: the kit's PCell for each model, and the resistor row's line above a MIM's outline
MIM = (36, 0)
MIM_PCELLS = {"cap_cmim": "cmim", "cap_rfcmim": "rfcmim"}
MIM_ROW = {"cap_cmim": 1.8, "cap_rfcmim": 0.95}
# rfcmim: its guard ring beside the switch across the halves and above the gate resistors on the centre line, the
# ring's tie to the VSS spine just above that switch, and the pins of its feeds
RING_CLEARANCE = 0.5
RING_FLOOR = 1.0
RING_TIE = (-0.3, 0.7)
PLUS_PIN, MINUS_PIN = (126, 2), (67, 2)

# cells: gate and hold resistors, resistor unit spacing, margin inside each half
GATE_RESISTOR = ("rppd", 0.5, 19)
UNIT_GAP = 1.0
EDGE = 2.5
BRIDGED_T = ["att_bt05", "att_bt1", "att_bt2", "att_bt4"]
PI = ["att_pi8", "att_pi16"]
# from one switch across the halves to the next, beyond the first switch and its gate resistor
ACROSS_CLEARANCE = 6.0


def nmos_name(width, fingers):
    return f"nmos_{width:g}x{fingers}".replace(".", "p")


def resistor_name(kind, width, length):
    return f"{kind}_{width:g}x{length:g}".replace(".", "p")


def cap_name(cap):
    model, width, length, feed = cap
    name = f"{MIM_PCELLS[model]}_{width:g}x{length:g}" + (f"_{feed:g}" if model == "cap_rfcmim" else "")
    return name.replace(".", "p")


def cap_request(cap):
    model, width, length, feed = cap
    values = {"w": f"{width:g}u", "l": f"{length:g}u"} | ({"wfeed": f"{feed:g}u"} if model == "cap_rfcmim" else {})
    return MIM_PCELLS[model], values


def requests():
    """Every kit device that the core places."""
    wanted = {"ptap": ("ptap1", {"w": "2u", "l": "0.78u"})} | DRIVER_DEVICES
    resistors = {GATE_RESISTOR}
    for spec in map(sizes, BRIDGED_T + PI):
        for width, fingers in (spec["series"], spec["across"]):
            wanted[nmos_name(width, fingers)] = ("nmos", {"w": f"{width:g}u", "l": "0.13u", "ng": fingers})
        resistors |= {spec["arm"][:3], spec["shunt"][:3]}
        wanted |= {cap_name(cap): cap_request(cap) for cap in spec["caps"]}
    replica_spec = replica_sizes()
    wanted[nmos_name(*replica_spec["switch"])] = ("nmos", {"w": f"{replica_spec['switch'][0]:g}u", "l": "0.13u",
                                                          "ng": replica_spec["switch"][1]})
    resistors |= {replica_spec["sense"]} | {unit for stage in replica_spec["stages"] for unit in stage}
    for kind, width, length in resistors:
        wanted[resistor_name(kind, width, length)] = (kind, {"w": f"{width:g}u", "l": f"{length:g}u"})
    return wanted


def row(drawing, kit, groups, x, y, gap=UNIT_GAP):
    """Resistor units side by side with their low ends on y, a dummy at each end; returns each group's ends.

    Each dummy is shorted on itself and returned under the key None, so that the caller ties it to a net: a
    floating dummy leaves a node with no dc path, and every operating point of the extracted core then fails.
    """
    units = [(None, groups[0][0])] + [(key, device) for device, key, count in groups for _ in range(count)]
    units.append((None, groups[-1][0]))
    found = {key: [] for _, key, _ in groups} | {None: []}
    for key, device in units:
        resistor = Resistor(kit, device)
        low, high = resistor.place(drawing, x, y)
        if key is None:
            drawing.metal(1, Box(low.x0, low.y0, low.x0 + 0.3, high.y1))
        found[key].append((low, high))
        x += resistor.width + gap
    return found, x - gap


def series_chain(drawing, units, first_join=1):
    """Join units end to end, the first two at their high ends (first_join 1) or low ends (0); returns the free ends."""
    for index in range(len(units) - 1):
        side = first_join if index % 2 == 0 else 1 - first_join
        first, second = units[index][side], units[index + 1][side]
        drawing.metal(1, Box(first.x0, first.y0, second.x1, first.y1))
    last = 1 - first_join if len(units) % 2 == 0 else first_join
    return units[0][1 - first_join], units[-1][last]


def strap(drawing, ends, box):
    """A Metal2 strap over the given Metal1 ends, with vias where it covers them."""
    for end in ends:
        drawing.vias(1, Box(max(end.x0, box.x0), end.y0, min(end.x1, box.x1), end.y1))
    return drawing.metal(2, box)


def drop(drawing, end, y0):
    """A shunt end down to the switch across the halves, on Metal2."""
    return strap(drawing, [end], Box(end.cx - 0.4, y0 - 0.1, end.cx + 0.4, end.y1 + 0.05))


def extent(cell):
    """A device cell's outline over its shapes, its texts left out."""
    corners = [polygon.bounding_box() for polygon in cell.polygons]
    return Box(min(low[0] for low, _ in corners), min(low[1] for low, _ in corners),
               max(high[0] for _, high in corners), max(high[1] for _, high in corners))


def mim_outline(kit, cap, drop_x, y0, across):
    """Where a MIM's cell lies right of a shunt drop at drop_x: a cmim above y0, an rfcmim's guard ring down beside the
    switch across the halves (across: its outline about the drop) and clear of the ring's tie."""
    cell = kit[cap_name(cap)]
    own = extent(cell)
    if cap[0] == "cap_cmim":
        left, bottom = drop_x + 2.5 + own.x0, y0 + 0.5
    else:
        # the ring's Metal1 is cut where the Metal5 feed crosses it, so the tie stays below the feed
        feed = shapes(cell, MINUS_PIN)[0].y0 - own.y0
        left = drop_x + max(0.4, across.x1) + RING_CLEARANCE
        bottom = max(RING_FLOOR, y0 + RING_TIE[1] + 0.3 - feed)
    return Box(left, bottom, left + own.width, bottom + own.height)


def mim_row(kit, spec, y0):
    """The resistor row's line above the half's MIMs."""
    return max(mim_outline(kit, cap, 0, y0, spec["across_outline"]).y1 + MIM_ROW[cap[0]] for cap in spec["caps"])


def mim(drawing, kit, cap, bottom, top_strap, y0, across):
    """The MIM beside a shunt drop: bottom plate on the drop, top plate up to a Metal2 strap above the row.

    Returns the MIM's outline.
    """
    cell, where = kit[cap_name(cap)], mim_outline(kit, cap, bottom.cx, y0, across)
    own = extent(cell)
    if cap[0] == "cap_rfcmim":
        rf_mim(drawing, cell, where, bottom, top_strap)
        return where
    cap_x, cap_y = where.x0 - own.x0, where.y0 - own.y0
    plate = drawing.place(cell, cap_x, cap_y).at(shapes(cell, MIM)[0])
    tab = drawing.stack(Box(bottom.cx - 0.4, cap_y - 0.6, bottom.cx + 0.6, cap_y + 0.4), 2, 5)
    drawing.metal(5, Box(tab.x0, tab.y0, cap_x, tab.y1))
    top_x = cap_x + 0.82
    drawing.metal(6, Box(top_x - 0.82, cap_y, top_x + 0.82, top_strap.y1))
    drawing.metal(6, plate)
    mim_top_drop(drawing, Box(top_x - 0.82, top_strap.y1 - 1.64, top_x + 0.82, top_strap.y1))
    return where


def rf_mim(drawing, cell, where, bottom, top_strap):
    """The kit's RF MIM, flipped so that its Metal5 feed (MINUS) faces the drop and its TopMetal1 feed (PLUS) the far
    side."""
    own = extent(cell)
    placed = drawing.place(cell, where.x0 + own.x1, where.y0 - own.y0, flipped=True)
    plus, minus = placed.at(shapes(cell, PLUS_PIN)[0]), placed.at(shapes(cell, MINUS_PIN)[0])

    # bottom plate: Metal5 from the drop
    tab = drawing.stack(Box(bottom.x0, minus.y0, bottom.x1, minus.y1), 2, 5)
    drawing.metal(5, Box(tab.x0, minus.y0, minus.x1, minus.y1))

    # top plate: up from the feed, along to the strap where the strap ends short of it
    land = min(max(plus.cx, top_strap.x0 + 0.82), top_strap.x1 - 0.82)
    pad = Box(land - 0.82, top_strap.y1 - 1.64, land + 0.82, top_strap.y1)
    drawing.metal(6, Box(plus.x0, plus.y0, plus.x1, pad.y1))
    drawing.metal(6, Box(min(pad.x0, plus.x0), pad.y0, max(pad.x1, plus.x1), pad.y1))
    mim_top_drop(drawing, pad)


def tie_rings(drawing, rings, y0):
    """The guard rings to the VSS spine by one Metal1 strap just above the switches across the halves, broken inside
    each ring that it passes."""
    if not rings:
        return
    low, high = y0 + RING_TIE[0], y0 + RING_TIE[1]
    drawing.stack(Box(-1.5, low, -0.5, high), 1, 3)
    x = -1.5
    for ring in sorted(rings, key=lambda box: box.x0):
        drawing.metal(1, Box(x, low, ring.x0 + 1.0, high))
        x = ring.x1 - 1.0


def upper(half, kit, name, spec, row_top, row_end, strap_in, strap_out):
    """Series switch above the resistor row, the RF spines, and the hold and gate resistors on top."""
    series_switch = Switch(kit, f"{name}_series", nmos_name(*spec["series"]))
    switch_x = EDGE + 1.5 - series_switch.left
    width = max(row_end, switch_x + series_switch.left + series_switch.width) + EDGE + 1.0
    half.metal(2, Box(strap_out.x0, strap_out.y0, width - 1.5, strap_out.y1))
    gate = Resistor(kit, resistor_name(*GATE_RESISTOR))

    # series switch
    y_switch = row_top + 0.5 + series_switch.below
    placed = half.place(series_switch.cell, switch_x, y_switch)
    source, drain, gate_bar = placed.at(series_switch.source), placed.at(series_switch.drain), placed.at(series_switch.gate)
    y_top = drain.y1 + 1.5

    # spines: RF in and out of this half, GSER for both halves
    spine_in = half.metal(2, Box(0, strap_in.y0, 1.0, y_top + 0.5))
    half.metal(2, Box(0, strap_in.y0, strap_in.x0 + 0.1, strap_in.y1))
    half.metal(2, Box(0, source.y0, source.x0, source.y1))
    spine_out = half.metal(2, Box(width - 2.5, strap_out.y0, width - 1.5, drain.y1))
    half.metal(2, Box(drain.x1, drain.y0, width - 1.5, drain.y1))
    spine_gate = half.metal(3, Box(width - 1.0, -0.5, width, y_top + 0.5))

    # dc hold and gate resistor on top, away from the rf path
    hold_low, hold_high = gate.place(half, 2.0 + gate.length + 0.43, y_top, turned=True)
    half.metal(2, Box(0, hold_high.y0, hold_high.x1, hold_high.y1))
    half.vias(1, hold_high)
    tap_x = hold_low.x1 + 1.0
    half.place(kit["ptap"], tap_x, y_top - 0.15)
    half.metal(1, Box(hold_low.x0, hold_low.y0, tap_x + 1.0, hold_low.y1))
    hold_tap = half.stack(Box(tap_x + 0.7, y_top - 0.02, tap_x + 1.3, y_top + 0.54), 1, 3)

    # substrate ties joined in metal: the switch's taps, the hold's tap and the VSS spine on the left edge
    tap = placed.at(series_switch.tap)
    half.metal(1, Box(-1.5, tap.y0, max(tap.x1, hold_tap.x1), tap.y1))
    half.stack(Box(-1.5, tap.y0 - 0.05, -0.5, tap.y1 + 0.05), 1, 3)
    half.stack(Box(hold_tap.x0, tap.y0 - 0.05, hold_tap.x1, tap.y1 + 0.05), 1, 3)
    half.metal(3, Box(hold_tap.x0, tap.y0, hold_tap.x1, hold_tap.y1))
    spine_ground = half.metal(3, Box(-1.5, -0.5, -0.5, tap.y1 + 0.05))

    # series gate resistor, fed from the gate bar on Metal2
    gate_low, gate_high = gate.place(half, tap_x + 3.0 + gate.length + 0.43, y_top, turned=True)
    half.metal(1, Box(gate_bar.x0, gate_bar.y0, gate_bar.x0 + 0.3, y_top - 0.3))
    run = Box(gate_bar.x0, y_top - 0.9, gate_high.x1, y_top - 0.3)
    half.vias(1, Box(gate_bar.x0 - 0.05, run.y0, gate_bar.x0 + 0.35, run.y1))
    half.metal(2, run)
    half.metal(2, Box(gate_high.x0, run.y0, gate_high.x1, gate_high.y1))
    half.vias(1, gate_high)
    gser = half.stack(Box(gate_low.x0 - 0.05, gate_low.y0 - 0.05, gate_low.x1 + 0.35, gate_low.y1 + 0.05), 1, 3)
    half.metal(3, Box(gser.x0, gser.y0, width, gser.y1))
    return dict(spine_in=spine_in, spine_out=spine_out, spine_gate=spine_gate, spine_ground=spine_ground)


def bridged_t_half(kit, name, spec, y0):
    """The P half: series arm in, shunt arm, series arm out in one row; the MIM below it, the series switch above."""
    half = Drawing(f"{name}_half")
    arm = resistor_name(*spec["arm"][:3])
    shunt = resistor_name(*spec["shunt"][:3])
    y_row = mim_row(kit, spec, y0)
    groups, row_end = row(half, kit, [(arm, "in", spec["arm"][3]), (shunt, "shunt", spec["shunt"][3]),
                                      (arm, "out", spec["arm"][3])], EDGE, y_row)
    ins, outs, shunts = groups["in"], groups["out"], groups["shunt"]
    shunt_end, middle_end = series_chain(half, shunts)

    # middle node: every series arm's high end and the shunt arm's far end
    tops = [high for _, high in ins + outs]
    bridge = Box(ins[0][1].x0, min(top.y0 for top in tops) - 0.05, outs[-1][1].x1,
                 max(high.y1 for _, high in ins + outs + shunts) + 0.6)
    strap(half, tops, bridge)
    if middle_end.y0 > y_row:
        strap(half, [middle_end], bridge)
    else:
        strap(half, [middle_end], Box(middle_end.cx - 0.4, middle_end.y0 - 0.05, middle_end.cx + 0.4, bridge.y0 + 0.1))

    low_y = ins[0][0].y0
    strap_in = strap(half, [low for low, _ in ins], Box(ins[0][0].x0, low_y - 0.5, ins[-1][0].x1, low_y + 0.35))
    strap_out = strap(half, [low for low, _ in outs], Box(outs[0][0].x0, low_y - 0.5, outs[-1][0].x1, low_y + 0.35))
    cap = spec["caps"][0]
    outline = mim(half, kit, cap, drop(half, shunt_end, y0), bridge, y0, spec["across_outline"])
    tie_rings(half, [outline] if cap[0] == "cap_rfcmim" else [], y0)
    ports = upper(half, kit, name, spec, bridge.y1, max(row_end, outline.x1), strap_in, strap_out)
    for low, _ in groups[None]:
        half.vias(1, low)
    return half, ports | dict(across=[shunt_end.cx])


def pi_half(kit, name, spec, y0):
    """The P half: shunt arm at the input, series arm, shunt arm at the output in one row; MIMs below, switch above."""
    half = Drawing(f"{name}_half")
    arm = resistor_name(*spec["arm"][:3])
    shunt = resistor_name(*spec["shunt"][:3])
    caps, across = spec["caps"], spec["across_outline"]
    y_row = mim_row(kit, spec, y0)

    # a short row spreads its units so that the first switch across the halves, its gate resistor and its MIM clear
    # the last switch
    units = spec["shunt"][3] + spec["arm"][3]
    spread = max(spec["reach"], mim_outline(kit, caps[0], 0, y0, across).x1 - across.x0 + RING_CLEARANCE)
    gap = max(UNIT_GAP, spread / units - Resistor(kit, arm).width)
    groups, row_end = row(half, kit, [(shunt, "first", spec["shunt"][3]), (arm, "series", spec["arm"][3]),
                                      (shunt, "last", spec["shunt"][3])], EDGE, y_row, gap)
    first_shunt, first_in = series_chain(half, groups["first"])
    series_in, series_out = series_chain(half, groups["series"], first_join=0)
    last_shunt, last_out = series_chain(half, groups["last"])

    # rf nodes on the high ends
    top_y0 = series_in.y0 - 0.05
    top_y1 = max(high.y1 for units in groups.values() for _, high in units) + 0.6
    strap_in = strap(half, [first_in, series_in], Box(groups["first"][0][1].x0, top_y0, series_in.x1, top_y1))
    strap_out = strap(half, [series_out, last_out], Box(series_out.x0, top_y0, last_out.x1, top_y1))
    outlines = [mim(half, kit, cap, drop(half, shunt_end, y0), rf, y0, across)
                for cap, shunt_end, rf in zip(caps, (first_shunt, last_shunt), (strap_in, strap_out))]
    tie_rings(half, [outline for cap, outline in zip(caps, outlines) if cap[0] == "cap_rfcmim"], y0)
    # the cell reaches past the last switch across the halves and its gate resistor, which then stays clear of the spines
    reach = spec["reach"] - spec["across_width"] / 2
    row_end = max(row_end, last_shunt.cx + reach, outlines[-1].x1)
    ports = upper(half, kit, name, spec, top_y1, row_end, strap_in, strap_out)
    for _, high in groups[None]:
        half.vias(1, high)
    return half, ports | dict(across=[first_shunt.cx, last_shunt.cx])


def differential(kit, name, build, spec):
    """Both halves mirrored about the centre line, the switches across them on it, and the port labels."""
    cell = Drawing(name)
    across = Switch(kit, f"{name}_across", nmos_name(*spec["across"]), exit_right=True)
    finger = across.finger
    y0 = max(finger / 2 + across.below, across.above - finger / 2) + 0.6
    gate = Resistor(kit, resistor_name(*GATE_RESISTOR))
    reach = across.width + gate.length + ACROSS_CLEARANCE
    bound = across.cell.bounding_box()
    beside = Box(*bound[0], *bound[1]).moved(-across.width / 2 - across.left, -finger / 2)
    half, ports = build(kit, name, dict(spec, across_width=across.width, across_outline=beside, reach=reach), y0)
    cell.place(half.cell)
    cell.place(half.cell, mirror=True)

    # each switch across the halves: drain up to the P shunt end, source down to the N one, gate resistor beside it
    controls = []
    for shunt_x in ports["across"]:
        placed = cell.place(across.cell, shunt_x - across.width / 2 - across.left, -finger / 2)
        drain, source, gate_bar = placed.at(across.drain), placed.at(across.source), placed.at(across.gate)
        cell.metal(2, Box(shunt_x - 0.4, drain.y1 - 0.1, shunt_x + 0.4, y0))
        cell.metal(2, Box(shunt_x - 0.4, -y0, shunt_x + 0.4, source.y0 + 0.1))
        low, high = gate.place(cell, gate_bar.x1 + 1.5 + gate.length + 0.43, -0.25, turned=True)
        cell.metal(1, Box(gate_bar.x1 - 0.3, high.y0, gate_bar.x1, gate_bar.y1))
        cell.metal(1, Box(gate_bar.x1 - 0.3, high.y0, high.x1, high.y1))
        controls.append(low)
        tap = placed.at(across.tap)
        cell.metal(1, Box(-1.5, tap.y0, tap.x1, tap.y1))
        cell.stack(Box(-1.5, tap.y0 - 0.05, -0.5, tap.y1 + 0.05), 1, 3)
    if len(controls) > 1:
        ends = [cell.stack(Box(low.x0 - 0.05, low.y0 - 0.05, low.x1 + 0.35, low.y1 + 0.05), 1, 3) for low in controls]
        cell.metal(3, Box(ends[0].x0, ends[0].y0, ends[-1].x1, ends[0].y1))

    # port labels
    for text, box in (("INP", ports["spine_in"]), ("OUTP", ports["spine_out"])):
        cell.label(text, 2, box.cx, box.cy)
        cell.label(text.replace("P", "N"), 2, box.cx, -box.cy)
    cell.label("GSER", 3, ports["spine_gate"].cx, ports["spine_gate"].cy)
    cell.label("GSH", 1, controls[0].cx, controls[0].cy)
    cell.label("VSS", 3, ports["spine_ground"].cx, ports["spine_ground"].cy)
    cell.pins = dict(INP=ports["spine_in"], INN=ports["spine_in"].mirrored(), OUTP=ports["spine_out"],
                     OUTN=ports["spine_out"].mirrored(), GSER=ports["spine_gate"], GSH=controls[-1],
                     VSS=ports["spine_ground"])
    return cell


# switch driver
NWELL = (31, 0)
DRIVER_NMOS, DRIVER_PMOS, DRIVER_NTAP = nmos_name(0.5, 1), "pmos_1x1", "ntap1_2x1"

DRIVER_DEVICES = {
    DRIVER_NMOS: ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    DRIVER_PMOS: ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    # NBL.a: the ntap1 draws a buried layer that must be 1 um wide
    DRIVER_NTAP: ("ntap1", {"w": "2u", "l": "1u"}),
}

# rule spaces: Metal1, Activ, the ptap1's pSD to the nmos channel (pSD.j), the pmos pSD to the ntap1
M1_SPACE = 0.18
ACTIV_SPACE = 0.21
CHANNEL_SPACE = 0.35
PSD_SPACE = 0.48
DRIVER_EDGE = 0.45
# Metal1 over a gate contact, tall enough for the 0.09 um2 of M1.d
PAD = (0.26, 0.36)


def outline(cell, layer):
    found = shapes(cell, layer)
    return Box(min(box.x0 for box in found), min(box.y0 for box in found),
               max(box.x1 for box in found), max(box.y1 for box in found))


def inverters(cell, kit, count):
    """Inverters side by side: nmos over a VSS rail, pmos in one NWell under a RAIL rail, gates contacted between.

    Returns the gate pads, the output strips and both rails.
    """
    nmos, pmos, ptap, ntap = kit[DRIVER_NMOS], kit[DRIVER_PMOS], kit["ptap"], kit[DRIVER_NTAP]
    n_active, p_active = outline(nmos, ACTIV), outline(pmos, ACTIV)
    gate = shapes(nmos, GATPOLY)[0]
    source, drain = sorted({box.x0: box for box in shapes(nmos, METAL[1])}.values(), key=lambda box: box.x0)
    pitch = n_active.width + ACTIV_SPACE
    width = 2 * DRIVER_EDGE + (count - 1) * pitch + n_active.width

    # rows from the bottom: ptap1, nmos, gate pads, pmos, ntap1
    y_n = outline(ptap, ACTIV).height + CHANNEL_SPACE
    y_pad = y_n + n_active.height + M1_SPACE
    y_p = y_pad + PAD[1] + M1_SPACE
    y_tap = y_p + p_active.height + PSD_SPACE

    # rails
    x_ptap = (width - outline(ptap, ACTIV).width) / 2
    cell.place(ptap, x_ptap, 0)
    tap = outline(ptap, METAL[1])
    vss = cell.metal(1, Box(0, tap.y0, width, tap.y1))
    x_ntap = (width - outline(ntap, ACTIV).width) / 2
    cell.place(ntap, x_ntap, y_tap)
    tap = outline(ntap, METAL[1]).moved(x_ntap, y_tap)
    rail = cell.metal(1, Box(0, tap.y0, width, tap.y1))

    # inverters
    pads, drains = [], []
    for index in range(count):
        x = DRIVER_EDGE + index * pitch
        cell.place(nmos, x, y_n)
        cell.place(pmos, x, y_p)
        cell.box(GATPOLY, Box(x + gate.x0, y_n + n_active.height, x + gate.x1, y_p))
        right = x + drain.x0 - M1_SPACE
        pad = cell.metal(1, Box(right - PAD[0], y_pad, right, y_pad + PAD[1]))
        cell.box(CONT, Box(pad.cx - 0.08, pad.cy - 0.08, pad.cx + 0.08, pad.cy + 0.08))
        cell.box(GATPOLY, Box(pad.cx - 0.15, pad.cy - 0.15, x + gate.x1, pad.cy + 0.15))
        cell.metal(1, Box(x + source.x0, vss.y1 - 0.1, x + source.x1, y_n + n_active.height))
        cell.metal(1, Box(x + source.x0, y_p, x + source.x1, rail.y0 + 0.1))
        drains.append(cell.metal(1, Box(x + drain.x0, y_n, x + drain.x1, y_p + p_active.height)))
        pads.append(pad)

    # one NWell over every pmos and the ntap1
    wells = [outline(pmos, NWELL).moved(DRIVER_EDGE + index * pitch, y_p) for index in range(count)]
    wells.append(outline(ntap, NWELL).moved(x_ntap, y_tap))
    cell.box(NWELL, Box(min(box.x0 for box in wells), min(box.y0 for box in wells),
                        max(box.x1 for box in wells), max(box.y1 for box in wells)))
    return dict(pads=pads, drains=drains, rail=rail, vss=vss, p_middle=y_p + p_active.height / 2)


def att_drv(kit):
    """Two inverters, the first's output into the second's gate."""
    cell = Drawing("att_drv")
    found = inverters(cell, kit, 2)
    pads, drains, rail, vss = found["pads"], found["drains"], found["rail"], found["vss"]
    gser = cell.metal(1, Box(drains[0].x0, pads[0].y0, pads[1].x1, pads[0].y1))

    # port labels
    cell.pins = dict(ATT=pads[0], GSER=gser, GSH=drains[1], RAIL=rail, VSS=vss)
    cell.label("ATT", 1, pads[0].cx, pads[0].cy)
    cell.label("GSER", 1, (drains[0].x1 + pads[1].x0) / 2, gser.cy)
    cell.label("GSH", 1, drains[1].cx, found["p_middle"])
    cell.label("RAIL", 1, rail.cx, rail.cy)
    cell.label("VSS", 1, vss.cx, vss.cy)
    return cell


# replica: a slice of the series switches behind its reference, read at the switch's drain bus
REPLICA = "replica"
SENSE_GAP = 0.6
GATE_GAP = 1.5
REPLICA_PICTURE = 1600


def replica_sizes(text=None):
    """The replica's switch (w, fingers), its sense resistor, and its reference from REP_F to the drain as a list of
    stages in series, each a list of its units (kind, w, l) in parallel, all from circuits/replica.sp."""
    text = (ROOT / "circuits" / f"{REPLICA}.sp").read_text() if text is None else text
    found = schematic(REPLICA, text)
    nets = {}
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0] in found:
            nets[words[0]] = words[1:3]
    units = {name: nets[name] for name in found if name.startswith("xref")}
    stages, node = [], "rep_f"
    while units and node != "drain":
        stage = sorted(name for name, ends in units.items() if node in ends)
        following = {end for name in stage for end in units[name] if end != node}
        if not stage or len(following) != 1:
            raise SystemExit(f"layout: the replica's reference does not run in series stages from {node}")
        stages.append([(found[name][0], found[name][1]["w"], found[name][1]["l"]) for name in stage])
        units = {name: ends for name, ends in units.items() if name not in stage}
        node = following.pop()
    if node != "drain" or units:
        raise SystemExit("layout: the replica's reference does not join REP_F to the drain")
    switch = found["xm"][1]
    sense = found["xrs"]
    return dict(switch=(switch["w"], int(switch["ng"])), sense=(sense[0], sense[1]["w"], sense[1]["l"]), stages=stages)


def replica(kit):
    """The reference's units in one row; the switch, its gate resistor and its driver held on above the row."""
    cell = Drawing(REPLICA)
    spec = replica_sizes()
    stages = spec["stages"]

    # reference: each stage's units side by side, the stages joined in turn at their low and high ends
    groups = [(resistor_name(*unit), index, 1) for index, stage in enumerate(stages) for unit in stage]
    found, _ = row(cell, kit, groups, 0, 0)
    straps = []
    for node in range(len(stages) + 1):
        side = node % 2
        ends = [unit[side] for index in range(max(node - 1, 0), min(node + 1, len(stages))) for unit in found[index]]
        if node in (0, len(stages)):
            ends.append(found[None][0 if node == 0 else -1][side])
        x0, x1 = min(end.x0 for end in ends), max(end.x1 for end in ends)
        y0, y1 = min(end.y0 for end in ends), max(end.y1 for end in ends)
        straps.append(strap(cell, ends, Box(x0, y0 - 0.05, x1, y1 + 0.6) if side else Box(x0, y0 - 0.5, x1, y1 + 0.05)))
    row_top = max(box.y1 for box in straps)

    # switch over the row's drain end, its drain bus down to the reference's last strap on Metal3
    switch = Switch(kit, f"{REPLICA}_switch", nmos_name(*spec["switch"]))
    last = straps[-1]
    placed = cell.place(switch.cell, last.x1 - switch.drain.x1, row_top + 0.5 + switch.below)
    drain, gate_bar, tap = placed.at(switch.drain), placed.at(switch.gate), placed.at(switch.tap)
    source = placed.at(switch.source)
    jumper = cell.metal(3, Box(last.x1 - 1.0, last.y0, last.x1, drain.y1))
    cell.vias(2, Box(jumper.x0, last.y0, jumper.x1, last.y1))
    cell.vias(2, Box(jumper.x0, drain.y0, jumper.x1, drain.y1))

    # sources to the switch's substrate taps
    cell.metal(2, Box(tap.x0, tap.y0, tap.x1, source.y0 + 0.1))
    cell.vias(1, tap)

    # sense resistor standing on the drain bus
    sense = Resistor(kit, resistor_name(*spec["sense"]))
    sense_low, sense_high = sense.place(cell, drain.cx - sense.width / 2, drain.y1 + SENSE_GAP)
    cell.metal(1, Box(sense_low.x0, drain.y1 - 0.45, sense_low.x1, sense_low.y1))
    cell.vias(1, Box(sense_low.x0, drain.y1 - 0.45, sense_low.x1, drain.y1 - 0.05))

    # driver held on: its gate on VSS, its rails level with the switch's taps
    driver = Drawing(f"{REPLICA}_drv")
    inverter = inverters(driver, kit, 1)
    pad, output, vss = inverter["pads"][0], inverter["drains"][0], inverter["vss"]
    driver.metal(1, Box(pad.x0, vss.y1 - 0.1, pad.x1, pad.y1))

    # gate resistor between the driver's output and the gate bar
    gate = Resistor(kit, resistor_name(*GATE_RESISTOR))
    y_driver = tap.y0 - vss.y0
    y_gate = y_driver + output.cy - (gate.low.x0 + gate.low.x1) / 2
    gate_low, gate_high = gate.place(cell, gate_bar.x0 + 0.3 + gate.low.y0, y_gate, turned=True)
    cell.metal(1, Box(gate_bar.x0, gate_low.y0, gate_bar.x0 + 0.3, gate_bar.y1))
    x_driver = gate_high.x0 - GATE_GAP - output.x1
    driven = cell.place(driver.cell, x_driver, y_driver)
    output, rail, vss = driven.at(output), driven.at(inverter["rail"]), driven.at(vss)
    cell.metal(1, Box(output.x0, gate_high.y0, gate_high.x1, gate_high.y1))
    cell.metal(1, Box(vss.x0, tap.y0, tap.x1, tap.y1))

    # port labels
    cell.label("REP_F", 2, straps[0].cx, straps[0].cy)
    cell.label("REP_S", 1, sense_high.cx, sense_high.cy)
    cell.label("RAIL", 1, rail.cx, rail.cy)
    cell.label("VSS", 1, (vss.x1 + tap.x0) / 2, tap.cy)
    return cell


# cores: cells in signal order, each with the bit that drives it
ORDER = [("att_bt05", 0), ("att_bt4", 3), ("att_pi8", 4), ("att_bt2", 2), ("att_bt1", 1)]
ORDER6 = [("att_bt05", 0), ("att_bt4", 3), ("att_pi8", 4), ("att_pi16", 5), ("att_bt2", 2), ("att_bt1", 1)]
DRIVER_GAP = 2.0
STAGE_GAP = 6.0


def atten_core(cells, driver, order=ORDER, name="atten_core"):
    """The cells side by side on one centre line, a driver right of each, RAIL and VSS buses above and below."""
    core = Drawing(name)
    bounds = [cells[cell].cell.bounding_box() for cell, _ in order]
    top, bottom = max(box[1][1] for box in bounds) + 3.0, min(box[0][1] for box in bounds) - 3.0
    (_, _), (driver_width, driver_height) = driver.cell.bounding_box()
    x = 0.0
    for stage, ((cell_name, bit), bound) in enumerate(zip(order, bounds)):
        cell = cells[cell_name]
        offset = x - bound[0][0]
        core.place(cell.cell, offset)
        pins = {key: box.moved(offset, 0) for key, box in cell.pins.items()}
        for port, key in (("A", "INP"), ("A", "INN"), ("B", "OUTP"), ("B", "OUTN")):
            core.label(f"{port}{stage}{key[-1]}", 2, pins[key].cx, pins[key].cy)
        right = offset + bound[1][0]

        # driver, flipped so that its outputs face the cell
        placed = core.place(driver.cell, right + DRIVER_GAP + driver_width, -driver_height / 2, flipped=True)
        drive = {key: placed.at(box) for key, box in driver.pins.items()}
        gsh, strip = pins["GSH"], drive["GSH"]
        column = strip.x0 - 0.6
        level = drive["GSER"].cy
        core.metal(1, Box(gsh.x0, gsh.y0, column + 0.3, gsh.y1))
        core.metal(1, Box(column, min(gsh.y0, level - 0.13), column + 0.3, max(gsh.y1, level + 0.13)))
        core.metal(1, Box(column, level - 0.13, strip.x1, level + 0.13))
        # the Metal2 run stops short of the driver's ATT column, which Metal2 spaces wider than Metal1
        gser = drive["GSER"]
        gser = Box(gser.x0, gser.y0, gser.x1 - 0.1, gser.y1)
        core.vias(1, gser)
        core.metal(2, Box(pins["GSER"].x0, gser.y0, gser.x1, gser.y1))
        core.vias(2, Box(pins["GSER"].x0, gser.y0 - 0.1, pins["GSER"].x1, gser.y1 + 0.1))
        core.metal(2, Box(pins["GSER"].x0, gser.y0 - 0.1, pins["GSER"].x1, gser.y1 + 0.1))

        # control input down to the lower edge
        att = drive["ATT"]
        core.vias(1, att)
        core.metal(2, Box(att.x0 - 0.05, bottom - 3.0, att.x1 + 0.05, att.y1))
        core.label(f"ATT{bit}", 2, att.cx, bottom - 2.5)

        # supplies: the driver's RAIL up, its VSS and the cell's VSS spine down
        rail = drive["RAIL"]
        landing = core.stack(Box(rail.x1 - 0.6, rail.y0, rail.x1, rail.y1 + 0.1), 1, 3)
        core.metal(3, Box(landing.x0, landing.y0, landing.x1, top + 1.0))
        ground = drive["VSS"]
        landing = core.stack(Box(ground.x0, ground.y0 - 0.1, ground.x0 + 0.6, ground.y1), 1, 3)
        core.metal(3, Box(landing.x0, bottom - 1.0, landing.x1, landing.y1))
        spine = pins["VSS"]
        core.metal(3, Box(spine.x0, bottom - 1.0, spine.x1, spine.y0 + 0.1))
        x = right + DRIVER_GAP + driver_width + STAGE_GAP

    rail_bus = core.metal(3, Box(-2.0, top, x, top + 1.0))
    ground_bus = core.metal(3, Box(-2.0, bottom - 1.0, x, bottom))
    core.label("RAIL", 3, rail_bus.cx, rail_bus.cy)
    core.label("VSS", 3, ground_bus.cx, ground_bus.cy)
    return core


def library(cells):
    found = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        for each in [cell, *cell.dependencies(True)]:
            if each not in found.cells:
                found.add(each)
    return found


def picture(name, out, width=1600):
    Path(out).unlink(missing_ok=True)
    klayout("picture.py", out, f"draw {out}", gds=f"{BUILD / name}.gds", lyp=KLAYOUT_TECH / "tech" / "sg13g2.lyp", out=out,
            width=width)


def main(arguments):
    kit = Kit(requests())
    cells = {name: differential(kit, name, bridged_t_half if name in BRIDGED_T else pi_half, sizes(name))
             for name in BRIDGED_T + PI}
    cells["att_drv"] = att_drv(kit)
    cells[REPLICA] = replica(kit)
    for name, cell in cells.items():
        library([cell.cell]).write_gds(str(BUILD / f"{name}.gds"))
    library([atten_core(cells, cells["att_drv"]).cell]).write_gds(str(BUILD / "atten_core.gds"))
    library([atten_core(cells, cells["att_drv"], ORDER6, "atten_core6").cell]).write_gds(str(BUILD / "atten_core6.gds"))
    print(f"layout: {len(cells)} cells, atten_core and atten_core6 in {BUILD}")
    if arguments[:1] == ["--picture"]:
        picture("atten_core", arguments[1])
        print(f"layout: {arguments[1]}")
        # the replica's picture beside the core's
        out = Path(arguments[1]).parent / f"{REPLICA}_layout.png"
        picture(REPLICA, out, REPLICA_PICTURE)
        print(f"layout: {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
