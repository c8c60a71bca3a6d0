import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from verta import args, kit  # noqa: E402

BUILD = ROOT / "build" / "crossings"
CONFIG = BUILD / "crossings.toml"
SLOW_DECK = BUILD / "startup_slow.sp"
RECORD = ROOT / "doc" / "crossings.md"
BENCHES = ("loop", "startup", "rail", "idle", "atten")
SLOW_BENCH = "startup_slow"
SLOW_RAMP_S = 1e-3
# one ngspice run a core, one thread each
CORES = os.cpu_count() or 1

# corners beyond those of signoff/verta.toml: name, MOS process, resistor, capacitor and HBT corner, VDDA, VDDD
CORNERS = (
    ("fast_low", "ff", "bcs", 3.0, 1.08),
    ("slow_passives_fast_low", "ss", "bcs", 3.0, 1.08),
    ("fast_passives_slow", "ff", "wcs", 3.6, 1.32),
    ("fast_passives_slow_low", "ff", "wcs", 3.0, 1.08),
)

POINTS = (
    ("slow and cold", "slow", -45),
    ("fast and hot at low supply", "fast_low", 85),
    ("slow MOS, fast passives", "slow_passives_fast_low", -45),
    ("slow MOS, fast passives", "slow_passives_fast_low", 85),
    ("slow MOS, fast passives", "slow_passives_fast", -45),
    ("slow MOS, fast passives", "slow_passives_fast", 85),
    ("fast MOS, slow passives", "fast_passives_slow_low", -45),
    ("fast MOS, slow passives", "fast_passives_slow_low", 85),
    ("fast MOS, slow passives", "fast_passives_slow", -45),
    ("fast MOS, slow passives", "fast_passives_slow", 85),
    ("unpowered state that diverged", "slow_passives_fast", 27),
)

SLOW_POINTS = (("slow", 85), ("fast", -45), ("tt", 85), ("slow_passives_fast", 85))

# the startup deck with a 1 ms ramp: each text must occur exactly once
SLOW_EDITS = (
    ("pwl(0 0 10u {vdd})", "pwl(0 0 1m {vdd})"),
    ("tran 10n 100u", "tran 100n 1.09m"),
    ("at=100u", "at=1.09m"),
    (".include ../circuits/gen_banba.sp", ".include ../../circuits/gen_banba.sp"),
    (".include ../circuits/gen_opamp.sp", ".include ../../circuits/gen_opamp.sp"),
    (".include ../circuits/gen_dac.sp", ".include ../../circuits/gen_dac.sp"),
    (".include ../circuits/rail_gen.sp", ".include ../../circuits/rail_gen.sp"),
    (".include rail_load.sp", ".include ../../benches/rail_load.sp"),
)

GENERATOR_COLUMNS = (
    ("loop", "phase_margin_deg", "Phase margin (deg)", "{:.1f}"),
    ("startup", "settle_error_pct", "Settling error (%)", "{:.2g}"),
    ("startup", "rail_peak_v", "Rail peak (V)", "{:.3f}"),
    ("startup", "start_vdda_v", "Start VDDA (V)", "{:.2f}"),
    ("startup", "rail_settled_v", "Settled rail (V)", "{:.3f}"),
    ("rail", "rail_max_v", "Highest rail, 16 codes (V)", "{:.3f}"),
    ("rail", "collector_max_v", "Highest collector (V)", "{:.3f}"),
    ("idle", "supply_current_ua", "Supply current (uA)", "{:.0f}"),
)

ATTEN_COLUMNS = (
    ("atten", "rms_error_db", "RMS error (dB)", "{:.3f}"),
    ("atten", "rms_phase_deg", "RMS phase (deg)", "{:.2f}"),
    ("atten", "return_loss_db", "Return loss (dB)", "{:.1f}"),
    ("atten", "ref_il_32g_db", "Reference loss at 32 GHz (dB)", "{:.2f}"),
    ("atten", "unpowered_atten_db", "Unpowered (dB)", "{:.2f}"),
    ("atten", "trim_code", "Trim code", "{:.0f}"),
    ("atten", "op_fallbacks", "Fallbacks", "{:.0f}"),
    ("atten", "ngspice_cpu_s", "ngspice CPU (s)", "{:.0f}"),
)

ROW = re.compile(r"^row (\w+), ([^:]+):\s*(.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


class CrossingError(Exception):
    pass


def relative(path):
    return str(Path(path).relative_to(ROOT))


def slow_deck():
    text = (ROOT / "benches" / "startup.sp").read_text()
    for old, new in SLOW_EDITS:
        if text.count(old) != 1:
            raise CrossingError(f"benches/startup.sp holds {old!r} {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def twin_rows(rows):
    """Each sampled row again without samples, so that signoff judges its figure at a single crossing run."""
    lines, seen = [], set()
    for row in rows:
        key = (row["figure"], row.get("min"), row.get("max"), row.get("stretch", False))
        if "samples" not in row or row["figure"].split(".")[0] not in BENCHES or key in seen:
            continue
        seen.add(key)
        lines += ["", "[[spec]]", f'name = "{row["name"]}_nominal"', f'figure = "{row["figure"]}"']
        lines += [f"{bound} = {row[bound]}" for bound in ("min", "max") if bound in row]
        if "unit" in row:
            lines.append(f'unit = "{row["unit"]}"')
        if row.get("stretch"):
            lines.append("stretch = true")
        lines.append(f'about = "{row["name"]} without mismatch"')
    return lines


def configuration():
    own = kit.CONFIG.read_text()
    rows = tomllib.loads(kit.LIMITS.read_text())["spec"] + tomllib.loads(own).get("spec", [])
    start = next((row for row in rows if row["figure"] == "startup.start_vdda_v"), None)
    if start is None:
        raise CrossingError("no row judges startup.start_vdda_v in signoff/verta.toml")
    lines = [own.rstrip(), "", "# crossing corners"]
    for name, process, passives, vdd, vddd in CORNERS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", "temp = 27",
                  *(f'{kind} = "{passives}"' for kind in ("res", "cap", "hbt")), f"params = {{vddd = {vddd}}}"]
    lines += ["", "# sampled rows without mismatch", *twin_rows(rows)]
    lines += ["", "# start-up on a 1 ms supply ramp", "", "[[bench]]", f'name = "{SLOW_BENCH}"',
              f'deck = "{relative(SLOW_DECK)}"', f'post = "python3 -m verta.settle --ramp {SLOW_RAMP_S:g}"',
              "", "[[spec]]", f'name = "{start["name"]}_slow_ramp"', f'figure = "{SLOW_BENCH}.start_vdda_v"',
              f"max = {start['max']}", 'unit = "V"', 'about = "start-up supply on a 1 ms ramp"']
    return "\n".join(lines) + "\n"


def command(benches, corner, temp, folder):
    return ["signoff", "sim", relative(CONFIG), *benches, "--corner", corner, "--at", f"temp={temp:g}",
            "--samples", "0", "-j", str(CORES), "--out", relative(folder)]


def parse(output, benches):
    """Figures of each bench and the rows that signoff judged, from what signoff sim prints."""
    figures, failures, rows = {}, {}, {}
    for line in output.splitlines():
        found = ROW.match(line)
        if found:
            rows[found[1]] = (found[2].strip(), found[3].strip())
            continue
        bench, _, rest = line.partition(" ")
        if bench not in benches or ": " not in rest:
            continue
        text = rest.split(": ", 1)[1]
        pairs = [FIGURE.match(item.strip()) for item in text.split(",")]
        if all(pairs):
            try:
                figures[bench] = {pair[1]: float(pair[2]) for pair in pairs}
            except ValueError:
                failures[bench] = text
        else:
            failures[bench] = text
    for bench in benches:
        if bench not in figures and bench not in failures:
            failures[bench] = "signoff sim printed no figures for this bench"
    return figures, failures, rows


def simulate(benches, corner, temp, name):
    folder = BUILD / name
    line = command(benches, corner, temp, folder)
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    figures, failures, rows = parse(done.stdout, benches)
    if done.returncode and not failures and not rows:
        failures = {bench: f"signoff sim exited with {done.returncode}" for bench in benches}
    return {"command": " ".join(line), "figures": figures, "failures": failures, "rows": rows,
            "netlists": {bench: netlist(folder / "spec" / bench) for bench in benches}}


def netlist(folder):
    """Schematic, or how many cells came from an extracted layout, from the cells that signoff gave a bench's run."""
    names = sorted(folder.glob("*/cells.spice"))
    if not names:
        return "unknown"
    lines = [line[2:] for line in names[0].read_text().splitlines() if line.startswith("* ")][1:]
    extracted = [line for line in lines if ", extracted" in line]
    return f"{len(extracted)} of {len(lines)} cells extracted" if extracted else "schematic"


def cell(result, bench, name, form):
    if bench in result["failures"]:
        return "failed"
    value = result["figures"].get(bench, {}).get(name)
    return "" if value is None else form.format(value)


def corner_text(name, corners):
    entry = corners[name]
    passives = "/".join(entry.get(kind, "typ") for kind in ("res", "cap", "hbt"))
    return f"{entry['process']} | {passives} | {entry['vdd']:g} | {entry.get('params', {}).get('vddd', '')}"


def outcomes(result, stretch):
    """Failed runs and binding rows that signoff did not find met."""
    found = [(f"bench {bench}", f"run failed: {reason}") for bench, reason in result["failures"].items()]
    found += [(row, f"{status}: {detail.split(' at ')[0]}") for row, (status, detail) in result["rows"].items()
              if not status.startswith("met") and row not in stretch]
    return found


def changed():
    """Circuits and benches that differ from the last commit, for the record."""
    done = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode:
        raise CrossingError(f"git status failed: {done.stderr.strip()}")
    return sorted(line[3:] for line in done.stdout.splitlines())


def write(results, slow, corners, stretch, edited):
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `make crossings` (scripts/crossings.py) on {kit.revision()} and is rewritten on "
        "every run. Each bench "
        "of the generator and the attenuator bench run once at each crossing of process, passives, supply and "
        "temperature that the specification's ranges allow, beyond the corners that CI runs, without mismatch. The "
        "configuration build/crossings/crossings.toml is signoff/verta.toml with the crossing corners added and each "
        "sampled row repeated without its samples, so that signoff judges every figure against the specification's "
        "limit. Each block is simulated as signoff/verta.toml gives it, from its schematic or from its extracted "
        "layout, and the netlist column names which, as read from the cells that signoff gave each run.",
        "",
        "Files under circuits and benches that differed from the last commit at this run: "
        + (", ".join(edited) if edited else "none") + ".",
        "",
        "## Points",
        "",
        "| Point | Case | Process | Resistors/capacitors/HBT | VDDA (V) | VDDD (V) | Temperature (C) | Command |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for index, (label, corner, temp) in enumerate(POINTS):
        lines.append(f"| {index + 1} | {label} | {corner_text(corner, corners)} | {temp:g} "
                     f"| `{results[index]['command']}` |")

    for title, columns in (("Generator", GENERATOR_COLUMNS), ("Attenuator", ATTEN_COLUMNS)):
        benches = {column[0] for column in columns}
        lines += ["", f"## {title}", "", "| Point | Netlist | " + " | ".join(column[2] for column in columns) + " |",
                  "|---|---|" + "---|" * len(columns)]
        for index, result in enumerate(results):
            kinds = sorted({result["netlists"].get(bench, "unknown") for bench in benches})
            lines.append(f"| {index + 1} | {', '.join(kinds)} | "
                         + " | ".join(cell(result, bench, name, form) for bench, name, _, form in columns) + " |")

    misses = [(index + 1, name, text) for index, result in enumerate(results)
              for name, text in outcomes(result, stretch)]
    lines += ["", "## Rows missed and failed runs", ""]
    if misses:
        lines += ["Stretch rows are left out here.", "", "| Point | Row or bench | Result |", "|---|---|---|"]
        lines += [f"| {point} | {name} | {text} |" for point, name, text in misses]
    else:
        lines.append("Every run gave its figures, and signoff found every binding row met at every point.")

    lines += ["", "## Start-up on a slow supply ramp", "",
              f"The startup bench with its VDDA ramp lengthened to {SLOW_RAMP_S * 1e3:g} ms. The start figure is the "
              "VDDA at which RAIL first enters 0.7 to 1.2 V.", "",
              "| Corner | Process | Resistors/capacitors/HBT | VDDA (V) | VDDD (V) | Temperature (C) | Netlist "
              "| Start VDDA (V) | Rail peak (V) | Settled rail (V) | Command |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp), result in zip(SLOW_POINTS, slow):
        values = [cell(result, SLOW_BENCH, name, form) for name, form in
                  (("start_vdda_v", "{:.2f}"), ("rail_peak_v", "{:.3f}"), ("rail_settled_v", "{:.3f}"))]
        kind = result["netlists"].get(SLOW_BENCH, "unknown")
        lines.append(f"| {corner} | {corner_text(corner, corners)} | {temp:g} | {kind} | " + " | ".join(values)
                     + f" | `{result['command']}` |")
    slow_misses = [(f"{corner}, {temp:g} C", name, text) for (corner, temp), result in zip(SLOW_POINTS, slow)
                   for name, text in outcomes(result, stretch)]
    if slow_misses:
        lines += ["", "| Slow ramp | Row or bench | Result |", "|---|---|---|"]
        lines += [f"| {point} | {name} | {text} |" for point, name, text in slow_misses]
    RECORD.write_text("\n".join(lines) + "\n")
    return [f"point {point}, {name}: {text}" for point, name, text in misses + slow_misses]


def main():
    args.parse("Each generator bench and the attenuator bench once at every crossing, recorded in doc/crossings.md.",
               corner=False)
    try:
        BUILD.mkdir(parents=True, exist_ok=True)
        SLOW_DECK.write_text(slow_deck())
        CONFIG.write_text(configuration())
        edited = changed()
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.stderr.write(f"crossings: {error}\n")
        return 1
    generated = tomllib.loads(CONFIG.read_text())
    corners = kit.corners() | {entry["name"]: entry for entry in generated["corner"]}
    rows = tomllib.loads(kit.LIMITS.read_text())["spec"] + generated["spec"]
    stretch = {row["name"] for row in rows if row.get("stretch")}

    results = []
    for label, corner, temp in POINTS:
        results.append(simulate(BENCHES, corner, temp, f"{corner}_{temp:g}C"))
        print(f"{label}, {corner}, {temp:g} C: {len(results[-1]['figures'])} of {len(BENCHES)} benches ran")
    slow = []
    for corner, temp in SLOW_POINTS:
        slow.append(simulate((SLOW_BENCH,), corner, temp, f"slow_ramp_{corner}_{temp:g}C"))
        print(f"1 ms ramp, {corner}, {temp:g} C: {'ran' if slow[-1]['figures'] else 'failed'}")

    misses = write(results, slow, corners, stretch, edited)
    for miss in misses:
        print(miss)
    print(f"see {relative(RECORD)}")
    failed = any(result["failures"] for result in results + slow)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
