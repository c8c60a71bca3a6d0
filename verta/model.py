import math
import re
from dataclasses import dataclass, field

import numpy as np
import skrf

from verta import metrics, rf

FREQUENCIES = np.linspace(25e9, 32e9, 15)
Z0 = 50.0
T0 = 290.0
KELVIN = 273.15
INDUCTOR_Q = 15.0
Q_FREQUENCY = 28.5e9

SWITCH = "sg13_lv_nmos"
RESISTORS = ("rppd", "rsil")
# the kit's MIM, and its RF MIM with the substrate pin last
RF_CAPACITOR = "cap_rfcmim"
CAPACITORS = ("cap_cmim", RF_CAPACITOR)
INDUCTOR = "ind_q15"
DRIVER = "att_drv"
# cell ports in order: the two halves in and out, the series and shunt gate feeds, ground
CELL_PORTS = ("in_p", "in_n", "out_p", "out_n", "gate_series", "gate_shunt", "ground")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class ModelError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix, such as 0.38p or 1e15."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ModelError(f"{text!r} is not a number")
    value = float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ModelError(f"{text!r} is not a finite number")
    return value


def logical_lines(text):
    """Netlist lines in lower case, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ModelError("a netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split(line):
    """Positional tokens and key=value options of an element line."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    options = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, options


def subcircuits(text):
    """Each .subckt of a netlist by name: its ports and its element lines."""
    found, current = {}, None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            if current:
                raise ModelError(f"subcircuit {current[0]} has no .ends")
            positional, _ = split(line)
            if len(positional) < 2:
                raise ModelError(f"a .subckt line names no subcircuit: {line!r}")
            current = (positional[1], positional[2:], [])
        elif line.startswith(".ends"):
            if not current:
                raise ModelError(f"an .ends has no .subckt: {line!r}")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise ModelError(f"subcircuit {current[0]} has no .ends")
    return found


def option(options, name, line, default=None):
    if name not in options:
        if default is None:
            raise ModelError(f"no {name}= in {line!r}")
        return default
    return number(options[name])


def geometry(model, options, line):
    """The name of a kit resistor or MIM geometry, as a deck would give it."""
    width, length = option(options, "w", line) * 1e6, option(options, "l", line) * 1e6
    if width <= 0 or length <= 0:
        raise ModelError(f"a size is not positive in {line!r}")
    if model == "cap_cmim":
        return f"{model} w={width:.6g}u l={length:.6g}u"
    if model == RF_CAPACITOR:
        return f"{model} w={width:.6g}u l={length:.6g}u wfeed={option(options, 'wfeed', line) * 1e6:.6g}u"
    return f"{model} w={width:.6g}u l={length:.6g}u b={option(options, 'b', line, 0.0):g}"


@dataclass
class Switch:
    a: str
    b: str
    gate: str
    width_um: float
    fingers: int
    control: str = None
    gate_resistor: str = None


@dataclass
class Cell:
    name: str
    ports: dict
    switches: list = field(default_factory=list)
    # (label, geometry, a, b), a kit resistor's body going to ground
    resistors: list = field(default_factory=list)
    # (geometry, a, b)
    mims: list = field(default_factory=list)
    # (a, b, farads) and (a, b, ohms)
    wires: list = field(default_factory=list)
    plain: list = field(default_factory=list)
    fingers: dict = field(default_factory=dict)


def cell(name, ports, body):
    """A cell's switches, resistors, MIMs and wiring capacitors from its netlist."""
    if len(ports) != len(CELL_PORTS):
        raise ModelError(f"{name} has {len(ports)} ports, not the {len(CELL_PORTS)} of an attenuator cell")
    roles = dict(zip(CELL_PORTS, ports))
    result = Cell(name, roles)
    ground = {roles["ground"], "0"}
    grouped = {}
    for line in body:
        positional, options = split(line)
        label = positional[0]
        if label[0] == "x":
            if len(positional) < 3:
                raise ModelError(f"{name}: too few nodes in {line!r}")
            model, nodes = positional[-1], positional[1:-1]
            if model == SWITCH:
                if len(nodes) != 4:
                    raise ModelError(f"{name}: a switch needs 4 nodes in {line!r}")
                drain, gate, source, bulk = nodes
                if bulk not in ground:
                    raise ModelError(f"{name}: a switch bulk is not ground in {line!r}")
                width = option(options, "w", line) * 1e6
                if width <= 0:
                    raise ModelError(f"{name}: a switch width is not positive in {line!r}")
                key = (*sorted((drain, source)), gate)
                total, count = grouped.get(key, (0.0, 0))
                grouped[key] = (total + width, count + 1)
                # every option is kept: the extracted fingers carry pre_layout=0, which shortens their overlap
                finger = " ".join(f"{key}={value}" for key, value in options.items())
                result.fingers[finger] = result.fingers.get(finger, 0) + 1
            elif model in RESISTORS:
                if len(nodes) != 3 or nodes[2] not in ground:
                    raise ModelError(f"{name}: a kit resistor needs two nodes and ground in {line!r}")
                result.resistors.append((label, geometry(model, options, line), nodes[0], nodes[1]))
            elif model in CAPACITORS:
                if model == RF_CAPACITOR:
                    if len(nodes) != 3 or nodes[2] not in ground:
                        raise ModelError(f"{name}: an RF MIM needs two nodes and ground in {line!r}")
                    nodes = nodes[:2]
                elif len(nodes) != 2:
                    raise ModelError(f"{name}: a MIM needs 2 nodes in {line!r}")
                result.mims.append((geometry(model, options, line), nodes[0], nodes[1]))
            else:
                raise ModelError(f"{name}: the model knows no device {model!r}")
        elif label[0] in "cr":
            if len(positional) != 4:
                raise ModelError(f"{name}: expected two nodes and a value in {line!r}")
            value = number(positional[3])
            if value <= 0:
                raise ModelError(f"{name}: a value is not positive in {line!r}")
            (result.wires if label[0] == "c" else result.plain).append((positional[1], positional[2], value))
        else:
            raise ModelError(f"{name}: the model reads no element {line!r}")

    # each switch is series or shunt by the feed that its gate resistor hangs from
    feeds = {roles["gate_series"]: "series", roles["gate_shunt"]: "shunt"}
    hangs = {}
    for _, kind, one, other in result.resistors:
        for gate, feed in ((one, other), (other, one)):
            if feed in feeds:
                hangs[gate] = (feeds[feed], kind)
    for (a, b, gate), (width, count) in grouped.items():
        if gate not in hangs:
            raise ModelError(f"{name}: the switch between {a} and {b} has no gate resistor from a gate feed")
        result.switches.append(Switch(a, b, gate, width, count, *hangs[gate]))
    if not result.switches:
        raise ModelError(f"{name} holds no {SWITCH} switch")
    return result


@dataclass
class Section:
    kind: str
    name: str = None
    bit: int = None
    henries: float = None
    cell: Cell = None
    ends: tuple = None


def instances(body):
    for line in body:
        positional, options = split(line)
        if positional[0][0] == "x":
            yield positional[0], positional[1:-1], positional[-1], options


def chain(netlist, core, top):
    """The signal path of the top, from RFIN to RFOUT, as inductor pairs and cells with their ATT bit."""
    cells = subcircuits(netlist)
    parents = subcircuits(core) | subcircuits(top)
    if "atten_core" not in parents or "verta_top" not in parents:
        raise ModelError("the core or the top subcircuit is missing")
    core_ports, core_body = parents["atten_core"]
    top_ports, top_body = parents["verta_top"]

    drivers, placed = {}, []
    for label, nodes, model, _ in instances(core_body):
        if model == DRIVER:
            if len(nodes) != 5 or not re.fullmatch(r"att\d+", nodes[0]):
                raise ModelError(f"driver {label} is not fed from an ATT pin")
            drivers[nodes[1]] = int(nodes[0][3:])
        elif model in cells:
            placed.append((label, nodes, model))
        else:
            raise ModelError(f"the core places {model!r}, which the netlist does not hold")

    cores = [(nodes, model) for _, nodes, model, _ in instances(top_body) if model == "atten_core"]
    if len(cores) != 1 or len(cores[0][0]) != len(core_ports):
        raise ModelError("the top does not place the core exactly once with all its ports")
    outside = dict(zip(core_ports, cores[0][0]))
    inductors = []
    for label, nodes, model, options in instances(top_body):
        if model == INDUCTOR:
            if len(nodes) != 2:
                raise ModelError(f"inductor {label} needs 2 nodes")
            inductors.append((nodes[0], nodes[1], option(options, "l", label)))

    sections = []
    by_input = {}
    for label, nodes, model in placed:
        if len(nodes) != len(CELL_PORTS):
            raise ModelError(f"cell {label} has {len(nodes)} nodes")
        if nodes[4] not in drivers:
            raise ModelError(f"cell {label} has no driver on its series gate feed")
        ends = [outside.get(node, node) for node in nodes[:4]]
        by_input[tuple(ends[:2])] = Section("cell", model, drivers[nodes[4]], cell=cell(model, *cells[model]),
                                            ends=tuple(ends[2:]))

    here, end = tuple(top_ports[:2]), tuple(top_ports[2:4])
    for _ in range(2 * (len(placed) + len(inductors)) + 1):
        if here == end:
            break
        pair = []
        for node in here:
            found = [entry for entry in inductors if node in entry[:2]]
            pair.append(found[0] if len(found) == 1 else None)
        if all(pair):
            if not math.isclose(pair[0][2], pair[1][2], rel_tol=1e-9):
                raise ModelError(f"the inductors after {here} differ between the halves")
            sections.append(Section("inductor", henries=pair[0][2]))
            for entry in pair:
                inductors.remove(entry)
            here = tuple(entry[1] if entry[0] == node else entry[0] for entry, node in zip(pair, here))
        elif here in by_input:
            section = by_input.pop(here)
            sections.append(section)
            here = section.ends
        else:
            raise ModelError(f"the signal path breaks at {here[0]} and {here[1]}")
    if here != end or by_input:
        raise ModelError("the signal path does not run through every cell from RFIN to RFOUT")
    bits = sorted(section.bit for section in sections if section.kind == "cell")
    if bits != list(range(len(bits))):
        raise ModelError(f"the cells are driven from ATT bits {bits}, not one each")
    return sections


@dataclass
class Branch:
    """A conductance and a capacitance in parallel, each per micrometre of switch width."""
    siemens_um: float
    farads_um: float

    def admittance(self, omega, width):
        return width * (self.siemens_um + 1j * omega * self.farads_um)


@dataclass
class SwitchState:
    """One state of a switch: drain to source, each end to the gate and to ground, and gate to ground."""
    channel: Branch
    gate: Branch
    junction: Branch
    gate_bulk: Branch

    def values(self):
        return [value for branch in vars(self).values() for value in vars(branch).values()]


@dataclass
class SwitchParameters:
    on: SwitchState
    off: SwitchState

    @property
    def ron_ohm_um(self):
        return 1 / self.on.channel.siemens_um


@dataclass
class Parameters:
    switch: SwitchParameters
    # geometry: (ohms, farads at each end to the substrate)
    resistors: dict
    # geometry: (farads, series ohms)
    mims: dict
    temp: float

    def check(self, sections):
        values = [self.temp, *self.switch.on.values(), *self.switch.off.values()]
        values += [value for entry in (*self.resistors.values(), *self.mims.values()) for value in entry]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError("a parameter is missing or not a finite number")
        if self.switch.on.channel.siemens_um <= 0:
            raise ModelError("the on switch has no positive conductance")
        for state in (self.switch.on, self.switch.off):
            if min(state.gate.farads_um, state.junction.farads_um) <= 0:
                raise ModelError("a switch capacitance to its gate or to ground is not positive")
        for section in sections:
            if section.kind != "cell":
                continue
            for _, name, _, _ in section.cell.resistors:
                if name not in self.resistors or self.resistors[name][0] <= 0:
                    raise ModelError(f"no value for {name} of {section.name}")
            for name, _, _ in section.cell.mims:
                if name not in self.mims or self.mims[name][0] <= 0:
                    raise ModelError(f"no value for {name} of {section.name}")


def geometries(sections):
    """Every kit resistor and MIM geometry of the cells, and the switch fingers with their counts."""
    resistors, mims, fingers = set(), set(), {}
    for section in sections:
        if section.kind == "cell":
            resistors |= {name for _, name, _, _ in section.cell.resistors}
            mims |= {name for name, _, _ in section.cell.mims}
            for finger, count in section.cell.fingers.items():
                fingers[finger] = fingers.get(finger, 0) + count
    return sorted(resistors), sorted(mims), fingers


class Stamp:
    """Nodal admittance by frequency, ground dropped."""

    def __init__(self, ground, omega):
        self.ground = set(ground)
        self.omega = omega
        self.nodes = {}
        self.branches = []

    def add(self, a, b, admittance):
        self.branches.append((a, b, np.broadcast_to(admittance, self.omega.shape)))
        for node in (a, b):
            if node not in self.ground and node not in self.nodes:
                self.nodes[node] = len(self.nodes)

    def matrix(self):
        size = len(self.nodes)
        y = np.zeros((len(self.omega), size, size), dtype=complex)
        for a, b, admittance in self.branches:
            i, j = self.nodes.get(a), self.nodes.get(b)
            if i is not None:
                y[:, i, i] += admittance
            if j is not None:
                y[:, j, j] += admittance
            if i is not None and j is not None:
                y[:, i, j] -= admittance
                y[:, j, i] -= admittance
        return y

    def reduced(self, ports):
        """Admittance seen at the ports with every other node left open (Kron reduction)."""
        missing = [port for port in ports if port not in self.nodes]
        if missing:
            raise ModelError(f"port {missing[0]} touches no element")
        y = self.matrix()
        outer = [self.nodes[port] for port in ports]
        inner = [index for index in range(len(self.nodes)) if index not in outer]
        result = y[:, outer][:, :, outer]
        if inner:
            coupling = y[:, inner][:, :, outer]
            result = result - y[:, outer][:, :, inner] @ np.linalg.solve(y[:, inner][:, :, inner], coupling)
        return result


def network(admittance, frequencies):
    """S-parameters in Z0 of a port admittance: S = (I + Z0·Y)^-1 (I - Z0·Y)."""
    unit = np.eye(admittance.shape[-1])
    s = np.linalg.solve(unit + Z0 * admittance, unit - Z0 * admittance)
    if not np.all(np.isfinite(s)):
        raise ModelError("the network does not reduce to finite S-parameters")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=Z0)


def cell_network(section, parameters, bit, frequencies, factors=None):
    """The 4-port of one cell in one state: ports in_p, in_n, out_p, out_n."""
    factors = factors or {}
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    block = section.cell
    ports = block.ports
    # the driver outputs hold the gate feeds, and each gate hangs from them through its 10 kohm resistor
    stamp = Stamp({ports["ground"], "0", ports["gate_series"], ports["gate_shunt"]}, omega)
    switch = parameters.switch

    # switches, each hung from its own gate node
    for index, device in enumerate(block.switches):
        on = (device.control == "shunt") == bool(bit)
        state = switch.on if on else switch.off
        width = device.width_um
        channel = state.channel.admittance(omega, width)
        if on:
            channel = channel / factors.get((section.bit, "switch", index), 1.0)
        stamp.add(device.a, device.b, channel)
        for node in (device.a, device.b):
            stamp.add(node, device.gate, state.gate.admittance(omega, width))
            stamp.add(node, "0", state.junction.admittance(omega, width))
        stamp.add(device.gate, "0", state.gate_bulk.admittance(omega, width))

    # resistors, MIMs and wiring
    for label, name, a, b in block.resistors:
        ohms, end = parameters.resistors[name]
        stamp.add(a, b, 1 / (ohms * factors.get((section.bit, "resistor", label), 1.0)))
        for node in (a, b):
            stamp.add(node, "0", 1j * omega * end)
    for name, a, b in block.mims:
        farads, ohms = parameters.mims[name]
        stamp.add(a, b, 1 / (ohms + 1 / (1j * omega * farads)))
    for a, b, farads in block.wires:
        stamp.add(a, b, 1j * omega * farads)
    for a, b, ohms in block.plain:
        stamp.add(a, b, 1 / ohms)

    admittance = stamp.reduced([ports[name] for name in CELL_PORTS[:4]])
    return network(admittance, frequencies)


def inductor_network(henries, frequencies):
    """Two series inductors, one a half, each with the series resistance that gives Q = 15 at 28.5 GHz."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    resistance = 2 * np.pi * Q_FREQUENCY * henries / INDUCTOR_Q
    stamp = Stamp({"0"}, omega)
    for near, far in (("in_p", "out_p"), ("in_n", "out_n")):
        stamp.add(near, far, 1 / (resistance + 1j * omega * henries))
    return network(stamp.reduced(["in_p", "in_n", "out_p", "out_n"]), frequencies)


def predict(sections, parameters, states=range(metrics.STATES), frequencies=FREQUENCIES, factors=None):
    """Differential-mode 2-port (Sdd) of each state, by frequency."""
    parameters.check(sections)
    pieces = {}
    for position, section in enumerate(sections):
        if section.kind == "inductor":
            pieces[position] = inductor_network(section.henries, frequencies)
        else:
            pieces[position] = {bit: cell_network(section, parameters, bit, frequencies, factors) for bit in (0, 1)}
    result = {}
    for state in states:
        chained = []
        for position, section in enumerate(sections):
            piece = pieces[position]
            chained.append(piece if section.kind == "inductor" else piece[(state >> section.bit) & 1])
        result[state] = rf.differential(skrf.network.cascade_list(chained))
    return result


def mismatch_factors(sections, ron_sigma, resistor_sigmas, generator):
    """One die: a factor on each switch's Ron and on each resistor, from their relative sigmas, keyed by ATT bit."""
    factors = {}
    for section in sections:
        if section.kind != "cell":
            continue
        # a switch's fingers draw apart, so its Ron varies as their mean
        for index, device in enumerate(section.cell.switches):
            draw = generator.standard_normal() * ron_sigma / math.sqrt(device.fingers)
            factors[(section.bit, "switch", index)] = 1 + draw
        for label, name, _, _ in section.cell.resistors:
            if name not in resistor_sigmas:
                raise ModelError(f"no mismatch sigma for {name}")
            factors[(section.bit, "resistor", label)] = 1 + generator.standard_normal() * resistor_sigmas[name]
    return factors


def noise_figure_db(sdd, temp):
    """Noise figure of a passive 2-port at its own temperature, from its available gain with a Z0 source."""
    sdd = np.asarray(sdd, dtype=complex)
    gain = np.abs(sdd[..., 1, 0]) ** 2 / (1 - np.abs(sdd[..., 1, 1]) ** 2)
    if np.any(gain <= 0) or np.any(gain > 1 + 1e-9):
        raise ModelError("an available gain is outside 0 to 1, so the network is not passive")
    factor = 1 + (1 / gain - 1) * (temp + KELVIN) / T0
    return 10 * np.log10(factor)


def figures(sdd, temp, frequencies=FREQUENCIES):
    """RMS errors, and the worst noise figure over the band of the reference and of the worst state."""
    try:
        stack = np.stack([sdd[state] for state in range(metrics.STATES)])
    except KeyError as error:
        raise ModelError(f"state {error} is missing") from None
    rms_error, error_index = metrics.rms_error(stack[:, :, 1, 0])
    rms_phase, phase_index = metrics.rms_phase(stack[:, :, 1, 0])
    noise = noise_figure_db(stack, temp).max(axis=1)
    worst = int(np.argmax(noise))
    return {
        "model_rms_error_db": rms_error,
        "model_rms_error_freq_ghz": float(frequencies[error_index] / 1e9),
        "model_rms_phase_deg": rms_phase,
        "model_return_loss_db": metrics.return_loss_db(stack),
        "model_nf_reference_db": float(noise[0]),
        "model_nf_worst_db": float(noise[worst]),
        "model_nf_worst_state": worst,
    }
