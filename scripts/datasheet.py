import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from benches import model as model_bench  # noqa: E402
from verta import metrics  # noqa: E402
from scripts.linearity import SWEEP_DBM  # noqa: E402

DOC = ROOT / "doc"
SHEET = DOC / "datasheet.md"
README = ROOT / "README.md"
README_START = "<!-- binding rows, written by make datasheet -->"
README_END = "<!-- end of binding rows -->"
CONFIGS = {name: ROOT / "signoff" / f"{name}.toml"
           for name in ("verta", "atten_core", "verta6", "gen_npn", "gen_pair", "gen_mirror", "replica")}
# configurations whose rows are the project's own, with no locked limits file
OWN_ROWS = ("verta6", "gen_npn", "gen_pair", "gen_mirror", "replica")
GENERATOR_CELLS = ("gen_npn", "gen_pair", "gen_mirror")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# signoff names a configuration's netlist schematic while any block in it is, so each row's source is named by its bench
SOURCES = {
    "atten": "extracted core and generator cells",
    "atten6": "extracted core and generator cells",
    "core": "extracted core, schematic generator",
    "model": "model, and the extracted core and generator cells",
    "cosim": "extracted core and generator cells, RTL in Icarus",
    "cosim6": "extracted core and generator cells, RTL in Icarus",
    "switching": "extracted core and generator cells",
    "linearity": "extracted core and generator cells", "linearity6": "extracted core and generator cells",
    "loop": "generator, its cells extracted", "startup": "generator, its cells extracted",
    "rail": "generator, its cells extracted", "idle": "generator, its cells extracted",
    "npn": "extracted cell", "pair": "extracted cell", "mirror": "extracted cell", "replica": "extracted cell",
    "logic": "RTL in Icarus",
    "flow": "routed block",
}


class SheetError(Exception):
    pass


def rows(config):
    """Every row of a configuration and its included limits, by name."""
    table = tomllib.loads(Path(config).read_text())
    found = rows(ROOT / table["include"]) if "include" in table else {}
    found.update({row["name"]: row for row in table.get("spec", [])})
    return found


def read_values(path):
    """Values of a signoff run's spec/values.csv, as {row: [(where, value, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path} is missing; run signoff run on its configuration first")
    values = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SheetError(f"{path} does not have the columns row, where, value and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SheetError(f"{path}: {line['row']} at {line['where']} has the value {line['value']!r}") from None
            if not np.isfinite(value):
                raise SheetError(f"{path}: {line['row']} at {line['where']} is {value}")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise SheetError(f"{path} holds no values")
    return values


def worst(row, entries):
    """The entry furthest toward the row's limit, and its margin to it (positive when met)."""
    if not entries:
        raise SheetError(f"row {row['name']} has no values")
    if "max" in row:
        where, value, netlist = max(entries, key=lambda entry: entry[1])
        margin = row["max"] - value
    elif "min" in row:
        where, value, netlist = min(entries, key=lambda entry: entry[1])
        margin = value - row["min"]
    else:
        raise SheetError(f"row {row['name']} has no limit")
    if "min" in row and "max" in row:
        low = min(entries, key=lambda entry: entry[1])
        if low[1] - row["min"] < margin:
            where, value, netlist = low
            margin = low[1] - row["min"]
    return where, value, netlist, margin


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def row_table(config, values):
    lines = ["| Row | Limit | Worst | Margin | Where | From |", "|---|---|---|---|---|---|"]
    for name, row in rows(config).items():
        unit = f" {row['unit']}" if row.get("unit") else ""
        label = name + (" (stretch)" if row.get("stretch") else "")
        if name not in values:
            lines.append(f"| {label} | {limit_text(row)} | not run | | | |")
            continue
        where, value, _, margin = worst(row, values[name])
        source = SOURCES.get(row["figure"].split(".")[0])
        if source is None:
            raise SheetError(f"row {name} comes from a bench that the datasheet does not name")
        lines.append(f"| {label} | {limit_text(row)} | {value:.4g}{unit} | {margin:+.3g}{unit} | {where} | {source} |")
    return lines


def binding_table(config, values):
    """The rows of a configuration's locked limits, or its own rows where it has none, stretch rows left out."""
    table = tomllib.loads(Path(config).read_text())
    lines = []
    for name, row in (rows(ROOT / table["include"]) if "include" in table else rows(config)).items():
        if row.get("stretch"):
            continue
        if name not in values:
            raise SheetError(f"binding row {name} has no value in the run")
        _, value, netlist, margin = worst(row, values[name])
        unit = f" {row['unit']}" if row.get("unit") else ""
        source = SOURCES.get(row["figure"].split(".")[0])
        if source is None:
            raise SheetError(f"row {name} comes from a bench that the datasheet does not name")
        lines.append(f"| {name} | {limit_text(row)} | {value:.4g}{unit} | {margin:+.3g}{unit} | {source} |")
    return lines


def write_readme(label, values):
    """README's tables of binding rows, between its two marker lines, from the values of each configuration."""
    text = README.read_text()
    head, start, rest = text.partition(README_START)
    _, end, tail = rest.partition(README_END)
    if not start or not end:
        raise SheetError(f"README.md lacks the lines {README_START!r} and {README_END!r}")
    columns = ["| Row | Limit | Worst | Margin | Simulated on |", "|---|---|---|---|---|"]
    table = [f"Every binding row, worst over the corners, temperatures and mismatch samples that it names, from {label}. "
             "The margin is positive where the row is met.", "", *columns]
    for name in ("verta", "atten_core"):
        table += binding_table(CONFIGS[name], values[name])
    table += ["", "The 6-bit circuit, the drawn generator cells and the replica are held by the project's own rows, "
              "at the limits of the specification's rows where one applies, from the same run.", "",
              "| Configuration | Row | Limit | Worst | Margin | Simulated on |", "|---|---|---|---|---|---|"]
    for name in OWN_ROWS:
        table += [f"| {name} {line}" for line in binding_table(CONFIGS[name], values[name])]
    README.write_text(head + start + "\n" + "\n".join(table) + "\n" + end + tail)


def run_figures(run, bench):
    """Figures that each run of a bench printed, by its point folder."""
    folders = sorted((Path(run) / "spec" / bench).glob("*/command.log"))
    if not folders:
        raise SheetError(f"no run of bench {bench} in {run}")
    found = {}
    for log in folders:
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))
                   if re.fullmatch(r"[-+0-9.eE]+|nan|inf", value)}
        if not figures:
            raise SheetError(f"{log} holds no figures")
        found[log.parent.name] = figures
    return found


def drawn_checks(run, checks=("drc", "lvs")):
    """Whether each of a configuration's drawn checks passed in its last run, as words for the datasheet."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise SheetError(f"{path} is missing; run signoff run on its configuration first")
    try:
        found = json.loads(path.read_text())["checks"]
        states = {check: found[check]["status"] for check in checks}
    except (ValueError, KeyError, TypeError):
        raise SheetError(f"{path} does not give the status of {' and '.join(checks)}") from None
    return states


def corner_figures(found, corners):
    """One run's figures at each corner, the runs of a bench without corners under None."""
    if corners == (None,):
        if len(found) != 1:
            raise SheetError(f"expected one run of a bench without corners, found {', '.join(sorted(found))}")
        return {None: next(iter(found.values()))}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise SheetError(f"no run at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


LINEARITY = DOC / "linearity.md"
LINEARITY_COLUMNS = ("Corner", "Input P1dB (dBm)", "State 31 within 0.1 dB to (dBm)")


def linearity_record(path=LINEARITY):
    """Each corner's input P1dB and the largest input at which state 31 holds, from make linearity's results."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path} is missing; run make linearity")
    lines = [line for line in path.read_text().splitlines() if line.startswith("| ")]
    header = next((line for line in lines if line.startswith("| Corner |")), None)
    if header is None:
        raise SheetError(f"{path} has no results table")
    names = [cell.strip() for cell in header.strip("|").split("|")]
    if not set(LINEARITY_COLUMNS) <= set(names):
        raise SheetError(f"{path} does not hold the columns {', '.join(LINEARITY_COLUMNS)}")
    found = {}
    for line in lines[lines.index(header) + 1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            break
        entry = dict(zip(names, cells))
        try:
            found[entry["Corner"]] = tuple(float(entry[name]) for name in LINEARITY_COLUMNS[1:])
        except ValueError:
            raise SheetError(f"{path}: {entry['Corner']} has no number for a linearity figure") from None
    if not found:
        raise SheetError(f"{path} has no corner in its results table")
    return found


def lowest(swept, index):
    """The corner with the lowest of one linearity figure, and that figure."""
    corner = min(swept, key=lambda name: swept[name][index])
    return corner, swept[corner][index]


def figure_range(found, name):
    values = [figures[name] for figures in found.values() if name in figures]
    if not values:
        raise SheetError(f"no run printed {name}")
    return min(values), max(values)


def columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != names:
        raise SheetError(f"{path} does not hold the columns {' '.join(names)}")
    data = np.array(lines[1:], dtype=float)
    if data.ndim != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise SheetError(f"{path} has missing or non-finite values")
    return data.T


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    pyplot().close(figure)


def plot_states(record):
    plt = pyplot()
    frequency = atten.FREQUENCIES / 1e9
    sdd21 = np.stack([record.sdd[state][:, 1, 0] for state in range(metrics.STATES)])
    loss = metrics.loss_db(sdd21)
    errors = metrics.state_errors(sdd21)
    phases = metrics.phase_errors(sdd21)
    colour = [plt.cm.viridis(state / (metrics.STATES - 1)) for state in range(metrics.STATES)]

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for state in range(metrics.STATES):
        left.plot(frequency, loss[state] - loss[0], color=colour[state], linewidth=0.8)
        if state:
            right.plot(frequency, errors[state - 1], color=colour[state], linewidth=0.8)
    left.set(xlabel="Frequency (GHz)", ylabel="Attenuation (dB)", title="32 states against the reference")
    right.set(xlabel="Frequency (GHz)", ylabel="Error (dB)", title="Attenuation error, 31 states")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, "datasheet_attenuation.png")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for state in range(1, metrics.STATES):
        left.plot(frequency, phases[state - 1], color=colour[state], linewidth=0.8)
    for state in range(metrics.STATES):
        right.plot(frequency, metrics.loss_db(record.sdd[state][:, 0, 0]), color=colour[state], linewidth=0.8)
        right.plot(frequency, metrics.loss_db(record.sdd[state][:, 1, 1]), ":", color=colour[state], linewidth=0.8)
    right.axhline(10, color="black", linewidth=0.8)
    left.set(xlabel="Frequency (GHz)", ylabel="Phase error (deg)", title="Insertion phase against the reference")
    right.set(xlabel="Frequency (GHz)", ylabel="Return loss (dB)", title="Input (solid) and output (dotted)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, "datasheet_phase_return.png")


def plot_generator(run):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for folder in sorted((Path(run) / "spec" / "startup").glob("tt_*")):
        time, rail, vdda = columns(folder / "rail_startup.txt", ["time", "v(rail)", "v(vdda)"])
        left.plot(time * 1e6, rail, label=f"RAIL, {folder.name.split('_temp_')[-1]} C")
    left.plot(time * 1e6, vdda / 3, ":", color="grey", label="VDDA / 3")
    for folder in sorted((Path(run) / "spec" / "loop").glob("tt_*")):
        frequency, gain, phase = columns(folder / "loop_gain.txt", ["frequency", "gain_db", "phase_deg"])
        line, = right.semilogx(frequency, gain, label=f"gain, {folder.name.split('_temp_')[-1]} C")
        right.semilogx(frequency, phase, ":", color=line.get_color(), label="phase (deg)")
    left.set(xlabel="Time (us)", ylabel="Volts", title="Start-up on a 10 us ramp, tt", xlim=(0, 30))
    right.set(xlabel="Frequency (Hz)", ylabel="dB, deg", title="Op-amp loop gain, tt")
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, "datasheet_generator.png")


PINS = """| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN_P, RFIN_N | in | RF, 0 V DC | 100 ohm differential input |
| RFOUT_P, RFOUT_N | out | RF, 0 V DC | 100 ohm differential output |
| SCLK, SDI, LE, PS, D[5:0], RST_N | in | VDDD | serial and parallel control of verta_ctrl |
| MODE6 | in | VDDD | width strap of verta_ctrl, low with the 5-bit core and high with the 6-bit core |
| SDO, ERR | out | VDDD | chain output and bad-frame flag |
| TRIM[3:0] | in | VDDD | rail trim code |
| RAIL | out | 0.7 to 1.2 V with VDDA as in Power-up | gate rail, for observation only |
| REP_F, REP_S | in, out | below 0.2 V | replica force and sense, used at trim |
| VDDA | supply | 3.0 to 3.6 V | rail generator |
| VDDD | supply | 1.08 to 1.32 V | control logic and switch driver inputs |
| VSS | supply | 0 V | ground |"""

CONDITIONS = """| Condition | Range |
|---|---|
| Frequency | 25 to 32 GHz |
| Port impedance | 100 ohm differential (50 ohm a side) |
| VDDA | 3.0 to 3.6 V |
| VDDA rise from 0 V to its final value | at least 10 us, and no faster after a dip |
| VDDA once up | held steady |
| VDDD | 1.08 to 1.32 V |
| Junction temperature | -45 to 85 C |"""


def document(label, values, atten_runs, extras):
    low_unpowered, _ = figure_range(atten_runs, "unpowered_atten_db")
    low_unpowered6, _ = figure_range(extras["atten6"], "unpowered_atten_db")
    codes = sorted({int(figures["trim_code"]) for figures in atten_runs.values() if "trim_code" in figures})
    at_limit = sum(int(figures.get("trim_at_limit", 0)) for figures in atten_runs.values())
    start = worst(rows(CONFIGS["verta"])["startup_supply"], values["verta"]["startup_supply"])
    lines = [
        "# Verta datasheet",
        "",
        "Verta is a 5-bit differential step attenuator for 25 to 32 GHz in IHP SG13G2, with 0.5 dB steps over a "
        "15.5 dB range, for the amplitude taper of one transmit element of a Ka-band phased array. A 6-bit version "
        "adds a 16 dB cell for 31.5 dB. Its NMOS switches are driven from a gate rail that follows temperature so "
        "that their on-resistance stays flat, and one trim at 27 C sets the rail for the process of each die. The "
        "control logic verta_ctrl loads the state over a serial chain or a parallel bus.",
        "",
        f"This file is generated by `make datasheet` (scripts/datasheet.py). Rows and figures come from {label}. "
        "The attenuator figures there simulate the extracted core and the extracted matched devices of the generator "
        "(the npn13G2 array, the op-amp's input pair and the DAC's mirror) and the extracted replica, with the rest of "
        "the generator and the inductors from their schematics. The curves come from the runs that each caption names.",
        "",
        "## Pins",
        "",
        PINS,
        "",
        "## Operating conditions",
        "",
        CONDITIONS,
        "",
        "## Power-up",
        "",
        "VDDD comes up first, with RST_N held low, which sets the highest state of the die's width, and VDDA "
        "follows. With VDDD off the switch drivers read their inputs as low, so once RAIL is up the core would rest "
        "in state 0, its least attenuation. MODE6 is tied on the die, to VDDD with the 6-bit core and to VSS with "
        "the 5-bit core, and is never left open: low on a 6-bit die it holds ATT[5] low and removes the 16 dB bit. "
        "Until RAIL is up every switch is off, and the core then gives only the loss of its bridge and series "
        f"resistors, at least {low_unpowered:.2f} dB over the band at every corner of the 5-bit core, not the "
        f"15.5 dB of state 31, and at least {low_unpowered6:.2f} dB with the 6-bit core, not the 31.5 dB of state "
        f"63 (the attenuator benches with VDDA at 0 V). RAIL starts once VDDA passes {start[1]:.2f} V at worst "
        f"({start[0]}) and settles within 1% 5 us after the end of a 10 us supply ramp. VDDA must take at least "
        "10 us to rise from 0 V to its final value, must rise no faster after a dip, and must be held steady once "
        "up. A faster rise, or a fast step of VDDA even within 3.0 to 3.6 V, pulls RAIL up with it and above its "
        "1.2 V limit until the follower's 3 uA sink has discharged the decoupling. The transmit chain is enabled "
        "no sooner than 5 us after VDDA has reached 3.0 V.",
        "",
        "![Start-up and loop gain](datasheet_generator.png)",
        "",
        "*Start-up of RAIL on a 10 us VDDA ramp and the op-amp loop gain, typical corner, generator with its drawn "
        f"cells extracted, from {label}.*",
        "",
        "## Control",
        "",
        "In serial mode (PS high) SDI is shifted into an 8-bit register on SCLK rising edges, MSB first, and LE "
        "rising copies its low bits to ATT. Bit k of ATT gives 0.5·2^k dB. MODE6, strapped per die, sets the width. "
        "Low, with the 5-bit core, it loads bits 0 to 4, holds ATT[5] low and leaves bits 5 to 7 reserved. High, "
        "with the 6-bit core, it loads bits 0 to 5 and leaves bits 6 and 7 reserved. "
        "A frame is good when it holds 8 or a larger multiple of 8 bits. Any other frame, an LE with no SCLK edge "
        "among them, is discarded, ATT holds, and ERR is set until the next good frame. SDO is the last bit of the "
        "register, retimed on the SCLK falling edge, so elements chain SDO to SDI with half a period of hold margin "
        "against clock skew, and a chain of n elements takes one frame of 8·n bits. The register resets to all "
        "ones. In parallel mode (PS low) LE rising copies D to ATT in the same width. RST_N low sets ATT to its "
        "highest attenuation at once, 31 in the 5-bit mode and 63 in the 6-bit mode.",
        "",
        "| Serial timing | Value |",
        "|---|---|",
        "| SCLK frequency | at most 50 MHz |",
        "| LE rising after the last SCLK rising edge | at least half an SCLK period |",
        "| next SCLK rising edge after LE rising | at least half an SCLK period |",
        "| SCLK skew between chained elements | at most 3 ns either way |",
        "| SDO change | on the SCLK falling edge |",
        f"| setup slack of the routed block | {extras['flow']['setup_slack_ns']:.3f} ns |",
        f"| hold slack of the routed block | {extras['flow']['hold_slack_ns']:.3f} ns |",
        "",
        "The routed block is timed under these constraints at its slow and fast corners with a 5% derate, and the "
        "slacks are the worst of the two corners.",
        "",
        "## Trim",
        "",
        f"At 27 C and VDDA = 3.3 V, {atten.FORCE_VOLTS:g} V is forced into REP_F through {atten.FORCE_OHMS:g} ohm "
        "and the voltages at REP_F and REP_S are read. A reference of the cells' own rppd unit lies between REP_F "
        "and the drain of the replica switch, and REP_S reads the drain, so V(REP_S) / (V(REP_F) - V(REP_S)) is the "
        "replica's on-resistance over the reference whatever the current. The ratio falls as the code on TRIM[3:0] "
        "raises RAIL, so a successive approximation from TRIM3 down keeps each bit while the ratio stays at or above "
        f"{atten.TARGET_RATIO:g}, and the nearer of that code and the one above it is kept, the code whose ratio is "
        "nearest the target, after four or five readings. A code "
        "of 0 or 15 is a trim at its limit, where the die may lie beyond the span. Over the signoff run's points "
        f"the chosen codes were {', '.join(map(str, codes))}, {at_limit} of them at a limit.",
        "",
        "![RAIL at every code](rail_codes.png)",
        "",
        "*RAIL against temperature at every trim code, typical corner, 3.3 V, the generator's cells extracted (`make compare`).*",
        "",
        "## Performance",
        "",
        "Every row of the specification and of the project, with its worst value over the corners, temperatures "
        "and mismatch samples that the row names. The margin is positive where the row is met. Stretch rows gate "
        "nothing.",
        "",
        *row_table(CONFIGS["verta"], values["verta"]),
        "",
        "The drawn core alone, with the same drivers on a rail from the generator's schematic:",
        "",
        *row_table(CONFIGS["atten_core"], values["atten_core"]),
        "",
        "![Attenuation and error](datasheet_attenuation.png)",
        "",
        f"*Attenuation of the 32 states against the reference and their errors, {extras['curves']}.*",
        "",
        "![Phase and return loss](datasheet_phase_return.png)",
        "",
        f"*Phase error of the 31 states and return loss at both ports, {extras['curves']}.*",
        "",
        "![RMS error on three gate supplies](rail_comparison.png)",
        "",
        "*RMS attenuation error with the gates on a fixed supply, on the untrimmed rail and on the trimmed rail, "
        "and the gate voltage for flat on-resistance against the rail, extracted core (`make compare`, recorded in "
        "doc/compare.md).*",
        "",
        "## State switching",
        "",
        "A state change settles on the generator's loop, because the series gates that turn on draw their charge "
        "from RAIL and the switches already on follow its dip. The worst change is state 31 to state 0, all five "
        "bits at once. The switching time runs from the ATT edge to the output within 0.1 dB of its final value, "
        "the worse of the step down and the step back. In one mixed-signal run at each corner, verta_ctrl in Icarus "
        "loads state 21 over the serial port into the whole circuit, and the output settles to its step (rows "
        "cosim_state and cosim_step above).",
        "",
        "| Corner | Switching time | RAIL dip |",
        "|---|---|---|",
        *(f"| {corner} | {figures['switching_time_ns']:.1f} ns | {figures['rail_dip_mv']:.0f} mV |"
          for corner, figures in extras["switching"].items()),
        "",
        "![Output level and RAIL after a state change](switching.png)",
        "",
        "*Output level less its final value, and RAIL, after ATT steps from 31 to 0 and back, at the three corners, "
        "extracted core and generator cells (`make switching`).*",
        "",
        "## Linearity",
        "",
        "Every switch carries the whole carrier, so a large input moves the steps. The linearity bench drives the "
        "whole circuit at 28 GHz from a 50 ohm source on each side, the available input power being that of the "
        "differential source, and steps it through the reference state and state 31 after the trim, in the signoff "
        "run at the three corners (rows linearity_ref_compression and linearity_end_state above, extracted core "
        "and generator cells):",
        "",
        "| Corner | Reference gain change at +10 dBm | at +15 dBm | State 31's attenuation change at 0 dBm | at +5 dBm |",
        "|---|---|---|---|---|",
        *(f"| {corner} | {figures['ref_gain_change_10dbm_db']:.3f} dB | {figures['ref_gain_change_15dbm_db']:.3f} dB "
          f"| {figures['end_atten_change_0dbm_db']:.3f} dB | {figures['end_atten_change_5dbm_db']:.3f} dB |"
          for corner, figures in extras["linearity"].items()),
        "",
        f"`make linearity` sweeps {SWEEP_DBM[atten.ATT_BITS][0]:+g} to {SWEEP_DBM[atten.ATT_BITS][-1]:+g} dBm at "
        "every corner of signoff/verta.toml without mismatch, with a "
        f"two-tone intercept at tt (doc/linearity.md). Over those corners the reference state's input 1 dB "
        f"compression point is at least {extras['p1db'][1]:+.1f} dBm (at {extras['p1db'][0]}), and state 31 holds "
        f"its attenuation within 0.1 dB up to {extras['hold'][1]:+.1f} dBm (at {extras['hold'][0]}).",
        "",
        "## Model",
        "",
        "The Python model (verta/model.py) cascades each cell's resistors, its switches as Ron or their off "
        "capacitance, each node's extracted wiring capacitance and the inductors, with parameters from block runs at "
        f"the same corner (`make model`, recorded in doc/model.md). Over the {extras['model_corners']} corners of the signoff run its noise "
        "figure, which for this passive network follows from its loss at its temperature, is "
        f"{extras['nf_reference'][0]:.2f} to {extras['nf_reference'][1]:.2f} dB in the reference state and at most "
        f"{extras['nf_worst'][1]:.2f} dB in the most attenuating state. Noise on RAIL reaches the signal as "
        "amplitude and phase modulation. As an estimate from .noise of the generator, integrated from "
        f"{model_bench.NOISE_BAND[0] / 1e3:g} kHz to {model_bench.NOISE_BAND[1] / 1e6:g} MHz, it is {extras['rail_noise'][0]:.0f} to {extras['rail_noise'][1]:.0f} uV rms.",
        "",
        *extras.get("sections", []),
        "## 6-bit version",
        "",
        "The 6-bit core places a 16 dB Pi cell, att_pi16, after the 8 dB cell, for the signal order 0.5, 4, 8, 16, 2 "
        "and 1 dB, with series inductors fitted for its cascade, on the same generator, trim and replica. Its rows "
        "are the project's own, at the limits of the specification's 5-bit rows, with two mismatch samples a point "
        "in the signoff run; `make mismatch BITS=6` records 100 (doc/mismatch6.md). verta_ctrl with MODE6 high "
        "loads it over the serial port in one mixed-signal run at the typical corner (cosim6 rows), and "
        "`make switching BITS=6` records its switching time (doc/switching6.md) and `make linearity BITS=6` the "
        "compression and state 63's attenuation against input power at every corner (doc/linearity6.md).",
        "",
        *row_table(CONFIGS["verta6"], values["verta6"]),
        "",
        "## Generator cells",
        "",
        "The generator's matched devices are drawn as three leaf cells, each judged alone in a configuration of its "
        "own on its extraction and simulated extracted in every whole-circuit run. " + extras["drawn"],
        "",
        "| Cell | Row | Limit | Worst | Margin | Where | From |",
        "|---|---|---|---|---|---|---|",
        *(f"| {name} {line}" for name in GENERATOR_CELLS
          for line in row_table(CONFIGS[name], values[name])[2:]),
        "",
        "## Replica",
        "",
        "The replica switch, its gate network and its reference are drawn as one leaf cell (doc/layout.md), judged "
        "alone in a configuration of its own on its extraction and simulated extracted in every whole-circuit run. "
        "Its row holds its Ron over its reference at a 0.95 V gate and 27 C within what the trim's 16 codes reach. "
        + extras["replica"],
        "",
        *row_table(CONFIGS["replica"], values["replica"]),
        "",
        "## Layout",
        "",
        "![Attenuator core](core_layout.png)",
        "",
        "*The drawn attenuator core (`make layout-picture`).*",
        "",
        *(line for name in GENERATOR_CELLS for line in (
            f"![{name}]({name}_layout.png)", "", f"*{name}, drawn by layout/generator.py (`make layout-picture`).*",
            "")),
        "![replica](replica_layout.png)",
        "",
        "*The replica, drawn by layout/draw.py (`make layout-picture`).*",
        "",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="The datasheet, from one signoff run of each configuration.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                        help="folder of the signoff output of every configuration")
    parser.add_argument("--label", default="`signoff run` on each configuration",
                        help="words that name the runs, such as the commit they ran on")
    options = parser.parse_args()
    runs = {name: Path(options.runs) / name for name in CONFIGS}
    try:
        values = {name: read_values(run / "spec" / "values.csv") for name, run in runs.items()}
        atten_runs = run_figures(runs["verta"], "atten")
        model_runs = run_figures(runs["verta"], "model")
        states = {name: drawn_checks(runs[name]) for name in GENERATOR_CELLS}
        replica = drawn_checks(runs["replica"])
        passed = all(state == "pass" for checks in states.values() for state in checks.values())
        plot_generator(runs["verta"])
        point = atten.point_from_kit("tt", ROOT / "build" / "datasheet" / "tt")
        record = atten.simulate(point, unpowered=False)
        plot_states(record)
        swept = linearity_record()
        extras = {"curves": f"typical corner, {point.vdd:g} V, {point.temp:g} C, trim code {record.choice.code}, "
                            "extracted core and generator cells (`make datasheet`)",
                  "model_corners": len(model_runs),
                  "nf_reference": figure_range(model_runs, "model_nf_reference_db"),
                  "nf_worst": figure_range(model_runs, "model_nf_worst_db"),
                  "rail_noise": figure_range(model_runs, "rail_noise_uv_est"),
                  "switching": corner_figures(run_figures(runs["verta"], "switching"), ("tt", "slow", "fast")),
                  "linearity": corner_figures(run_figures(runs["verta"], "linearity"), ("tt", "slow", "fast")),
                  "p1db": lowest(swept, 0), "hold": lowest(swept, 1),
                  "flow": corner_figures(run_figures(runs["verta"], "flow"), (None,))[None],
                  "atten6": run_figures(runs["verta6"], "atten6"),
                  "drawn": "In the same run all three passed the kit's DRC and matched their schematics in LVS."
                  if passed else "In the same run DRC and LVS gave " + ", ".join(
                      f"{name} {checks['drc']} and {checks['lvs']}" for name, checks in states.items()) + ".",
                  "replica": "In the same run it passed the kit's DRC and matched its schematic in LVS."
                  if set(replica.values()) == {"pass"} else
                  f"In the same run DRC and LVS gave {replica['drc']} and {replica['lvs']}."}
        SHEET.write_text(document(options.label, values, atten_runs, extras))
        write_readme(options.label, values)
    except (SheetError, atten.BenchError, OSError) as error:
        sys.stderr.write(f"datasheet: {error}\n")
        return 1
    print(f"wrote {SHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
