import argparse
import csv
import os
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.crossings import netlist  # noqa: E402
from verta import kit  # noqa: E402

LIMITS = ROOT / "signoff" / "verta.limits.toml"
# one ngspice run a core, one thread each
CORES = os.cpu_count() or 1

# the trim code is no row of its own, so the generated configuration adds one that gates nothing
TRIM_ROW = "trim_code"
TRIM_LIMITS = (0, 15)

ATTEN_ROWS = ("rms_atten_error", "rms_phase_error", "return_loss", "op_fallbacks", TRIM_ROW)


@dataclass(frozen=True)
class Width:
    config: Path
    record: Path
    bench: str
    # bench, corner, temperature, rows
    runs: tuple


# the two splits of resistors and MIM with the largest errors, as in the split stretch rows
SPLITS = ("fast_rbcs_cwcs", "tt_rbcs_cwcs")

# the 6-bit configuration holds the generator to nothing, so its record has the attenuator alone
WIDTHS = {
    5: Width(ROOT / "signoff" / "verta.toml", ROOT / "doc" / "mismatch.md", "atten",
             (("atten", "slow", 27, ATTEN_ROWS), ("atten", "fast", 85, ATTEN_ROWS),
              *(("atten", split, 27, ATTEN_ROWS) for split in SPLITS),
              ("rail", "fast", 85, ("rail_max", "collector_max")))),
    6: Width(ROOT / "signoff" / "verta6.toml", ROOT / "doc" / "mismatch6.md", "atten6",
             (("atten6", "slow", 27, ATTEN_ROWS), ("atten6", "fast", 85, ATTEN_ROWS),
              *(("atten6", split, 27, ATTEN_ROWS) for split in SPLITS))),
}

SAMPLE = re.compile(r"^(\S+) temp=(\S+) sample (\d+)$")


class ReductionError(Exception):
    pass


def build(width):
    return ROOT / "build" / ("mismatch" if width.bench == "atten" else f"mismatch_{width.bench}")


def configuration(width):
    return width.config.read_text().rstrip() + "\n".join([
        "", "", "# trim code of each sample, recorded for the mismatch record", "", "[[spec]]", f'name = "{TRIM_ROW}"',
        f'figure = "{width.bench}.trim_code"', f"min = {TRIM_LIMITS[0] + 1}", f"max = {TRIM_LIMITS[1] - 1}", "stretch = true",
        "samples = 10", 'about = "trim code chosen at 27 C, away from both ends of its span"', "",
    ])


def read(path):
    """The rows of a values.csv that signoff wrote: row, where, value, unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"{path} is missing")
    with open(path, newline="") as file:
        table = list(csv.DictReader(file))
    needed = {"row", "where", "value", "unit", "netlist"}
    if not table or not needed <= set(table[0]):
        raise ReductionError(f"{path} does not hold the columns {', '.join(sorted(needed))}")
    return table


def samples(table, row, count, corner, temp):
    """The values of one row, one a sample, checked to be exactly samples 1 to count of that point."""
    found = {}
    for entry in table:
        if entry["row"] != row:
            continue
        where = SAMPLE.match(entry["where"] or "")
        if not where or where[1] != corner or float(where[2]) != temp:
            raise ReductionError(f"row {row} has a value at {entry['where']!r}, not a sample at {corner}, {temp:g} C")
        number = int(where[3])
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise ReductionError(f"row {row}, sample {number}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ReductionError(f"row {row}, sample {number} is {value}")
        if number in found:
            raise ReductionError(f"row {row} has sample {number} twice")
        found[number] = value
    if sorted(found) != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(found))
        raise ReductionError(f"row {row} has {len(found)} of {count} samples"
                             + (f"; missing {', '.join(map(str, missing[:5]))}" if missing else ""))
    return found


def reduce(values, sense):
    """Mean, sigma and the worst sample: the highest for a row with a max, the lowest for one with a min."""
    if sense not in ("max", "min"):
        raise ReductionError(f"a row is judged by max or min, not {sense!r}")
    if len(values) < 2:
        raise ReductionError("a spread needs at least 2 samples")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    pick = max if sense == "max" else min
    worst = pick(values, key=values.get)
    return {"mean": mean, "sigma": sigma, "worst": values[worst], "worst_sample": worst, "count": len(numbers)}


def at_limit(values):
    return sum(1 for value in values.values() if round(value) in TRIM_LIMITS)


def limits(width):
    table = tomllib.loads(width.config.read_text())
    rows = (tomllib.loads(LIMITS.read_text())["spec"] if "include" in table else []) + table.get("spec", [])
    return {row["name"]: row for row in rows}


def sense_of(row):
    if "max" in row and "min" not in row:
        return "max"
    if "min" in row and "max" not in row:
        return "min"
    raise ReductionError(f"row {row['name']} has no single bound")


def command(config, bench, corner, temp, count, folder):
    return ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--at", f"temp={temp:g}",
            "--samples", str(count), "-j", str(CORES), "--out", str(folder.relative_to(ROOT))]


def reduce_run(table, bench, corner, temp, names, count, rows):
    result = {"rows": []}
    for name in names:
        values = samples(table, name, count, corner, temp)
        if name == TRIM_ROW:
            result["trim_at_limit"] = at_limit(values)
            result["trim_range"] = (min(values.values()), max(values.values()))
            continue
        row = rows[name]
        sense = sense_of(row)
        limit = f"{'at most' if sense == 'max' else 'at least'} {row[sense]:g} {row.get('unit', '')}".rstrip()
        result["rows"].append({"name": name, "limit": limit, **reduce(values, sense)})
    return result


def write(width, results, count):
    target = "make mismatch" if width.bench == "atten" else "make mismatch BITS=6"
    generated = build(width).relative_to(ROOT) / "mismatch.toml"
    lines = [
        "# Mismatch" if width.bench == "atten" else "# Mismatch of the 6-bit circuit",
        "",
        f"This file is generated by `{target}` (scripts/mismatch.py) on {kit.revision()} and is rewritten on every "
        "run. Each point "
        f"below is {count} fixed-seed mismatch samples of one bench through `signoff sim`, reduced from the "
        f"spec/values.csv that it writes. The configuration {generated} is {width.config.relative_to(ROOT)} with one "
        "more row that records each sample's trim code and gates nothing. The netlist column says whether any cell "
        "came from an extracted layout, as read from the cells that signoff gave one of its runs. Sigma is the "
        "sample standard deviation. The worst sample is the highest for a row with a maximum and the lowest for a "
        "row with a minimum, and the limits are the specification's.",
        "",
        "| Bench | Corner | Temperature (C) | Netlist | Row | Limit | Mean | Sigma | Worst | Worst sample |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (bench, corner, temp, _), result in zip(width.runs, results):
        for row in result["rows"]:
            lines.append(f"| {bench} | {corner} | {temp:g} | {result['netlist']} | {row['name']} "
                         f"| {row['limit']} | {row['mean']:.4g} | {row['sigma']:.3g} | {row['worst']:.4g} "
                         f"| {row['worst_sample']} |")
    lines += ["", "## Trim", "", "| Corner | Temperature (C) | Codes chosen | Dies trimmed at code 0 or 15 |",
              "|---|---|---|---|"]
    for (bench, corner, temp, names), result in zip(width.runs, results):
        if TRIM_ROW in names:
            low, high = result["trim_range"]
            lines.append(f"| {corner} | {temp:g} | {low:.0f} to {high:.0f} | {result['trim_at_limit']} of {count} |")
    lines += ["", "## Commands", ""]
    lines += [f"- `{' '.join(result['command'])}`" for result in results]
    width.record.write_text("\n".join(lines) + "\n")


def count_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 2:
        raise argparse.ArgumentTypeError("at least 2 samples are needed for a spread")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mismatch",
                                     description="Mismatch samples of the atten and rail benches, in doc/mismatch.md.")
    parser.add_argument("--samples", type=count_argument, default=100, help="samples at each point")
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), default=5, help="width of the core")
    options = parser.parse_args(argv)
    width = WIDTHS[options.bits]
    folder = build(width)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "mismatch.toml"
    config.write_text(configuration(width))
    try:
        rows = limits(width)
        results = []
        for bench, corner, temp, names in width.runs:
            run = folder / f"{bench}_{corner}_{temp:g}C"
            line = command(config, bench, corner, temp, options.samples, run)
            print(" ".join(line), flush=True)
            subprocess.run(line, cwd=ROOT, stdout=subprocess.DEVNULL)
            table = read(run / "spec" / "values.csv")
            result = reduce_run(table, bench, corner, temp, names, options.samples, rows)
            results.append(result | {"command": line, "netlist": netlist(run / "spec" / bench)})
    except ReductionError as error:
        sys.stderr.write(f"mismatch: {error}\n")
        return 1
    write(width, results, options.samples)
    print(f"see {width.record.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
