import re
import sys

from draw import BUILD, CONT, GATPOLY, METAL, NWELL, ROOT, Box, Drawing, Kit, library, outline, picture, shapes

ACTIVE = (1, 0)
TRACK = 0.5
SPINE = 1.0


def size(cell, instance):
    """w and l in um and the finger count of one MOS instance in a schematic of circuits/."""
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    found = re.search(rf"^{instance}\s.*$", text, re.M | re.I)
    if not found:
        raise SystemExit(f"layout: circuits/{cell}.sp holds no {instance}")
    values = dict(re.findall(r"\b(w|l|ng)=([\d.]+)", found[0]))
    return float(values["w"]), float(values["l"]), int(values.get("ng", 1))


def active_width(length, fingers):
    # the kit's pmosHV: 0.34 um of diffusion at each end and 0.38 um between fingers
    return fingers * length + (fingers - 1) * 0.38 + 0.68


# npn array: A at every third place of a 12 by 12 core, a ring of dummies around it
NPN_CORE = 12
NPN_A = (1, 4, 7, 10)
STRAP = (1.4, 0.36)
# each net's Metal2 track above a row, and its spine's place right of the array
NPN_NETS = {"C2": (2.0, 1), "A": (3.0, 2), "DUM": (4.0, 3)}

# input pair: units of two fingers about one drain; a dummy, 10 units of INN (A) and 12 of INP (B) mirrored about
# the middle, a dummy
PAIR_HALF = "BABABABABAB"
PAIR_ORDER = "D" + PAIR_HALF[::-1] + PAIR_HALF + "D"
PAIR_W, PAIR_L, PAIR_NG = size("gen_pair", "xm1")
PAIR_PITCH = active_width(PAIR_L, 2) + 0.34
PAIR_LENGTH = (len(PAIR_ORDER) - 1) * PAIR_PITCH + active_width(PAIR_L, 2) + 0.4
# Metal2 buses: the gates' below the row, the drains' over its top; the well tap over them is T
PAIR_GATES = {"INN": -1.6, "INP": -2.6}
PAIR_DRAINS = {"X1": 0.8, "X2": 1.8}
PAIR_NETS = {"A": ("INN", "X1"), "B": ("INP", "X2")}
PAIR_TAP = 3.0
PAIR_SUBSTRATE = -4.0

# DAC mirror: one unit in a 9 by 9 core, each code bit placed about the middle, a ring of dummies around it
MIRROR_CORE = 9
MIRROR_BITS = {
    "D0": [(4, 4)],
    "D1": [(2, 4), (6, 4)],
    "D2": [(4, 2), (4, 6), (2, 2), (6, 6)],
    "D3": [(1, 1), (7, 7), (1, 7), (7, 1), (2, 6), (6, 2), (0, 4), (8, 4)],
}
MIRROR_NETS = ("GP", "VG", "D0", "D1", "D2", "D3")
MIRROR_W, MIRROR_L, _ = size("gen_mirror", "xmf_01")
MIRROR_PITCH = active_width(MIRROR_L, 1) + 0.32
MIRROR_LENGTH = (MIRROR_CORE + 1) * MIRROR_PITCH + active_width(MIRROR_L, 1) + 0.4
MIRROR_TAP = -1.9
# Metal2 tracks above each row, the gate's first: the first's height over the active, and their pitch
MIRROR_TRACK = (1.0, 0.8)

GENERATOR_DEVICES = {
    "npn": ("npn13G2", {"Nx": 1}),
    "gen_ptap": ("ptap1", {"w": "2u", "l": "0.78u"}),
    "pair_unit": ("pmosHV", {"w": f"{2 * PAIR_W / PAIR_NG:g}u", "l": f"{PAIR_L:g}u", "ng": 2}),
    # NBL.a: the ntap1 draws a buried layer that must be 1 um wide
    "pair_tap": ("ntap1", {"w": f"{PAIR_LENGTH:g}u", "l": "1u"}),
    "pair_ptap": ("ptap1", {"w": f"{PAIR_LENGTH:g}u", "l": "0.78u"}),
    "mirror_unit": ("pmosHV", {"w": f"{MIRROR_W:g}u", "l": f"{MIRROR_L:g}u", "ng": 1}),
    "mirror_tap": ("ntap1", {"w": f"{MIRROR_LENGTH:g}u", "l": "1u"}),
    "mirror_ptap": ("ptap1", {"w": f"{MIRROR_LENGTH:g}u", "l": "0.78u"}),
}


def npn_kind(row, column):
    """A, C2 or DUM for a dummy, counting the dummy ring in."""
    inner = [row - 1, column - 1]
    if not all(0 <= index < NPN_CORE for index in inner):
        return "DUM"
    return "A" if inner[0] in NPN_A and inner[1] in NPN_A else "C2"


def gen_npn(kit):
    """The npn13G2 pair, A common-centroid among C2, each unit diode-connected with its emitter on VSS."""
    cell = Drawing("gen_npn")
    npn = kit["npn"]
    ring = outline(npn, ACTIVE)
    m1 = sorted(shapes(npn, METAL[1]), key=lambda box: box.y0)
    base, collector = m1[0], m1[-1]
    emitter = shapes(npn, METAL[2])[0]
    pitch_x, pitch_y = ring.width, ring.height
    count = NPN_CORE + 2
    left, right = -pitch_x / 2, (count - 0.5) * pitch_x

    # units: base and collector strapped beside the emitter and up to their net's track, emitters to a VSS strip
    tracks = {net: [] for net in NPN_NETS}
    for row in range(count):
        y = row * pitch_y
        kinds = [npn_kind(row, column) for column in range(count)]
        for column, kind in enumerate(kinds):
            x = column * pitch_x
            cell.place(npn, x, y)
            sx0, sx1 = x + STRAP[0], x + STRAP[0] + STRAP[1]
            track_y = y + NPN_NETS[kind][0]
            cell.metal(1, Box(x + base.x1 - 0.1, y + base.y0, sx1, y + base.y1))
            cell.metal(1, Box(x + collector.x1 - 0.1, y + collector.y0, sx1, y + collector.y1))
            cell.metal(1, Box(sx0, y + base.y0, sx1, track_y + TRACK))
            cell.vias(1, Box(sx0, track_y, sx1, track_y + TRACK))
            cell.vias(2, Box(x + emitter.x0, y - 0.6, x + emitter.x1, y + 0.6))
        cell.metal(3, Box(left - 2 * SPINE, y - 0.6, right, y + 0.6))
        for net, (offset, place) in NPN_NETS.items():
            if net in kinds:
                tracks[net].append(cell.metal(2, Box(left, y + offset, right + 2 * place * SPINE, y + offset + TRACK)))

    # spines: VSS on the left, the diode nets on the right
    low, high = -pitch_y / 2, max(track.y1 for found in tracks.values() for track in found)
    vss = cell.metal(3, Box(left - 2 * SPINE, low, left - SPINE, high))
    spines = {}
    for net, (_, place) in NPN_NETS.items():
        x0 = right + (2 * place - 1) * SPINE
        spines[net] = cell.metal(3, Box(x0, low, x0 + SPINE, high))
        for track in tracks[net]:
            cell.vias(2, Box(x0, track.y0, x0 + SPINE, track.y1))

    # substrate ties under the VSS spine
    tap = kit["gen_ptap"]
    tap_box = outline(tap, ACTIVE)
    x_tap = vss.x0 - 0.6
    for row in range(count):
        y = row * pitch_y - tap_box.height / 2
        cell.place(tap, x_tap, y)
        cell.stack(Box(x_tap + 0.1, y + 0.14, x_tap + tap_box.width - 0.1, y + 0.64), 1, 3)

    for name, box in (("VSS", vss), *spines.items()):
        cell.label(name, 3, box.cx, box.cy)
    return cell


def gen_pair(kit):
    """The op-amp's PMOS input pair in one interdigitated row, sources and bulk on T, a dummy at each end."""
    cell = Drawing("gen_pair")
    unit = kit["pair_unit"]
    active = max(shapes(unit, ACTIVE), key=lambda box: box.width * box.height)
    gates = shapes(unit, GATPOLY)
    source_left, drain, source_right = sorted(shapes(unit, METAL[1]), key=lambda box: box.x0)
    buses = {net: Box(-0.6, y, PAIR_LENGTH, y + TRACK) for net, y in PAIR_GATES.items()}
    buses |= {net: Box(-0.6, active.y1 + y, PAIR_LENGTH, active.y1 + y + TRACK) for net, y in PAIR_DRAINS.items()}
    tap = kit["pair_tap"]
    cell.place(tap, -0.2, active.y1 + PAIR_TAP)
    strap = outline(tap, METAL[1]).moved(-0.2, active.y1 + PAIR_TAP)

    for index, kind in enumerate(PAIR_ORDER):
        x = index * PAIR_PITCH
        cell.place(unit, x)

        # both gates joined by a poly bar below the row, contacted under the drain
        mid = x + drain.cx
        cell.box(GATPOLY, Box(x + gates[0].x0, -0.7, x + gates[-1].x1, gates[0].y0))
        cell.box(CONT, Box(mid - 0.08, -0.52, mid + 0.08, -0.36))
        pad = cell.metal(1, Box(mid - 0.18, -0.62, mid + 0.18, -0.26))

        # sources up to the well tap, which is T
        for source in (source_left, source_right):
            cell.metal(1, Box(x + source.x0, active.y1, x + source.x1, strap.y0 + 0.1))
        if kind == "D":
            cell.metal(1, Box(x + source_left.x0, pad.y0, pad.x1, pad.y1))
            cell.metal(1, Box(x + source_left.x0, pad.y0, x + source_left.x1, active.y0))
            cell.metal(1, Box(x + source_left.x0, active.y1 + 0.3, x + source_right.x1, active.y1 + 0.6))
            cell.metal(1, Box(x + drain.x0, active.y1, x + drain.x1, active.y1 + 0.6))
            continue
        gate_bus, drain_bus = (buses[net] for net in PAIR_NETS[kind])
        cell.metal(1, Box(pad.x0, gate_bus.y0, pad.x1, pad.y1))
        cell.vias(1, Box(pad.x0, gate_bus.y0, pad.x1, gate_bus.y1))
        cell.metal(1, Box(x + drain.x0, active.y1, x + drain.x1, drain_bus.y1))
        cell.vias(1, cell.metal(1, Box(mid - 0.18, drain_bus.y0, mid + 0.18, drain_bus.y1)))

    # one well over the row and its tap, and a substrate tie below the gate buses
    cell.box(NWELL, Box(-0.62, -0.62, (len(PAIR_ORDER) - 1) * PAIR_PITCH + outline(unit, NWELL).x1,
                        outline(tap, NWELL).moved(-0.2, active.y1 + PAIR_TAP).y1))
    cell.place(kit["pair_ptap"], -0.2, PAIR_SUBSTRATE)
    ground = outline(kit["pair_ptap"], METAL[1]).moved(-0.2, PAIR_SUBSTRATE)

    for net, bus in buses.items():
        cell.metal(2, bus)
        cell.label(net, 2, bus.cx, bus.cy)
    cell.label("T", 1, strap.cx, strap.cy)
    cell.label("VSS", 1, ground.cx, ground.cy)
    return cell


def mirror_kind(row, column):
    """The drain net of one place, counting the dummy ring in; None for a dummy."""
    inner = (row - 1, column - 1)
    if not all(0 <= index < MIRROR_CORE for index in inner):
        return None
    return next((net for net, places in MIRROR_BITS.items() if inner in places), "VG")


def gen_mirror(kit):
    """The DAC's mirror: 66 fixed units and 15 code units of one size, sources on VDDA, gates on GP."""
    cell = Drawing("gen_mirror")
    unit, tap = kit["mirror_unit"], kit["mirror_tap"]
    active = max(shapes(unit, ACTIVE), key=lambda box: box.width * box.height)
    gate = shapes(unit, GATPOLY)[0]
    source, drain = sorted(shapes(unit, METAL[1]), key=lambda box: box.x0)
    count = MIRROR_CORE + 2
    kinds = [[mirror_kind(row, column) for column in range(count)] for row in range(count)]
    nets = [["GP"] + [net for net in MIRROR_NETS[1:] if net in row] if any(row) else [] for row in kinds]
    # the row's tracks, and the next row's well tap above them
    pitch_y = active.y1 + MIRROR_TRACK[0] + (max(map(len, nets)) - 1) * MIRROR_TRACK[1] + TRACK + 0.3 - MIRROR_TAP
    left, right = -0.8, count * MIRROR_PITCH
    tracks = {net: [] for net in MIRROR_NETS}
    straps = []

    for row in range(count):
        y = row * pitch_y
        levels = {net: y + active.y1 + MIRROR_TRACK[0] + index * MIRROR_TRACK[1] for index, net in enumerate(nets[row])}

        # well tap under the row: the VDDA strap
        cell.place(tap, -0.2, y + MIRROR_TAP)
        strap = outline(tap, METAL[1]).moved(-0.2, y + MIRROR_TAP)
        straps.append(strap)

        # units: source down to the strap, gate contacted above the channel, drain up to its track
        for column, kind in enumerate(kinds[row]):
            x = column * MIRROR_PITCH
            cell.place(unit, x, y)
            mid = x + gate.cx
            cell.box(GATPOLY, Box(mid - 0.2, y + gate.y1 - 0.05, mid + 0.2, y + active.y1 + 0.65))
            cell.box(CONT, Box(mid - 0.08, y + active.y1 + 0.33, mid + 0.08, y + active.y1 + 0.49))
            pad = cell.metal(1, Box(mid - 0.18, y + active.y1 + 0.23, mid + 0.18, y + active.y1 + 0.59))
            cell.metal(1, Box(x + source.x0, strap.y1 - 0.1, x + source.x1, y + active.y0))
            if kind is None:
                cell.metal(1, Box(x + drain.x0, strap.y1 - 0.1, x + drain.x1, y + active.y0))
                cell.metal(1, Box(pad.x0, strap.y1 - 0.1, pad.x1, pad.y1))
                continue
            cell.metal(1, Box(pad.x0, pad.y0, pad.x1, levels["GP"] + TRACK))
            cell.vias(1, Box(pad.x0, levels["GP"], pad.x1, levels["GP"] + TRACK))
            level = levels[kind]
            cell.metal(1, Box(x + drain.x0, y + active.y1, x + drain.x1, level + TRACK))
            cell.vias(1, cell.metal(1, Box(x + drain.cx - 0.18, level, x + drain.cx + 0.18, level + TRACK)))
        for net, level in levels.items():
            place = MIRROR_NETS.index(net) + 1
            tracks[net].append(cell.metal(2, Box(left, level, right + 2 * place * SPINE, level + TRACK)))

    # one well over every row and its tap
    cell.box(NWELL, Box(-0.82, MIRROR_TAP - 0.24, (count - 1) * MIRROR_PITCH + outline(unit, NWELL).x1,
                        (count - 1) * pitch_y + outline(unit, NWELL).y1))

    # spines: VDDA on the left, the gate and drain nets on the right
    low, high = MIRROR_TAP, max(track.y1 for found in tracks.values() for track in found)
    vdda = cell.metal(2, Box(left - 2 * SPINE, low, left - SPINE, (count - 1) * pitch_y))
    for strap in straps:
        cell.metal(1, Box(vdda.x0, strap.y0, strap.x1, strap.y1))
        cell.vias(1, Box(vdda.x0, strap.y0, vdda.x1, strap.y1))
    spines = {}
    for place, net in enumerate(MIRROR_NETS, 1):
        x0 = right + (2 * place - 1) * SPINE
        spines[net] = cell.metal(3, Box(x0, low, x0 + SPINE, high))
        for track in tracks[net]:
            cell.vias(2, Box(x0, track.y0, x0 + SPINE, track.y1))

    # substrate tie below the array
    y_ground = MIRROR_TAP - 2.0
    cell.place(kit["mirror_ptap"], -0.2, y_ground)
    ground = outline(kit["mirror_ptap"], METAL[1]).moved(-0.2, y_ground)

    for net, spine in spines.items():
        cell.label(net, 3, spine.cx, spine.cy)
    cell.label("VDDA", 2, vdda.cx, vdda.cy)
    cell.label("VSS", 1, ground.cx, ground.cy)
    return cell


# each cell's drawing function, and the width of its picture in pixels, which keeps each file under 200 kB
CELLS = {"gen_npn": (gen_npn, 800), "gen_pair": (gen_pair, 1200), "gen_mirror": (gen_mirror, 800)}


def main(arguments):
    kit = Kit(GENERATOR_DEVICES)
    for name, (draw, _) in CELLS.items():
        library([draw(kit).cell]).write_gds(str(BUILD / f"{name}.gds"))
    print(f"layout: {', '.join(CELLS)} in {BUILD}")
    if arguments[:1] == ["--picture"]:
        for name, (_, width) in CELLS.items():
            out = f"{arguments[1]}/{name}_layout.png"
            picture(name, out, width)
            print(f"layout: {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
