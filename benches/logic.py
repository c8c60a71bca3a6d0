import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "tb" / "verta_ctrl_tb.sv", ROOT / "rtl" / "verta_ctrl.sv")
SUMMARY = re.compile(r"summary checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")


class BenchError(Exception):
    pass


def parse_summary(text):
    lines = [line.strip() for line in text.splitlines()]
    summaries = [line for line in lines if line.startswith("summary")]
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line, found {len(summaries)}")
    match = SUMMARY.fullmatch(summaries[0])
    if match is None:
        raise BenchError(f"unreadable summary: {summaries[0]!r}")
    checks, failures, unknown = (int(value) for value in match.groups())
    if checks == 0 or failures > checks:
        raise BenchError(f"summary out of range: {summaries[0]!r}")

    # every failed check prints its own line
    failed = [line for line in lines if line.startswith("fail:")]
    if len(failed) != failures:
        raise BenchError(f"summary counts {failures} failures, the log lists {len(failed)}")
    return {"failures": failures, "unknown_outputs": unknown, "checks": checks, "failed": failed}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(folder, sources=SOURCES):
    # the testbench goes first, and the RTL takes its timescale
    binary = folder / "verta_ctrl_tb.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                       *map(str, sources)]
    steps = (("compilation", compile_command), ("simulation", [tool("vvp"), "-n", str(binary)]))
    output = ""
    for step, command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{step}.log").write_text(output)
        if result.returncode != 0:
            raise BenchError(f"{step} failed with exit code {result.returncode}:\n{output.strip()}")
    return parse_summary(output)


def main(argv):
    place = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not place:
        print("logic: give a work folder or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(place).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in figures.pop("failed"):
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
