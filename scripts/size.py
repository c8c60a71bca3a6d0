import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verta import kit

FOLDER = kit.ROOT / "build" / "size"
OUTPUT = kit.ROOT / "doc" / "sizing.md"

CORNERS = ("tt", "slow", "fast")
TEMPS = (-45, 27, 85)
LINE_TEMPS = (-45, -25, 0, 27, 50, 85)
WIDTHS = (10, 40, 160)
FINGER = 2.0
LENGTH = 0.13
RAIL = 0.95
VDS = 0.01
FREQUENCY = 28.5e9
GATES = np.round(np.arange(0.75, 1.2001, 0.005), 4)

REPLICA_CURRENT = 1e-3

# ratio-setting resistors of each cell, as drawn in circuits/: (kind, w, l in um, units in series, in parallel)
CELLS = {
    "att_bt05": {"series arm": ("rsil", 5, 0.5, 1, 1), "shunt arm": ("rppd", 2, 2.455, 1, 1), "instances": 6},
    "att_bt1": {"series arm": ("rsil", 5.38, 0.5, 1, 1), "shunt arm": ("rppd", 3.75, 0.5, 2, 1), "instances": 8},
    "att_bt2": {"series arm": ("rppd", 5, 0.5, 1, 7), "shunt arm": ("rppd", 5, 0.5, 3, 1), "instances": 34},
    "att_bt4": {"series arm": ("rppd", 7, 0.5, 1, 3), "shunt arm": ("rppd", 6.73, 0.5, 2, 1), "instances": 16},
    "att_pi8": {"series arm": ("rppd", 14, 0.5, 2, 1), "shunt arm": ("rppd", 14, 0.5, 3, 1), "instances": 16},
    "att_pi16": {"series arm": ("rppd", 7.8, 0.5, 4, 1), "shunt arm": ("rppd", 7.8, 0.5, 1, 1), "instances": 12},
}
# sheet (ohm/sq), width offset (um) and end resistance (ohm·um) at the typical corner, from the kit's models
SHEET = {"rppd": (260.0, 0.006, 35.0), "rsil": (7.0, 0.01, 4.5)}


def junction(width, fingers, outer=0.34, inner=0.38):
    """Source and drain areas (um2) and perimeters (um) of a multi-finger device, as the kit computes them."""
    finger = width / fingers
    if fingers % 2 == 0:
        source = finger * (2 * outer + (fingers - 2) / 2 * inner)
        drain = finger * inner / 2 * fingers
        source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * outer + (fingers - 2) / 2 * inner)
        drain_perimeter = (finger + inner) * fingers
    else:
        source = drain = finger * (outer + (fingers - 1) / 2 * inner)
        source_perimeter = drain_perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + outer + (fingers - 1) / 2 * inner)
    return source, drain, source_perimeter, drain_perimeter


def device(name, drain, gate, source, width):
    fingers = max(1, int(round(width / FINGER)))
    source_area, drain_area, source_perimeter, drain_perimeter = junction(width, fingers)
    return (f"x{name} {drain} {gate} {source} 0 sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={fingers} "
            f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u\n")


def switch_deck(corner, temp):
    lines = [f"* switch sizing {corner} {temp}\n", kit.header(corner, temp=temp)]
    for index, width in enumerate(WIDTHS):
        lines.append(device(f"m{index}", f"d{index}", f"g{index}", f"s{index}", width))
        lines.append(f"xrg{index} g{index} gate 0 rppd w=0.5u l=19u\n")
        lines.append(f"vd{index} d{index} 0 dc {VDS} ac 1\n")
        lines.append(f"vs{index} s{index} 0 dc 0\n")
    lines.append(f"vg gate 0 dc {RAIL}\n")
    ron = " ".join(f"ron{index}" for index in range(len(WIDTHS)))
    lets = "\n".join(f"let ron{index} = {VDS}/(-i(vd{index}))" for index in range(len(WIDTHS)))
    currents = " ".join(f"i(vd{index}) i(vs{index})" for index in range(len(WIDTHS)))
    lines.append(f""".control
dc vg {GATES[0]} {GATES[-1]} 0.005
{lets}
wrdata ron.txt {ron}
alter vg dc=0
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
wrdata off.txt {currents}
.endc
.end
""")
    return "".join(lines)


def read_columns(path, count):
    """Columns of an ngspice wrdata file, each vector's scale column dropped."""
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape[1] % count:
        raise kit.KitError(f"{path} does not hold {count} vectors")
    step = data.shape[1] // count
    return data[:, 0], [data[:, index * step + 1: (index + 1) * step] for index in range(count)]


def characterise(corner, temp):
    folder = FOLDER / f"switch_{corner}_{temp}"
    kit.run(switch_deck(corner, temp), folder)
    gates, columns = read_columns(folder / "ron.txt", len(WIDTHS))
    if not np.allclose(gates, GATES, atol=1e-6):
        raise kit.KitError(f"{folder}/ron.txt does not hold the gate sweep")
    ron = np.array([column[:, 0] for column in columns])
    _, currents = read_columns(folder / "off.txt", 2 * len(WIDTHS))
    omega = 2 * np.pi * FREQUENCY
    off = []
    for index in range(len(WIDTHS)):
        drain = -(currents[2 * index][0, 0] + 1j * currents[2 * index][0, 1])
        source = currents[2 * index + 1][0, 0] + 1j * currents[2 * index + 1][0, 1]
        coupling = source.imag / omega
        off.append((coupling, drain.imag / omega - coupling))
    return ron, np.array(off)


def network_lines(name, kind, width, length, series, parallel):
    nodes = [f"{name}_0"] + [f"{name}_{index}" for index in range(1, series)] + ["0"]
    lines = [f"x{name}_{index}_{branch} {nodes[index]} {nodes[index + 1]} 0 {kind} w={width:g}u l={length:.4g}u\n"
             for index in range(series) for branch in range(parallel)]
    return lines + [f"i{name} 0 {name}_0 dc 1m\n"]


def single_length(kind, width, value):
    """Length of one resistor of the given value and width, from the kit's sheet and end resistance."""
    sheet, offset, end = SHEET[kind]
    length = (value - 2 * end / width) * (width + offset) / sheet
    if length <= 0:
        raise kit.KitError(f"{value:.1f} ohm of {kind} cannot be drawn {width:g} um wide")
    return length


def count_instances(cell, arms):
    """Resistor instances in the cell file with the geometry of its ratio-setting resistors."""
    text = (kit.ROOT / "circuits" / f"{cell}.sp").read_text().lower()
    found = 0
    for kind, width, length in {arm[:3] for arm in arms}:
        pattern = rf"^x\S+\s+\S+\s+\S+\s+\S+\s+{kind}\s+w={width:g}u\s+l={length:g}u\s*$"
        found += len(re.findall(pattern, text, re.M))
    return found


def switches(cell):
    """Name, width and fingers of each sg13_lv_nmos in a cell file."""
    text = (kit.ROOT / "circuits" / f"{cell}.sp").read_text()
    found = re.findall(r"^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=([\d.]+)u\s+l=[\d.]+u\s+ng=(\d+)", text, re.M)
    if not found:
        raise kit.KitError(f"circuits/{cell}.sp holds no sg13_lv_nmos switch")
    return [(name, float(width), int(fingers)) for name, width, fingers in found]


def resistor_deck(corner, temp, names):
    lines = [f"* resistor ratios {corner} {temp}\n", kit.header(corner, temp=temp)]
    for name, arm in names.items():
        lines += network_lines(name, *arm)
    lines.append(".control\nop\nprint " + " ".join(f"v({name}_0)" for name in names) + "\n.endc\n.end\n")
    return "".join(lines)


def resistances(corner, temp, names):
    folder = FOLDER / f"resistors_{corner}_{temp}"
    log = kit.run(resistor_deck(corner, temp, names), folder)
    values = {}
    for name in names:
        found = re.search(rf"^v\({name}_0\)\s*=\s*(\S+)", log, re.M)
        if not found:
            raise kit.KitError(f"{folder}: no voltage for {name}")
        values[name] = float(found[1]) / 1e-3
    return values


def replica_ron(corner, temp):
    """The replica's Ron and its reference, in ohms, from the voltages at REP_S and REP_F."""
    folder = FOLDER / f"replica_{corner}_{temp}"
    deck = (f"* replica {corner} {temp}\n" + kit.header(corner, temp=temp) + kit.netlist(["replica"]) +
            f"xrep force sense rail 0 replica\nvrail rail 0 dc {RAIL}\nirep 0 force dc {REPLICA_CURRENT}\n"
            ".control\nop\nprint v(sense)\nprint v(force)\n.endc\n.end\n")
    log = kit.run(deck, folder)
    volts = {}
    for name in ("sense", "force"):
        found = re.search(rf"^v\({name}\)\s*=\s*(\S+)", log, re.M)
        if not found:
            raise kit.KitError(f"{folder}: no {name} voltage")
        volts[name] = float(found[1])
    return volts["sense"] / REPLICA_CURRENT, (volts["force"] - volts["sense"]) / REPLICA_CURRENT


def gate_for(ron_width, target):
    """V_GS at which Ron·W meets the target, from a falling Ron(V_GS) curve."""
    if not ron_width.min() <= target <= ron_width.max():
        raise kit.KitError(f"Ron·W target {target:.0f} ohm·um is outside the sweep")
    return float(np.interp(target, ron_width[::-1], GATES[::-1]))


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner in CORNERS:
        for temp in sorted(set(TEMPS) | (set(LINE_TEMPS) if corner == "tt" else set())):
            results[corner, temp] = characterise(corner, temp)
            print(f"{corner} {temp} C done", flush=True)

    reference = WIDTHS.index(40)
    nominal = int(np.argmin(abs(GATES - RAIL)))
    target = results["tt", 27][0][reference][nominal] * WIDTHS[reference]

    line_gates = [gate_for(results["tt", temp][0][reference] * WIDTHS[reference], target) for temp in LINE_TEMPS]
    slope, intercept = np.polyfit(LINE_TEMPS, line_gates, 1)
    residual = np.array(line_gates) - (slope * np.array(LINE_TEMPS) + intercept)

    text = [
        "# Switch sizing",
        "",
        f"This file is generated by `make size` (scripts/size.py) on {kit.revision()} and is overwritten on every run.",
        "",
        f"The switches are sg13_lv_nmos devices with L = {LENGTH:g} um and {FINGER:g} um fingers, with junction areas and "
        f"perimeters given. Ron is taken at V_DS = {VDS * 1000:g} mV. Off-state capacitances are taken at "
        f"{FREQUENCY / 1e9:g} GHz with the gate held at 0 V through a 10 kohm rppd resistor.",
        "",
        "## On-resistance",
        "",
        f"Ron·W in ohm·um at V_GS = {RAIL:g} V.",
        "",
        "| Corner | T (C) | " + " | ".join(f"W = {width} um" for width in WIDTHS) + " |",
        "|---|---|" + "---|" * len(WIDTHS),
    ]
    for corner in CORNERS:
        for temp in TEMPS:
            ron = results[corner, temp][0]
            text.append(f"| {corner} | {temp} | " + " | ".join(f"{ron[index][nominal] * width:.0f}"
                                                          for index, width in enumerate(WIDTHS)) + " |")
    text += [
        "",
        "## Off-state capacitance",
        "",
        "C_ds couples drain to source. C_d is the rest of the drain's capacitance, to the substrate and through the gate.",
        "",
        "| Corner | T (C) | C_ds/W (fF/um) | C_d/W (fF/um) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        for temp in TEMPS:
            coupling, ground = results[corner, temp][1][reference]
            text.append(f"| {corner} | {temp} | {coupling / WIDTHS[reference] * 1e15:.3f} | "
                        f"{ground / WIDTHS[reference] * 1e15:.3f} |")
    text += [
        "",
        "## Gate rail",
        "",
        f"The rail holds Ron·W at {target:.0f} ohm·um, its value at the typical corner, 27 C and {RAIL:g} V. "
        f"A straight line V_GS(T) = N·T + C fitted over {LINE_TEMPS[0]} to {LINE_TEMPS[-1]} C gives "
        f"N = {slope * 1000:.3f} mV/K and C = {intercept:.4f} V (T in C).",
        "",
        "| T (C) | V_GS for flat Ron (V) | line (V) | residual (mV) |",
        "|---|---|---|---|",
    ]
    for temp, gate, error in zip(LINE_TEMPS, line_gates, residual):
        text.append(f"| {temp} | {gate:.4f} | {slope * temp + intercept:.4f} | {error * 1000:+.1f} |")
    text += [
        "",
        "At the process corners the same Ron·W needs the gate drive below, against the typical line.",
        "",
        "| Corner | T (C) | V_GS (V) | against the line (mV) | Ron·W on the line + 50 mV (slow) or - 50 mV (fast) |",
        "|---|---|---|---|---|",
    ]
    for corner in ("slow", "fast"):
        shift = 0.05 if corner == "slow" else -0.05
        for temp in TEMPS:
            ron_width = results[corner, temp][0][reference] * WIDTHS[reference]
            gate = gate_for(ron_width, target)
            line = slope * temp + intercept
            shifted = float(np.interp(line + shift, GATES, ron_width))
            text.append(f"| {corner} | {temp} | {gate:.4f} | {(gate - line) * 1000:+.0f} | {shifted:.0f} |")
    names = {}
    for cell, table in CELLS.items():
        arms = [table["series arm"], table["shunt arm"]]
        if count_instances(cell, arms) != table["instances"]:
            raise kit.KitError(f"circuits/{cell}.sp does not hold the {table['instances']} resistors listed for it")
        for index, arm in enumerate(arms):
            names[f"{cell}_{index}"] = arm
            kind, width, length, series, parallel = arm
            if arms[0][0] == arms[1][0] and (series, parallel) != (1, 1):
                value = (SHEET[kind][0] * length / (width + SHEET[kind][1]) + 2 * SHEET[kind][2] / width) * series / parallel
                wide = width * parallel
                names[f"{cell}_{index}_single"] = (kind, wide, single_length(kind, wide, value), 1, 1)
    values = {(corner, temp): resistances(corner, temp, names) for corner in CORNERS for temp in TEMPS}

    def ratio_error(corner, temp, first, second):
        now = values[corner, temp][first] / values[corner, temp][second]
        return round((now / (values["tt", 27][first] / values["tt", 27][second]) - 1) * 100, 2) + 0.0

    columns = [(corner, temp) for corner in CORNERS for temp in TEMPS]
    text += [
        "",
        "## Resistor ratios",
        "",
        "Each cell sets its attenuation by the ratio of its series-arm resistance to its shunt-arm resistance. "
        "The table gives the change of that ratio, in %, against the typical corner at 27 C. Cells built from "
        "identical rppd unit segments keep the ratio, because every unit carries the same share of end resistance. "
        "The rows marked single show the same values drawn as one resistor each, as wide as the units that it replaces, for comparison. "
        "The 0.5 and 1 dB cells pair rsil series arms with an rppd shunt arm, and their ratio follows the two "
        "materials apart.",
        "",
        "| Cell | Series arm (ohm) | Shunt arm (ohm) | " + " | ".join(f"{corner} {temp}" for corner, temp in columns) + " |",
        "|---|---|---|" + "---|" * len(columns),
    ]
    for cell in CELLS:
        first, second = f"{cell}_0", f"{cell}_1"
        typical = values["tt", 27]
        text.append(f"| {cell} | {typical[first]:.2f} | {typical[second]:.1f} | " +
                    " | ".join(f"{ratio_error(corner, temp, first, second):+.2f}" for corner, temp in columns) + " |")
        if f"{first}_single" in names and f"{second}_single" in names:
            first, second = f"{first}_single", f"{second}_single"
            text.append(f"| {cell}, single | {typical[first]:.2f} | {typical[second]:.1f} | " +
                        " | ".join(f"{ratio_error(corner, temp, first, second):+.2f}" for corner, temp in columns) + " |")
    text += [
        "",
        "The shunt-arm resistance itself moves against the switch Ron and the 50 ohm ports, in % against the typical corner at 27 C.",
        "",
        "| Cell | " + " | ".join(f"{corner} {temp}" for corner, temp in columns) + " |",
        "|---|" + "---|" * len(columns),
    ]
    for cell in CELLS:
        name = f"{cell}_1"
        text.append(f"| {cell} | " + " | ".join(f"{(values[key][name] / values['tt', 27][name] - 1) * 100:+.1f}"
                                                for key in columns) + " |")

    ron_width = results["tt", 27][0][reference][nominal] * WIDTHS[reference]
    text += [
        "",
        "## Cell switches",
        "",
        f"Ron at the typical corner, 27 C and {RAIL:g} V, from the Ron·W above. A shunt switch runs across the P and N "
        "halves, so each half sees half of its Ron.",
        "",
        "| Cell | Switch | W (um) | Fingers | Ron (ohm) | C_ds (fF) |",
        "|---|---|---|---|---|---|",
    ]
    coupling = results["tt", 27][1][reference][0] / WIDTHS[reference]
    for cell in CELLS:
        for name, width, fingers in switches(cell):
            text.append(f"| {cell} | {name} | {width:g} | {fingers} | {ron_width / width:.1f} | {coupling * width * 1e15:.1f} |")

    ron, reference = replica_ron("tt", 27)
    text += [
        "",
        "## Replica",
        "",
        f"The replica is a 20 um slice of the series switches behind an rppd reference. With "
        f"{REPLICA_CURRENT * 1000:g} mA forced into REP_F and RAIL at {RAIL:g} V, REP_S reads "
        f"{ron * REPLICA_CURRENT * 1000:.1f} mV and REP_F {(ron + reference) * REPLICA_CURRENT * 1000:.1f} mV at the "
        f"typical corner and 27 C, so Ron is {ron:.2f} ohm, the reference {reference:.2f} ohm, and their ratio "
        f"{ron / reference:.4f}. The trim bench takes its target ratio from its own search on the typical die at "
        "code 8 (`make trim CORNER=tt`), with the forced current that it uses.",
    ]
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"wrote {OUTPUT.relative_to(kit.ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except kit.KitError as error:
        sys.exit(f"size: {error}")
