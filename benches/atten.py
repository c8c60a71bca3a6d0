import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from verta import kit, metrics, nodes, rf, trim  # noqa: E402

# replica force and target: the replica's Ron over its rppd reference near 1 mA on a 0.95 V rail, typical
# corner, 27 C; the drawn replica's extraction gives the schematic's ratio at every code to four digits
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
# subcircuits above the leaf cells, which signoff leaves to the bench
GENERATOR_PARENTS = ("gen_banba", "gen_opamp", "gen_dac", "rail_gen")
ATT_BITS = 5
# core and top of each width; the 5-bit ones are the default everywhere
TOPS = {5: ("atten_core", "verta_top"), 6: ("atten_core6", "verta_top6")}
TRIM_BITS = trim.BITS

# Newton starting guesses for the generator loop at 27 C and 3.3 V, from typical runs
TRIM_GUESSES = (("xtop.xgen.va", 0.654), ("xtop.xgen.vb", 0.663), ("xtop.xgen.xcore.c2", 0.598),
                ("xtop.xgen.gp", 2.12), ("xtop.xgen.vg", 1.7), ("rail", 0.9))
# The op-amp's mirror nodes sit one thick-oxide NMOS gate voltage above VSS, which moves by about 40 mV with the MOS
# corner; from the typical guess Newton missed at fast dies with mismatch, so each MOS corner has its own. Its tail
# node, a PMOS gate voltage above the inputs, needs one too: left free, Newton missed on some typical dies.
MIRROR_NODES = ("xtop.xgen.xamp.x1", "xtop.xgen.xamp.x2", "xtop.xgen.xamp.t")
MIRROR_GUESSES = {"tt": (0.664, 0.733, 1.302), "ss": (0.702, 0.770, 1.345), "ff": (0.624, 0.694, 1.260)}
HV_CORNER = re.compile(r"^\.lib \S*cornerMOShv\.lib mos_([a-z]+)", re.M)
# The level shifters' latch outputs both start at VDDA, so that the pull-down that each trim pin turns on settles its
# latch. From 0 V Newton fell back to gmin stepping at the eight codes with TRIM1 low on one fast die.
LATCH_GUESSES = tuple((f"xtop.xgen.xdac.{side}{bit}", TRIM_VDD) for bit in range(TRIM_BITS) for side in "hs")
# Every switch is off at that start, so each code unit's drain starts at VDDA too, where an off unit's own channel
# holds it. From 0 V Newton took up to 150 iterations at a trim code, and on one typical die with mismatch ended in NaN
# at every code that the search tried; from VDDA it takes 20 to 35.
DRAIN_GUESSES = tuple((f"xtop.xgen.xdac.d{bit}", TRIM_VDD) for bit in range(TRIM_BITS))
# the generator, whose nodes start every operating point away from the trim
# The replica's nodes are left out: its reference nodes join only kit resistors, and KLU, which the transient
# benches use, finds no matrix element there for a nodeset.
GENERATOR = ("rail_gen",)
RAIL_NODE = "rail"
# The npn13G2 dummy ring, a bank of diodes fed by a small current, starts 0.1 V above its own solution. From at or
# below it Newton missed at the fast corner, 85 C, and with no nodeset at one slow die at 85 C; from above, the
# diodes' current falls monotonically to the solution.
LIFTED_NODES = {"xtop.xgen.xcore.dum": 0.1}
# continuation from the trim's solution to the point's own supply and temperature
SUPPLY_STEP = 0.05
# Newton follows 27 to 85 C in one step, but cooling steps of 12 C fell back to gmin stepping at about half the
# points at -45 C and steps of 8 C held at every one tried, so cooling takes 6 C steps
HEATING_STEP = 60.0
COOLING_STEP = 6.0
# ngspice prints one of these when Newton from the starting point failed
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)
FALLBACK_START = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping|transient op started", re.I)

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
    bits: int = ATT_BITS


@dataclass
class Record:
    choice: trim.Choice = None
    ratios: dict = field(default_factory=dict)
    rons: dict = field(default_factory=dict)
    references: dict = field(default_factory=dict)
    trim_rails: dict = field(default_factory=dict)
    rsil: tuple = ()
    temp: float = None
    rails: dict = field(default_factory=dict)
    sdd: dict = field(default_factory=dict)
    networks: dict = field(default_factory=dict)
    unpowered: np.ndarray = None
    start: dict = field(default_factory=dict)
    cpu_seconds: float = None
    fallbacks: int = 0
    unpowered_fallbacks: int = None
    bits: int = ATT_BITS


def point_from_environment(bits=ATT_BITS):
    names = ["HEADER", "NETLIST", "DIR", "VDD", "VDDD", "TEMP"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    value = os.environ.get
    try:
        return Point(Path(value("SIGNOFF_HEADER")), Path(value("SIGNOFF_NETLIST")), Path(value("SIGNOFF_DIR")),
                     float(value("SIGNOFF_VDD")), float(value("SIGNOFF_VDDD")), float(value("SIGNOFF_TEMP")),
                     bits=bits)
    except ValueError as error:
        raise BenchError(f"a supply or temperature from signoff is not a number: {error}") from None


def point_from_kit(corner, folder, temp=None, vdd=None, bits=ATT_BITS):
    """A point outside signoff, with the header and leaves written into its folder as signoff would."""
    entry = kit.corner(corner)
    temp = float(entry["temp"] if temp is None else temp)
    vdd = float(entry["vdd"] if vdd is None else vdd)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(entry["name"], temp=temp, vdd=vdd))
    try:
        (folder / "cells.spice").write_text(kit.netlist(kit.leaf_cells(bits), kit.config(bits)))
    except OSError as error:
        raise BenchError(f"a leaf cell is missing: {error.filename}") from None
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return Point(folder / "header.spice", folder / "cells.spice", folder, vdd,
                 float(entry.get("params", {}).get("vddd", 1.2)), temp, ROOT / "circuits", bits)


def widths(bits):
    if bits not in TOPS:
        raise BenchError(f"no core of {bits} bits; use {' or '.join(map(str, TOPS))}")
    return TOPS[bits]


def parents(point):
    return [*GENERATOR_PARENTS, *widths(point.bits)]


def parent_texts(point):
    texts = []
    for path in (point.netlist, *(point.circuits / f"{name}.sp" for name in parents(point))):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        texts.append(path.read_text())
    return texts


def generator_nodes(point):
    """Every node of the generator in the whole circuit, RAIL first."""
    try:
        found = nodes.subcircuits(*parent_texts(point))
        names = [RAIL_NODE]
        top = widths(point.bits)[1]
        for child in GENERATOR:
            paths = nodes.instances(found, top, "xtop", child)
            if not paths:
                raise BenchError(f"{top} holds no {child}")
            for path in paths:
                names += nodes.internal_nodes(found, child, path)
    except nodes.NetlistError as error:
        raise BenchError(f"the netlist does not read: {error}") from None
    return names


def trim_guesses(header):
    """The trim's starting guesses, the mirror nodes' at the header's thick-oxide MOS corner (typical if it names
    none)."""
    found = HV_CORNER.findall(Path(header).read_text())
    if len(set(found)) > 1 or (found and found[0] not in MIRROR_GUESSES):
        raise BenchError(f"the header's thick-oxide MOS corner {', '.join(sorted(set(found)))} has no starting guesses")
    mirror = MIRROR_GUESSES[found[0] if found else "tt"]
    return TRIM_GUESSES + LATCH_GUESSES + DRAIN_GUESSES + tuple(zip(MIRROR_NODES, mirror))


def nodeset_lines(names, guesses):
    """Nodesets of the generator: the trim's guesses, or each node from the point's own solution."""
    # .if is evaluated again on reset, so alterparam point_start=1 switches from one set to the other
    lines = [".param point_start=0", *(f".param start{index}=0" for index in range(len(names))),
             ".if (point_start == 1)"]
    lines += [f".nodeset v({name})={{start{index}}}" for index, name in enumerate(names)]
    lines += [".else", *(f".nodeset v({name})={volts}" for name, volts in guesses), ".endif"]
    return lines


def deck(point, powered=True, rail=None):
    lines = ["* verta attenuator bench"]
    for path in (point.header, point.netlist, *(point.circuits / f"{name}.sp" for name in parents(point))):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path.resolve()}")

    lines += [
        "",
        "xtop rfin_p rfin_n rfout_p rfout_n " + " ".join(f"att{bit}" for bit in range(point.bits)) + " "
        + " ".join(f"trim{bit}" for bit in range(TRIM_BITS)) + f" rail rep_f rep_s vdda vddd 0 {widths(point.bits)[1]}",
        "",
        "* rf ports",
    ]
    lines += [f"vport{number} {node} 0 dc 0 ac 1 portnum {number} z0 50"
              for number, node in enumerate(["rfin_p", "rfin_n", "rfout_p", "rfout_n"], 1)]
    lines += ["", "* supplies", f"vvdda vdda 0 dc {'{vdd}' if powered else 0}", "vvddd vddd 0 dc {vddd}", "",
              "* control pins"]
    for name, count in (("att", point.bits), ("trim", TRIM_BITS)):
        for bit in range(count):
            level = "{vddd}" if name == "att" else "0"
            lines += [f"v{name}{bit} {name}{bit}_logic 0 dc {level}", f"r{name}{bit} {name}{bit}_logic {name}{bit} 1k"]
    lines += ["", "* replica force", "vforce force 0 dc 0", f"rforce force rep_f {FORCE_OHMS:g}"]
    if powered:
        lines += ["", "* starting guesses for the generator",
                  "* Newton from the trim's guesses alone misses hot at 3.0 V, so away from the trim every node of the",
                  "* generator starts from the point's own solution, reached by dc sweeps from the trim.",
                  *nodeset_lines(generator_nodes(point), trim_guesses(point.header))]
    if rail is not None:
        lines += ["", "* gates on a fixed supply in place of the generator's rail", f"vfixed rail 0 dc {rail:.4f}"]
    if powered:
        # KLU gives the figures of Sparse to nine digits at a quarter less CPU; unpowered, it needed gmin stepping
        lines += ["", ".option klu"]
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


def open_deck(text, folder):
    """An ngspice run of a deck in pipe mode, writing data files with their vector names."""
    try:
        session = kit.Session(text, folder)
        session.send("set wr_vecnames", "set wr_singlescale")
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return session


def open_run(point, powered=True, rail=None):
    return open_deck(deck(point, powered, rail), point.folder)


def set_pins(session, name, count, value, level):
    session.send(*(f"alter v{name}{bit} dc = {level * state}" for bit, state in enumerate(trim.bits(value, count))))


def operating_point(session, record, *commands):
    # ngspice falls back to gmin or source stepping, then to a transient, and says so only in passing
    if FALLBACK.search(session.send("destroy all", *commands)):
        record.fallbacks += 1


def rsil_ohms(session, plot=""):
    return session.value("rsil_ohms", f"-0.01/{plot}i(vrsil)")


def search_trim(session, point, record, forced=None, full=False):
    """Replica Ron over its reference at 27 C and 3.3 V whatever the point, code by code as the successive
    approximation asks, or at every code when full; a given code overrides the choice."""
    session.send(f"option temp={TRIM_TEMP}", f"alter vvdda dc = {TRIM_VDD}", f"alter vforce dc = {FORCE_VOLTS}")

    def measure(code):
        if code not in record.ratios:
            set_pins(session, "trim", TRIM_BITS, code, point.vddd)
            operating_point(session, record, "op")
            force, sense = session.value("force_v", "v(rep_f)"), session.value("sense_v", "v(rep_s)")
            current = session.value("force_a", "-i(vforce)")
            try:
                record.ratios[code] = trim.ratio(force, sense)
            except trim.TrimError as error:
                raise BenchError(f"trim code {code}: {error}") from None
            record.rons[code] = sense / current
            record.references[code] = (force - sense) / current
            record.trim_rails[code] = session.value("rail", "v(rail)")
            if not record.rsil:
                record.rsil = (rsil_ohms(session),)
        return record.ratios[code]

    for code in range(trim.CODES) if full else ():
        measure(code)
    try:
        if forced is None:
            record.choice, _ = trim.search(measure, TARGET_RATIO)
        else:
            record.choice = trim.Choice(forced, measure(forced), TARGET_RATIO)
    except trim.TrimError as error:
        raise BenchError(str(error)) from None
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


def solution(session, names, swept):
    """Node voltages at the last point of a dc sweep, or of an operating point."""
    expressions = [f"v({name})[last]" if swept else f"v({name})" for name in names]
    text = session.send(*(["let last = length(v(rail)) - 1"] if swept else []), "print " + " ".join(expressions))
    found = dict(re.findall(r"^(\S+) = (\S+)$", text, re.M))
    try:
        volts = [float(found[expression]) for expression in expressions]
    except (KeyError, ValueError):
        raise BenchError("ngspice printed no voltage for a node of the generator") from None
    if not all(map(math.isfinite, volts)):
        raise BenchError("a node of the generator is not finite")
    return dict(zip(names, volts))


def lifted(start):
    """A point's solution as the nodesets that start Newton from it."""
    return {name: volts + LIFTED_NODES.get(name, 0.0) for name, volts in start.items()}


def restart(session, start):
    # reset returns the circuit to the deck, at the point's own temperature and supply, with its mismatch draw kept
    session.send("alterparam point_start=1",
                 *(f"alterparam start{index}={volts:.6f}" for index, volts in enumerate(lifted(start).values())),
                 "reset")


def continuation(session, record, names, variable, start, stop, step):
    """A dc sweep from start to stop in equal steps of at most step; its last point's solution."""
    count = math.ceil(abs(stop - start) / step - 1e-9)
    if count == 0:
        operating_point(session, record, "op")
        return solution(session, names, swept=False)
    operating_point(session, record, f"dc {variable} {start:g} {stop:g} {(stop - start) / count:.6g}")
    return solution(session, names, swept=True)


def start_point(session, point, record):
    """The chosen code at the point's supply and temperature, each node of the generator started near its solution.

    Newton starts from the trim's own guesses only at 27 C and 3.3 V. A sweep of VDDA at 27 C and then one of the
    temperature carry the solution to the point, each step started from the last, and a move that the point does
    not need is left out.
    """
    names = generator_nodes(point)
    cooling = point.temp < TRIM_TEMP
    moves = [("vvdda", TRIM_VDD, point.vdd, SUPPLY_STEP),
             ("temp", TRIM_TEMP, point.temp, COOLING_STEP if cooling else HEATING_STEP)]
    moves = [move for move in moves if move[1] != move[2]] or moves[:1]
    vdd = TRIM_VDD
    session.send("alter vforce dc = 0")
    for variable, begin, end, step in moves:
        session.send(f"option temp={TRIM_TEMP}", f"alter vvdda dc = {vdd}")
        set_pins(session, "trim", TRIM_BITS, record.choice.code, point.vddd)
        record.start = continuation(session, record, names, variable, begin, end, step)
        restart(session, record.start)
        vdd = point.vdd
    session.send(f"option temp={point.temp}", f"alter vvdda dc = {point.vdd}")
    set_pins(session, "trim", TRIM_BITS, record.choice.code, point.vddd)
    record.temp = point.temp


def measure_states(session, point, record, states):
    for state in states:
        set_pins(session, "att", point.bits, state, point.vddd)
        record.sdd[state], rail = sweep_state(session, point, record, state, f"state{state:02d}.data")
        record.rails[state] = rail
        if not RAIL_RANGE[0] <= rail <= RAIL_RANGE[1]:
            raise BenchError(f"RAIL is {rail:.4f} V in state {state}, outside {RAIL_RANGE[0]} to {RAIL_RANGE[1]} V")
        if len(record.rsil) == 1:
            record.rsil += (rsil_ohms(session, OP_PLOT),)
            check_temperature(record, point.temp)


def measure_unpowered(point, record, state=None):
    """The state with VDDA at 0 V, in a run of its own that starts from 0 V."""
    # Newton from the powered solution, and from the generator's starting guesses set to 0 V, each ended in NaN
    # inside an npn13G2 at some crossings and mismatch draws. Without VDDA the generator's inner nodes have no dc
    # path, and a fresh deck still failed at the slow corner, -45 C, so 10 Gohm from every node to ground holds
    # them; 0.1 nS is far below any conductance in the rf path. Plain Newton steps then cycle at slow, 85 C, and
    # node damping, which ngspice leaves off, bounds each step; some slow, 85 C samples still need gmin stepping,
    # which simulate counts apart.
    point = replace(point, folder=point.folder / "unpowered")
    state = 2 ** point.bits - 1 if state is None else state
    session = open_run(point, powered=False)
    try:
        session.send(f"option rshunt={UNPOWERED_SHUNT_OHMS:g} nodedamping=1")
        set_pins(session, "trim", TRIM_BITS, record.choice.code, point.vddd)
        set_pins(session, "att", point.bits, state, point.vddd)
        record.unpowered, _ = sweep_state(session, point, record, state, f"unpowered{state:02d}.data")
        return session.close()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()


def simulate(point, states=None, unpowered=True, code=None, rail=None, full_trim=False):
    """One ngspice run: the trim search, then the point's supply and temperature, then the states, every state of
    the point's width unless they are given.

    A code sets the trim without the search's choice, a rail puts the gates on a fixed supply, and full_trim
    measures every code of the trim.
    """
    record = Record(bits=point.bits)
    states = range(2 ** point.bits) if states is None else states
    session = open_run(point, rail=rail)
    try:
        search_trim(session, point, record, code, full_trim)
        start_point(session, point, record)
        measure_states(session, point, record, states)
        record.cpu_seconds = session.close()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()
    if unpowered:
        # VDDA at 0 V lies outside the operating range, so its fallbacks are counted apart
        powered = record.fallbacks
        record.cpu_seconds += measure_unpowered(point, record)
        record.fallbacks, record.unpowered_fallbacks = powered, record.fallbacks - powered
    return record


def figures(record):
    try:
        states = range(2 ** record.bits)
        sdd21 = np.stack([record.sdd[state][:, 1, 0] for state in states])
        rms_error, error_index = metrics.rms_error(sdd21)
        rms_phase, phase_index = metrics.rms_phase(sdd21)
        return_loss = metrics.return_loss_db(np.stack([record.sdd[state] for state in states]))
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
    values["op_fallbacks"] = record.fallbacks
    if record.unpowered_fallbacks is not None:
        values["unpowered_fallbacks"] = record.unpowered_fallbacks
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The attenuator's figures at one signoff point.")
    parser.add_argument("--bits", type=int, choices=sorted(TOPS), default=ATT_BITS, help="width of the core")
    options = parser.parse_args(arguments)
    try:
        point = point_from_environment(options.bits)
        record = simulate(point)
        values = figures(record)
    except BenchError as error:
        sys.stderr.write(f"atten: {error}\n")
        return 1
    return report("atten", values)


if __name__ == "__main__":
    sys.exit(main())
