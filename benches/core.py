import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import atten  # noqa: E402
from verta import kit  # noqa: E402

# leaves that stay schematic: the rail generator, the replica and the inductor model
SCHEMATIC_CELLS = ("ind_q15", "replica", "gen_banba", "gen_opamp", "gen_startup", "gen_lvlshift", "gen_dac", "gen_follower")
FIGURES = ("rms_error_db", "rms_error_freq_ghz", "rms_phase_deg", "return_loss_db", "ref_il_32g_db", "trim_code",
           "trim_at_limit", "rail_v", "ngspice_cpu_s")


def netlist(point):
    """The drawn cells as signoff gives them, followed by the schematic leaves."""
    if not point.netlist.is_file():
        raise atten.BenchError(f"{point.netlist} is missing")
    try:
        schematics = kit.netlist(SCHEMATIC_CELLS)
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
