import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import atten  # noqa: E402

# leaves that stay schematic here: the rail generator, whose drawn cells this configuration does not extract, the
# replica and the inductor model
SCHEMATIC_CELLS = ("ind_q15", "replica", "gen_npn", "gen_pair", "gen_mirror", "gen_startup", "gen_lvlshift", "gen_follower")
FIGURES = ("rms_error_db", "rms_error_freq_ghz", "rms_phase_deg", "return_loss_db", "ref_il_32g_db", "trim_code",
           "trim_at_limit", "rail_v", "ngspice_cpu_s")


def netlist(point):
    """The drawn cells as signoff gives them, followed by the schematic leaves."""
    if not point.netlist.is_file():
        raise atten.BenchError(f"{point.netlist} is missing")
    try:
        schematics = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in SCHEMATIC_CELLS)
    except OSError as error:
        raise atten.BenchError(f"a leaf cell is missing: {error.filename}") from None
    path = point.folder / "core_cells.spice"
    path.write_text(point.netlist.read_text() + "\n" + schematics)
    return replace(point, netlist=path)


def main():
    try:
        point = netlist(replace(atten.point_from_environment(), circuits=ROOT / "circuits"))
        values = atten.figures(atten.simulate(point, unpowered=False))
    except atten.BenchError as error:
        sys.stderr.write(f"core: {error}\n")
        return 1
    for name in FIGURES:
        value = values[name]
        if not math.isfinite(value):
            sys.stderr.write(f"core: {name} is {value}\n")
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
