import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from verta import args, kit, trim  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TEMPS = (-45.0, 27.0, 85.0)
LINE_STEP = 10.0
LINE_TEMPS = tuple(float(temp) for temp in range(-45, 86, 10))
SWEEP_VOLTS = (0.6, 1.3, 0.002)
RECORD = ROOT / "doc" / "compare.md"
DATA = ROOT / "build" / "compare" / "compare.json"
PLOT = ROOT / "doc" / "rail_comparison.png"
CODES_PLOT = ROOT / "doc" / "rail_codes.png"
MODES = ("fixed", "untrimmed", "trimmed")
# transistors and passives apart, at 27 C and 3.3 V: name, label, kit corners
CROSSINGS = (
    ("ss_passives_bcs", "slow MOS, fast passives", {"process": "ss", "res": "bcs", "cap": "bcs", "hbt": "bcs"}),
    ("ff_passives_wcs", "fast MOS, slow passives", {"process": "ff", "res": "wcs", "cap": "wcs", "hbt": "wcs"}),
)
# the resistors and the MIM at opposite corners, as in the whole circuit's configuration, at each one's own supply
SPLITS = ("tt_rbcs_cwcs", "tt_rwcs_cbcs", "slow_rbcs_cwcs", "slow_rwcs_cbcs", "fast_rbcs_cwcs", "fast_rwcs_cbcs")
SPLIT_MODES = ("fixed", "trimmed")
SPLIT_TEMP = 27.0
CROSSING_TEMP = 27.0
CROSSING_VDD = 3.3
CROSSING_VDDD = 1.2
WORKERS = min(int(os.environ.get("WORKERS", "2")), os.cpu_count() or 1)


def folder(*parts):
    return ROOT / "build" / "compare" / "_".join(str(part) for part in parts)


def crossing_point(name, place):
    entry = next(entry for key, _, entry in CROSSINGS if key == name)
    place.mkdir(parents=True, exist_ok=True)
    header = kit.model_lines(entry) + [f".option seed=1 {kit.spice_options()}", f".temp {CROSSING_TEMP:g}",
                                       f".param vdd={CROSSING_VDD:g}", f".param vddd={CROSSING_VDDD:g}"]
    (place / "header.spice").write_text("\n".join(header) + "\n")
    (place / "cells.spice").write_text(kit.netlist())
    return atten.Point(place / "header.spice", place / "cells.spice", place, CROSSING_VDD, CROSSING_VDDD,
                       CROSSING_TEMP, ROOT / "circuits")


def errors(corner, temp, mode, code=None, rail=None):
    place = folder(corner, f"{temp:g}C", mode)
    if corner in CORNERS or corner in SPLITS:
        point = atten.point_from_kit(corner, place, temp=temp)
    else:
        point = crossing_point(corner, place)
    record = atten.simulate(point, unpowered=False, code=code, rail=rail)
    values = atten.figures(record)
    return {"corner": corner, "temp": temp, "mode": mode, "code": values["trim_code"], "rail_v": values["rail_v"],
            "rms_error_db": values["rms_error_db"], "rms_phase_deg": values["rms_phase_deg"]}


def rail_lines(corner, codes=None):
    """Settled RAIL against temperature at each code, or at the chosen one, VDDA at the corner's supply."""
    point = atten.point_from_kit(corner, folder(corner, "lines"), temp=atten.TRIM_TEMP)
    record = atten.Record()
    session = atten.open_run(point)
    below = [temp for temp in LINE_TEMPS if temp <= atten.TRIM_TEMP]
    above = [temp for temp in LINE_TEMPS if temp > atten.TRIM_TEMP]
    try:
        atten.search_trim(session, point, record)
        atten.start_point(session, point, record)
        codes = [record.choice.code] if codes is None else codes
        lines = {}
        # each code sweeps down and up from the grid point nearest 27 C, started from the chosen code's solution
        for code in codes:
            atten.set_pins(session, "trim", atten.TRIM_BITS, code, point.vddd)
            cold = sweep(session, record, below[-1], below[0], -LINE_STEP, len(below))
            hot = sweep(session, record, below[-1], above[-1], LINE_STEP, len(above) + 1)
            lines[code] = cold[::-1] + hot[1:]
        session.close()
    except kit.KitError as error:
        raise atten.BenchError(str(error)) from None
    finally:
        session.abort()
    return {"corner": corner, "trim_code": record.choice.code, "lines": lines, "fallbacks": record.fallbacks}


def sweep(session, record, start, stop, step, count):
    """RAIL at each temperature of a dc sweep."""
    atten.operating_point(session, record, f"dc temp {start:g} {stop:g} {step:g}")
    text = session.send("print " + " ".join(f"v(rail)[{index}]" for index in range(count)))
    found = dict(re.findall(r"^v\(rail\)\[(\d+)\] = (\S+)$", text, re.M))
    if sorted(map(int, found)) != list(range(count)):
        raise atten.BenchError(f"the temperature sweep from {start:g} C gave no RAIL at each of its {count} points")
    return [float(found[str(index)]) for index in range(count)]


def flat_gate(corner):
    """Gate voltage at which the replica's Ron over its reference meets the trim target, against temperature."""
    found = []
    for temp in LINE_TEMPS:
        place = folder(corner, f"{temp:g}C", "replica")
        place.mkdir(parents=True, exist_ok=True)
        deck = "\n".join([
            "* replica Ron over its reference against gate voltage",
            kit.header(corner, temp=temp),
            kit.netlist(["replica"]),
            "xrep rep_f rep_s rail 0 replica",
            "vrail rail 0 dc 1",
            f"vforce force 0 dc {atten.FORCE_VOLTS}",
            f"rforce force rep_f {atten.FORCE_OHMS:g}",
            ".control",
            f"dc vrail {SWEEP_VOLTS[0]} {SWEEP_VOLTS[1]} {SWEEP_VOLTS[2]}",
            "let ratio = v(rep_s)/(v(rep_f)-v(rep_s))",
            "wrdata ratio.data ratio",
            ".endc",
            ".end",
        ]) + "\n"
        kit.run(deck, place)
        data = np.loadtxt(place / "ratio.data")
        volts, ratio = data[:, 0], data[:, 1]
        if not ratio[-1] < atten.TARGET_RATIO < ratio[0]:
            raise atten.BenchError(f"replica ratio at {corner}, {temp:g} C does not cross {atten.TARGET_RATIO}")
        # the ratio falls as the gate rises, so the reversed arrays rise for interp
        found.append(float(np.interp(atten.TARGET_RATIO, ratio[::-1], volts[::-1])))
    return {"corner": corner, "volts": found}


def write(results, lines, gates, fixed, nominal):
    table = {(result["corner"], result["temp"], result["mode"]): result for result in results}
    rows = [
        "# Rail and trim against a fixed gate supply",
        "",
        f"Generated by `make compare` (scripts/compare.py) on {kit.revision()} and rewritten on every run. Each "
        "figure is the RMS attenuation error of the whole circuit, with the core, the generator's matched devices "
        "and the replica from their extraction and the rest from schematics, no mismatch, from one "
        "ngspice run of the attenuator bench's code at each point. Three gate supplies are compared. On a fixed "
        f"supply the drivers run from {fixed:.3f} V, the rail of the typical die at 27 C after its trim, at every "
        f"corner and temperature. Untrimmed, the rail comes from the generator at code {nominal}, the code that the "
        "typical die chooses. Trimmed, each die chooses its own code at 27 C and 3.3 V, the one that brings its "
        "replica's Ron over the rppd reference beside it nearest the typical die's ratio.",
        "",
        "| Corner | Temperature (C) | Fixed supply (dB) | Rail untrimmed (dB) | Rail trimmed (dB) | Trimmed code |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for temp in TEMPS:
            cells = [f"{table[(corner, temp, mode)]['rms_error_db']:.3f}" for mode in MODES]
            rows.append(f"| {corner} | {temp:g} | " + " | ".join(cells) + f" | {table[(corner, temp, 'trimmed')]['code']} |")
    nine = [result for result in results if result["corner"] in CORNERS]
    worst = {mode: max(result["rms_error_db"] for result in nine if result["mode"] == mode) for mode in MODES}
    rows += ["", "The worst of the nine points is " + ", ".join(f"{worst[mode]:.3f} dB {name}" for mode, name in
             zip(MODES, ("on the fixed supply", "on the untrimmed rail", "on the trimmed rail"))) + ".", ""]

    differences = {(corner, temp): table[(corner, temp, "trimmed")]["rms_error_db"]
                   - table[(corner, temp, "fixed")]["rms_error_db"] for corner in CORNERS for temp in TEMPS}
    # a difference that the table prints as none is a tie
    ties = [point for point, difference in differences.items() if abs(difference) < 5e-4]
    misses = [point for point, difference in differences.items() if difference >= 5e-4]
    below = len(differences) - len(ties) - len(misses)
    named = []
    for corner in CORNERS:
        temps = [f"{temp:g}" for missed, temp in misses if missed == corner]
        if temps:
            named.append(f"the {corner} corner at " + " and ".join(temps) + " C")
    sentence = f"The trimmed rail is below the fixed supply at {below} of the nine points."
    if named:
        sentence += " It misses at " + (", ".join(named[:-1]) + " and " if len(named) > 1 else "") + named[-1] + "."
    if ("tt", 27.0) in ties:
        sentence += (" At tt, 27 C the two are the same supply, since the fixed one is the typical die's trimmed "
                     "rail.")
    rows += [sentence, ""]
    if misses:
        rows += ["No row of the specification compares the supplies, so these points are recorded here alone. At "
                 "the slow and fast corners the errors follow mostly the MIM "
                 "capacitance of the cells' phase-compensation capacitors, which each corner moves together with "
                 "its transistors, wcs at slow and bcs at fast. A higher MIM capacitance asks for a higher Ron, and "
                 "the slow transistors on a fixed supply happen to give about that much (`doc/reference.md`). The "
                 "trim reads resistors at dc and cannot see a capacitor, so it moves Ron only as far as its rppd "
                 "reference moves. The kit's statistical model draws the MIM capacitance, the poly sheets and the "
                 "transistors independently, so the fixed supply's match at these corners comes from how the "
                 "corners are bundled. Where transistors and passives move apart the fixed supply loses, at "
                 f"{CROSSING_TEMP:g} C and {CROSSING_VDD:g} V:", ""]
    else:
        rows += [f"Where transistors and passives move apart, at {CROSSING_TEMP:g} C and {CROSSING_VDD:g} V:", ""]
    rows += ["| Crossing | Fixed supply (dB) | Rail untrimmed (dB) | Rail trimmed (dB) | Trimmed code |",
             "|---|---|---|---|---|"]
    for name, label, _ in CROSSINGS:
        cells = [f"{table[(name, CROSSING_TEMP, mode)]['rms_error_db']:.3f}" for mode in MODES]
        rows.append(f"| {label} | " + " | ".join(cells) + f" | {table[(name, CROSSING_TEMP, 'trimmed')]['code']} |")

    rows += ["", split_rows(table), "",
             "| Split | Transistors | Supply (V) | Resistors | MIM | Fixed supply (dB) | Rail trimmed (dB) | "
             "Trimmed code | Trimmed phase (deg) |", "|---|---|---|---|---|---|---|---|---|"]
    for name in SPLITS:
        entry = kit.corner(name)
        fixed_db, trimmed = table[(name, SPLIT_TEMP, "fixed")]["rms_error_db"], table[(name, SPLIT_TEMP, "trimmed")]
        rows.append(f"| {name} | {entry['process']} | {entry['vdd']:g} | {entry['res']} | {entry['cap']} | "
                    f"{fixed_db:.3f} | {trimmed['rms_error_db']:.3f} | {trimmed['code']} | "
                    f"{trimmed['rms_phase_deg']:.2f} |")

    rows += ["", "The gate voltage that holds the replica's Ron over its reference at the trim target, against the "
             "rail at the code each corner's die chooses (V):", "",
             "| Temperature (C) | " + " | ".join(f"{corner} target | {corner} rail" for corner in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    for index, temp in enumerate(LINE_TEMPS):
        cells = []
        for corner in CORNERS:
            line = lines[corner]
            cells += [f"{gates[corner]['volts'][index]:.3f}", f"{line['lines'][line['trim_code']][index]:.3f}"]
        rows.append(f"| {temp:g} | " + " | ".join(cells) + " |")
    slopes = {corner: np.polyfit(LINE_TEMPS, gates[corner]["volts"], 1)[0] * 1e3 for corner in CORNERS}
    rail_slope = np.polyfit(LINE_TEMPS, lines["tt"]["lines"][lines["tt"]["trim_code"]], 1)[0] * 1e3
    rows += ["", "A straight line fitted to the target gate voltage rises "
             + ", ".join(f"{slopes[corner]:.2f} mV/K at {corner}" for corner in CORNERS)
             + f", and the trimmed rail at tt rises {rail_slope:.2f} mV/K.", "",
             "![RMS error and gate voltage](rail_comparison.png)"]
    RECORD.write_text("\n".join(rows) + "\n")


def split_misses(table):
    """The splits where the trimmed rail is not below the fixed supply."""
    return [name for name in SPLITS if table[(name, SPLIT_TEMP, "trimmed")]["rms_error_db"]
            - table[(name, SPLIT_TEMP, "fixed")]["rms_error_db"] >= -5e-4]


def split_rows(table):
    misses = split_misses(table)
    text = (f"The resistors and the MIM apart, at {SPLIT_TEMP:g} C and each corner's own supply, with the fixed "
            f"supply as above. The trimmed rail is below the fixed supply at {len(SPLITS) - len(misses)} of the six "
            "splits.")
    if misses:
        text += (" It is not below at " + ", ".join(misses) + ". There the MIM moves the errors against the "
                 "resistors: the trim reads its reference at dc and moves Ron with the resistors alone, while the "
                 "cells ask for a Ron that follows the MIM capacitance as well (`doc/reference.md`), and the fixed "
                 "supply's Ron happens to lie nearer what these corners ask.")
    return text


def plot(results, lines, gates):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    styles = {"fixed": "s:", "untrimmed": "^--", "trimmed": "o-"}
    colours = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
    for corner in CORNERS:
        for mode in MODES:
            points = sorted((result["temp"], result["rms_error_db"]) for result in results
                            if result["corner"] == corner and result["mode"] == mode)
            left.plot(*zip(*points), styles[mode], color=colours[corner], label=f"{corner}, {mode}")
        line = lines[corner]
        right.plot(LINE_TEMPS, gates[corner]["volts"], ":", color=colours[corner], label=f"{corner}, at the target")
        right.plot(LINE_TEMPS, line["lines"][line["trim_code"]], "-", color=colours[corner],
                   label=f"{corner}, rail at code {line['trim_code']}")
    left.axhline(0.8, color="black", linewidth=0.8)
    left.set(xlabel="Temperature (C)", ylabel="RMS attenuation error (dB)", title="Gate supply")
    right.set(xlabel="Temperature (C)", ylabel="Gate voltage (V)", title="Gate voltage at the target and rail")
    left.legend(fontsize=6, ncol=3)
    right.legend(fontsize=6)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5, 4))
    line = lines["tt"]
    for code, volts in sorted(line["lines"].items()):
        axis.plot(LINE_TEMPS, volts, "-", color=plt.cm.viridis(code / (trim.CODES - 1)),
                  linewidth=2 if code == line["trim_code"] else 1, label=str(code) if code % 3 == 0 else None)
    axis.set(xlabel="Temperature (C)", ylabel="RAIL (V)", title="RAIL at every trim code, tt, 3.3 V")
    axis.legend(title="code", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(CODES_PLOT, dpi=90)
    plt.close(figure)


def main():
    args.parse("Whole-circuit RMS error with the gates on a fixed supply, on the untrimmed rail and on the trimmed "
               "rail, recorded in doc/compare.md.", corner=False)
    try:
        reference = errors("tt", 27.0, "trimmed")
        fixed, nominal = reference["rail_v"], reference["code"]
        jobs = [(corner, temp, mode) for corner in CORNERS for temp in TEMPS for mode in MODES]
        jobs += [(name, CROSSING_TEMP, mode) for name, _, _ in CROSSINGS for mode in MODES]
        jobs += [(name, SPLIT_TEMP, mode) for name in SPLITS for mode in SPLIT_MODES]
        jobs.remove(("tt", 27.0, "trimmed"))
        settings = {"fixed": {"rail": fixed, "code": nominal}, "untrimmed": {"code": nominal}, "trimmed": {}}
        with ThreadPoolExecutor(WORKERS) as pool:
            results = [reference] + list(pool.map(lambda job: errors(*job, **settings[job[2]]), jobs))
            lines = dict(zip(CORNERS, pool.map(lambda corner: rail_lines(corner, range(trim.CODES) if corner == "tt" else None),
                                               CORNERS)))
            gates = dict(zip(CORNERS, pool.map(flat_gate, CORNERS)))
    except (atten.BenchError, kit.KitError) as error:
        sys.stderr.write(f"compare: {error}\n")
        return 1
    DATA.parent.mkdir(parents=True, exist_ok=True)
    DATA.write_text(json.dumps({"results": results, "lines": lines, "gates": gates, "fixed": fixed,
                                "nominal": nominal}, indent=1))
    write(results, lines, gates, fixed, nominal)
    plot(results, lines, gates)
    print(f"{len(results)} runs; see {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
