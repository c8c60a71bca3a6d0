import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from verta import cascade, kit  # noqa: E402

TEMPS = (-45.0, 27.0, 85.0)
FOLDER = ROOT / "build" / "bit16"
BITS = 6
# two ngspice runs at a time
WORKERS = 2
# the 16 dB bit as two 8 dB cells: the orders tried, each cell with its bit
PAIRS = {
    "0.5, 8, 4, 8, 8, 2, 1": [("att_bt05", 0), ("att_pi8", 5), ("att_bt4", 3), ("att_pi8", 4), ("att_pi8", 5),
                              ("att_bt2", 2), ("att_bt1", 1)],
    "0.5, 8, 4, 2, 8, 8, 1": [("att_bt05", 0), ("att_pi8", 5), ("att_bt4", 3), ("att_bt2", 2), ("att_pi8", 4),
                              ("att_pi8", 5), ("att_bt1", 1)],
}
CELLS = ["att_bt05", "att_bt1", "att_bt2", "att_bt4", "att_pi8", "att_pi16", "att_pi16_bare"]


def design():
    """The 6-bit cells in signal order with their bits, and the series inductors, from atten_core6 and verta_top6."""
    core = (ROOT / "circuits" / "atten_core6.sp").read_text()
    top = (ROOT / "circuits" / "verta_top6.sp").read_text()
    drives = {gate: int(bit) for bit, gate in re.findall(r"^xd\d+ ATT(\d) (\S+) ", core, re.M)}
    cells = [(name, drives[gate]) for _, gate, name in re.findall(r"^x(\d+) (?:\S+ ){4}(\S+) \S+ \S+ (\S+)$", core, re.M)]
    henries = [float(value) * 1e-12 for value in re.findall(r"^xl\d+p \S+ \S+ ind_q15 l=(\S+)p$", top, re.M)]
    if sorted(bit for _, bit in cells) != list(range(BITS)) or len(henries) != len(cells) + 1:
        raise SystemExit("bit16: atten_core6 and verta_top6 do not read as six cells between seven inductor pairs")
    return cells, henries


def bare(text):
    """The extracted att_pi16 without its MIMs, as att_pi16_bare."""
    start, end = text.index(".subckt att_pi16 "), text.index(".ends att_pi16")
    lines = [line for line in text[start:end].splitlines() if not re.search(r" cap_(rf)?cmim ", line)]
    return "\n".join(lines).replace("att_pi16", "att_pi16_bare") + "\n.ends att_pi16_bare\n"


def point_networks(corner, temp):
    """Each cell's Sdd in both states at the rail that the trim sets at this corner and temperature."""
    folder = FOLDER / f"{corner}_{temp:g}C"
    try:
        point = atten.point_from_kit(corner, folder / "trim", temp=temp)
        record = atten.simulate(point, states=(), unpowered=False)
        cells = kit.netlist(kit.LEAF_CELLS6, kit.CONFIG6)
    except (atten.BenchError, kit.KitError) as error:
        raise SystemExit(f"bit16: {corner} at {temp:g} C: {error}") from None
    (folder / "header.spice").write_text(kit.header(corner, temp=temp))
    (folder / "cells.spice").write_text(cells + bare(cells))
    includes = [folder / "header.spice", folder / "cells.spice"]
    try:
        return {name: cascade.cell_networks(includes, name, record.start[atten.RAIL_NODE], point.vddd, folder)
                for name in CELLS}
    except cascade.CascadeError as error:
        raise SystemExit(f"bit16: {corner} at {temp:g} C: {error}") from None


def rows(label, points, cells, henries):
    lines = []
    for (corner, temp), networks in points.items():
        found = cascade.figures(cascade.states(cells, henries, networks, BITS))
        lines.append(f"| {label} | {corner} | {temp:g} | {found['rms_error_db']:.3f} | {found['rms_phase_deg']:.2f} "
                     f"| {found['return_loss_db']:.2f} | {found['ref_il_32g_db']:.2f} |")
    return lines


def picohenries(henries):
    return ", ".join(f"{value * 1e12:.0f}" for value in henries)


def main():
    parser = argparse.ArgumentParser(description="The 16 dB bit as one Pi cell against two 8 dB Pi cells, over the "
                                                 "64 states at every corner and temperature.")
    parser.add_argument("--tune", action="store_true", help="fit the series inductors of atten_core6's order")
    options = parser.parse_args()
    cells, henries = design()
    points = [(corner, temp) for corner in kit.corners() for temp in TEMPS]
    with ThreadPoolExecutor(WORKERS) as pool:
        networks = dict(zip(points, pool.map(lambda point: point_networks(*point), points)))

    if options.tune:
        fitted = cascade.tune(networks, cells, BITS)
        print(f"series inductors, input to output (pH): {picohenries(fitted)}")
        print("\n".join(rows("fitted", networks, cells, fitted)))
        return 0

    print(f"{kit.revision()}, extracted cells, gates on the trimmed rail of each point")
    print("")
    print("| 16 dB bit | Corner | Temperature (C) | RMS error (dB) | RMS phase (deg) | Return loss (dB) "
          "| Reference loss at 32 GHz (dB) |")
    print("|---|---|---|---|---|---|---|")
    print("\n".join(rows("one Pi cell", networks, cells, henries)))
    bare_cells = [("att_pi16_bare" if name == "att_pi16" else name, bit) for name, bit in cells]
    print("\n".join(rows("one Pi cell without its MIMs", networks, bare_cells, henries)))
    for order, pair in PAIRS.items():
        fitted = cascade.tune(networks, pair, BITS)
        print("\n".join(rows(f"two 8 dB cells, {order} dB, {picohenries(fitted)} pH", networks, pair, fitted)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
