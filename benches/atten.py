import math
import os
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from verta import kit, metrics, rf, trim  # noqa: E402

# replica force and target: the replica's Ron over its rppd reference near 1 mA on a 0.95 V rail, typical
# corner, 27 C
# The force is a 1 V source behind 1 kohm, with compliance as on a tester. Only the voltages at REP_F and REP_S
# set the ratio, and the current is read for the Ron and reference figures alone.
FORCE_VOLTS = 1.0
FORCE_OHMS = 1e3
TARGET_RATIO = 1.355

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
RAIL_RANGE = (0.7, 1.25)
UNPOWERED_SHUNT_OHMS = 1e10
FREQUENCIES = np.linspace(25e9, 32e9, 15)
SWEEP = "sp lin 15 25G 32G"
OP_PLOT = "op1."
PARENTS = ("rail_gen", "atten_core", "verta_top")
ATT_BITS = 5
TRIM_BITS = 4

# Newton starting guesses for the generator loop: (node, volts at 27 C and 3.3 V, volts per kelvin, volts per
# volt of VDDA), from typical runs
GENERATOR_GUESSES = (("xgen.va", 0.654, -1.3e-3, 0), ("xgen.vb", 0.663, -1.3e-3, 0),
                     ("xgen.xamp.x1", 0.664, -1.3e-3, 0), ("xgen.xamp.x2", 0.733, -0.6e-3, 0),
                     ("xgen.xcore.c2", 0.598, -1.5e-3, 0), ("xgen.gp", 2.12, 0, 1), ("xgen.vg", 1.7, 0, 0),
                     ("rail", 0.9, 0, 0))

# rsil coefficients of the kit's model card, about 27 C
RSIL_TC1 = 3100e-6
RSIL_TC2 = 0.3e-6
RSIL_TOLERANCE = 1e-3


class BenchError(Exception):
    pass


@dataclass
class Point:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddd: float
    temp: float
    circuits: Path = Path("circuits")


@dataclass
class Record:
    choice: trim.Choice = None
    ratios: list = field(default_factory=list)
    rons: list = field(default_factory=list)
    references: list = field(default_factory=list)
    trim_rails: list = field(default_factory=list)
    rsil: tuple = ()
    temp: float = None
    rails: dict = field(default_factory=dict)
    sdd: dict = field(default_factory=dict)
    networks: dict = field(default_factory=dict)
    unpowered: np.ndarray = None
    cpu_seconds: float = None
    fallbacks: int = 0


def point_from_environment():
    names = ["HEADER", "NETLIST", "DIR", "VDD", "VDDD", "TEMP"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    value = os.environ.get
    try:
        return Point(Path(value("SIGNOFF_HEADER")), Path(value("SIGNOFF_NETLIST")), Path(value("SIGNOFF_DIR")),
                     float(value("SIGNOFF_VDD")), float(value("SIGNOFF_VDDD")), float(value("SIGNOFF_TEMP")))
    except ValueError as error:
        raise BenchError(f"a supply or temperature from signoff is not a number: {error}") from None


def point_from_kit(corner, folder, temp=None, vdd=None):
    """A point outside signoff, with the header and leaves written into its folder as signoff would."""
    entry = kit.corner(corner)
    temp = float(entry["temp"] if temp is None else temp)
    vdd = float(entry["vdd"] if vdd is None else vdd)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(entry["name"], temp=temp, vdd=vdd))
    try:
        (folder / "cells.spice").write_text(kit.netlist())
    except OSError as error:
        raise BenchError(f"a leaf cell is missing: {error.filename}") from None
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return Point(folder / "header.spice", folder / "cells.spice", folder, vdd,
                 float(entry.get("params", {}).get("vddd", 1.2)), temp, ROOT / "circuits")


def guess_name(node):
    return node.replace(".", "_")


def node_path(node):
    return node if "." not in node else f"xtop.{node}"


def guesses(temp, vdda):
    return {f"guess_{guess_name(node)}": volts + per_kelvin * (temp - TRIM_TEMP) + per_volt * (vdda - TRIM_VDD)
            for node, volts, per_kelvin, per_volt in GENERATOR_GUESSES}


def deck(point, powered=True, rail=None):
    lines = ["* verta attenuator bench"]
    for path in (point.header, point.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path.resolve()}")
    for name in PARENTS:
        path = point.circuits / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path.resolve()}")

    lines += [
        "",
        "xtop rfin_p rfin_n rfout_p rfout_n " + " ".join(f"att{bit}" for bit in range(ATT_BITS)) + " "
        + " ".join(f"trim{bit}" for bit in range(TRIM_BITS)) + " rail rep_f rep_s vdda vddd 0 verta_top",
        "",
        "* rf ports",
    ]
    lines += [f"vport{number} {node} 0 dc 0 ac 1 portnum {number} z0 50"
              for number, node in enumerate(["rfin_p", "rfin_n", "rfout_p", "rfout_n"], 1)]
    lines += ["", "* supplies", f"vvdda vdda 0 dc {'{vdd}' if powered else 0}", "vvddd vddd 0 dc {vddd}", "",
              "* control pins"]
    for name, count in (("att", ATT_BITS), ("trim", TRIM_BITS)):
        for bit in range(count):
            level = "{vddd}" if name == "att" else "0"
            lines += [f"v{name}{bit} {name}{bit}_logic 0 dc {level}", f"r{name}{bit} {name}{bit}_logic {name}{bit} 1k"]
    lines += ["", "* replica force", "vforce force 0 dc 0", f"rforce force rep_f {FORCE_OHMS:g}"]
    if powered:
        lines += [
            "",
            "* starting guesses for the generator loop",
            "* Its dc path has a fold that defeats gmin and source stepping, so without them each operating point",
            "* comes from a slow transient. They only start Newton, and RAIL is still checked in every state.",
            *(f".param {name}={volts:.4f}" for name, volts in guesses(TRIM_TEMP, TRIM_VDD).items()),
            ".nodeset " + " ".join(f"v({node_path(node)})={{guess_{guess_name(node)}}}"
                                   for node, *_ in GENERATOR_GUESSES),
        ]
    if rail is not None:
        lines += ["", "* gates on a fixed supply in place of the generator's rail", f"vfixed rail 0 dc {rail:.4f}"]
    lines += [
        "",
        "* rsil alone, to show that a temperature change acts",
        "vrsil rsil_a 0 dc 0.01",
        "xrsil rsil_a 0 0 rsil w=1u l=100u b=0",
        "",
        ".option keepopinfo",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def open_deck(text, folder, minutes=10):
    """An ngspice run of a deck in pipe mode, writing data files with their vector names."""
    try:
        session = kit.Session(text, folder, minutes)
        session.send("set wr_vecnames", "set wr_singlescale")
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return session


def open_run(point, minutes=10, powered=True, rail=None):
    return open_deck(deck(point, powered, rail), point.folder, minutes)


def set_pins(session, name, count, value, level):
    session.send(*(f"alter v{name}{bit} dc = {level * state}" for bit, state in enumerate(trim.bits(value, count))))


def operating_point(session, record, *commands):
    # ngspice falls back to a transient when the operating point fails, and says so only in passing
    if "Transient op" in session.send("destroy all", *commands):
        record.fallbacks += 1


def rsil_ohms(session, plot=""):
    return session.value("rsil_ohms", f"-0.01/{plot}i(vrsil)")


def search_trim(session, point, record, forced=None):
    """Replica Ron over its reference at every code, at 27 C and 3.3 V whatever the point; a given code overrides
    the choice."""
    session.send(f"option temp={TRIM_TEMP}", f"alter vvdda dc = {TRIM_VDD}", f"alter vforce dc = {FORCE_VOLTS}")
    for code in range(trim.CODES):
        set_pins(session, "trim", TRIM_BITS, code, point.vddd)
        operating_point(session, record, "op")
        force, sense = session.value("force_v", "v(rep_f)"), session.value("sense_v", "v(rep_s)")
        current = session.value("force_a", "-i(vforce)")
        try:
            record.ratios.append(trim.ratio(force, sense))
        except trim.TrimError as error:
            raise BenchError(f"trim code {code}: {error}") from None
        record.rons.append(sense / current)
        record.references.append((force - sense) / current)
        record.trim_rails.append(session.value("rail", "v(rail)"))
        if code == 0:
            record.rsil = (rsil_ohms(session),)
    try:
        record.choice = trim.choose(record.ratios, TARGET_RATIO)
    except trim.TrimError as error:
        raise BenchError(str(error)) from None
    if forced is not None:
        record.choice = trim.Choice(forced, record.ratios[forced], TARGET_RATIO)
    set_pins(session, "trim", TRIM_BITS, record.choice.code, point.vddd)
    session.send("alter vforce dc = 0")


def rsil_expected(temp):
    delta = temp - 27.0
    return 1 + RSIL_TC1 * delta + RSIL_TC2 * delta ** 2


def check_temperature(record, temp):
    cold, hot = record.rsil
    expected = rsil_expected(temp) / rsil_expected(TRIM_TEMP)
    if abs(hot / cold / expected - 1) > RSIL_TOLERANCE:
        raise BenchError(f"rsil moved by {hot / cold:.5f} from {TRIM_TEMP:g} to {temp:g} C, the kit's coefficient "
                         f"gives {expected:.5f}, so the temperature change did not act")


def sweep_state(session, point, record, state, name):
    """Sdd of one state, and RAIL at the operating point of its own analysis."""
    # keepopinfo makes the sp analysis keep its operating point as plot op1, the first after destroy all
    operating_point(session, record, SWEEP)
    rail = session.value("rail", f"{OP_PLOT}v(rail)")
    session.send(f"wrdata {name} " + " ".join(rf.SPICE_VECTORS))
    try:
        record.networks[name] = rf.read_network(point.folder / name, FREQUENCIES)
        return rf.differential(record.networks[name]), rail
    except (OSError, rf.ReductionError) as error:
        raise BenchError(f"state {state}: {error}") from None


def measure_states(session, point, record, states):
    # reset returns the circuit to the deck, at the point's own temperature and supply, with its mismatch draw kept
    session.send(*(f"alterparam {name}={volts:.4f}" for name, volts in guesses(point.temp, point.vdd).items()), "reset")
    session.send(f"option temp={point.temp}", f"alter vvdda dc = {point.vdd}")
    set_pins(session, "trim", TRIM_BITS, record.choice.code, point.vddd)
    record.temp = point.temp
    for state in states:
        set_pins(session, "att", ATT_BITS, state, point.vddd)
        record.sdd[state], rail = sweep_state(session, point, record, state, f"state{state:02d}.data")
        record.rails[state] = rail
        if not RAIL_RANGE[0] <= rail <= RAIL_RANGE[1]:
            raise BenchError(f"RAIL is {rail:.4f} V in state {state}, outside {RAIL_RANGE[0]} to {RAIL_RANGE[1]} V")
        if len(record.rsil) == 1:
            record.rsil += (rsil_ohms(session, OP_PLOT),)
            check_temperature(record, point.temp)


def measure_unpowered(point, record, minutes, state=metrics.STATES - 1):
    """The state with VDDA at 0 V, in a run of its own that starts from 0 V."""
    # Newton from the powered solution, and from the generator's starting guesses set to 0 V, each ended in NaN
    # inside an npn13G2 at some crossings and mismatch draws. Without VDDA the generator's inner nodes have no dc
    # path, and a fresh deck still failed at the slow corner, -45 C, so 10 Gohm from every node to ground holds
    # them; 0.1 nS is far below any conductance in the rf path.
    point = replace(point, folder=point.folder / "unpowered")
    session = open_run(point, minutes, powered=False)
    try:
        session.send(f"option rshunt={UNPOWERED_SHUNT_OHMS:g}")
        set_pins(session, "trim", TRIM_BITS, record.choice.code, point.vddd)
        set_pins(session, "att", ATT_BITS, state, point.vddd)
        record.unpowered, _ = sweep_state(session, point, record, state, f"unpowered{state:02d}.data")
        return session.close()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()


def simulate(point, states=range(metrics.STATES), unpowered=True, minutes=9, code=None, rail=None):
    """One ngspice run: the trim search, then the point's supply and temperature, then the states.

    A code sets the trim without the search's choice, and a rail puts the gates on a fixed supply.
    """
    record = Record()
    start = time.monotonic()
    session = open_run(point, minutes, rail=rail)
    try:
        search_trim(session, point, record, code)
        if states:
            measure_states(session, point, record, states)
        record.cpu_seconds = session.close()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()
    if unpowered:
        record.cpu_seconds += measure_unpowered(point, record, minutes - (time.monotonic() - start) / 60)
    return record


def figures(record):
    try:
        sdd21 = np.stack([record.sdd[state][:, 1, 0] for state in range(metrics.STATES)])
        rms_error, error_index = metrics.rms_error(sdd21)
        rms_phase, phase_index = metrics.rms_phase(sdd21)
        return_loss = metrics.return_loss_db(np.stack([record.sdd[state] for state in range(metrics.STATES)]))
    except (KeyError, metrics.MetricError) as error:
        raise BenchError(f"the states do not reduce: {error}") from None
    values = {
        "rms_error_db": rms_error,
        "rms_error_freq_ghz": FREQUENCIES[error_index] / 1e9,
        "rms_phase_deg": rms_phase,
        "rms_phase_freq_ghz": FREQUENCIES[phase_index] / 1e9,
        "return_loss_db": return_loss,
        "ref_il_32g_db": float(metrics.loss_db(sdd21[0, -1])),
        "trim_code": record.choice.code,
        "trim_at_limit": int(record.choice.at_limit),
        "replica_ratio": record.choice.ratio,
        "replica_target_ratio": record.choice.target,
        "replica_ron_ohm": record.rons[record.choice.code],
        "reference_ohm": record.references[record.choice.code],
        "rail_v": record.rails[0],
    }
    if record.unpowered is not None:
        # the least attenuation over the band, which is what holds the drive down while RAIL is off
        values["unpowered_atten_db"] = float(np.min(metrics.loss_db(record.unpowered[:, 1, 0])))
    cold, hot = record.rsil
    values["rsil_ratio"] = hot / cold
    values["rsil_ratio_kit"] = rsil_expected(record.temp) / rsil_expected(TRIM_TEMP)
    if record.cpu_seconds is not None:
        values["ngspice_cpu_s"] = record.cpu_seconds
    return values


def report(bench, values):
    """A bench's figures as signoff reads them; a figure that is not finite fails the bench."""
    for name, value in values.items():
        if not math.isfinite(value):
            sys.stderr.write(f"{bench}: {name} is {value}\n")
            return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main():
    try:
        point = point_from_environment()
        record = simulate(point)
        values = figures(record)
    except BenchError as error:
        sys.stderr.write(f"atten: {error}\n")
        return 1
    if record.fallbacks:
        sys.stderr.write(f"atten: note: {record.fallbacks} operating points converged only by ngspice's transient fallback\n")
    return report("atten", values)


if __name__ == "__main__":
    sys.exit(main())
