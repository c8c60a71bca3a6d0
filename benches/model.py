import math
import re
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
if str(ROOT) not in sys.path:
    sys.path.insert(1, str(ROOT))

import atten  # noqa: E402
from verta import kit, metrics, model, trim  # noqa: E402

BLOCK_FREQUENCY = 28.5e9
UNIT_FINGERS = 10
BOLTZMANN = 1.380649e-23

# rail noise reaches the rf signal as amplitude and phase modulation at these offsets: from below the
# 120 kHz subcarrier spacing of 5G FR2 to half of its widest (400 MHz) channel
NOISE_BAND = (10e3, 200e6)
NOISE_POINTS = 20
# a lone rppd resistor, of the gate resistors' geometry, must show 4kTR at this frequency, far below its own RC corner
NOISE_CHECK_RESISTOR = "rppd w=0.5u l=19u b=0"
NOISE_CHECK_FREQUENCY = 1e6
NOISE_CHECK_CURRENT = 1e-6
NOISE_CHECK_TOLERANCE = 0.02
ATT_BITS = 5
TRIM_BITS = 4


class BenchError(Exception):
    pass


def design(point):
    """The signal path, with every drawn cell as the netlist that signoff simulates."""
    try:
        texts = [point.netlist.read_text()] + [(point.circuits / f"{name}.sp").read_text()
                                               for name in ("atten_core", "verta_top")]
        return model.chain(*texts)
    except OSError as error:
        raise BenchError(f"{error.filename} is missing") from None
    except model.ModelError as error:
        raise BenchError(f"the netlist does not read: {error}") from None


def includes(point):
    for path in (point.header, point.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return [f".include {point.header.resolve()}", f".include {point.netlist.resolve()}"]


def unit_finger(sections):
    """The switch finger that the cells use most, which the block run repeats."""
    _, _, fingers = model.geometries(sections)
    finger = max(fingers, key=fingers.get)
    width = re.search(r"\bw=(\S+)", finger)
    if not width:
        raise BenchError(f"the switch finger {finger!r} has no width")
    return finger, model.number(width[1]) * 1e6


def gate_resistor(sections):
    names = {device.gate_resistor for section in sections if section.kind == "cell" for device in section.cell.switches}
    if len(names) != 1:
        raise BenchError(f"the switches hang from {len(names)} kinds of gate resistor, not one")
    return names.pop()


def block_deck(point, sections, rail):
    """Switch slices on and off, and every resistor and MIM geometry, between ac sources at one frequency."""
    resistors, mims, _ = model.geometries(sections)
    finger, _ = unit_finger(sections)
    lines = ["* verta model: switch, resistor and MIM parameters", *includes(point)]
    probes = {}

    # each state twice with its gate held by a source, driven once at the drain and once at the gate
    for state, gate in (("on", rail), ("off", 0.0)):
        for drive in ("drain", "gate"):
            probe = f"{state}_{drive}"
            lines += ["", f"* switch {state}, {UNIT_FINGERS} fingers, driven at the {drive}"]
            lines += [f"x{probe}_{index} {probe}_d {probe}_g {probe}_s 0 {model.SWITCH} {finger}"
                      for index in range(UNIT_FINGERS)]
            lines += [f"v{probe}_d {probe}_d 0 dc 0 ac {int(drive == 'drain')}",
                      f"v{probe}_g {probe}_g 0 dc {gate:.6f} ac {int(drive == 'gate')}",
                      f"v{probe}_s {probe}_s 0 dc 0 ac 0"]
            probes[probe] = ("d", "g", "s")

    # Coff as a figure, with the gate resistor in place
    lines += ["", "* switch off with its gate resistor, driven at the drain",
              *(f"xcoff_{index} coff_d coff_g coff_s 0 {model.SWITCH} {finger}" for index in range(UNIT_FINGERS)),
              f"xcoff_rg coff_g coff_feed 0 {gate_resistor(sections)}", "vcoff_feed coff_feed 0 dc 0",
              "vcoff_d coff_d 0 dc 0 ac 1", "vcoff_s coff_s 0 dc 0 ac 0"]
    probes["coff"] = ("d", "s")

    for kind, names in (("resistor", resistors), ("mim", mims)):
        for index, name in enumerate(names):
            probe = f"{kind}{index}"
            bulk = " 0" if kind == "resistor" or name.split()[0] == model.RF_CAPACITOR else ""
            lines += ["", f"* {name}", f"x{probe} {probe}_d {probe}_s{bulk} {name}",
                      f"v{probe}_d {probe}_d 0 dc 0 ac 1", f"v{probe}_s {probe}_s 0 dc 0 ac 0"]
            probes[probe] = ("d", "s")

    vectors = " ".join(f"i(v{probe}_{end})" for probe, ends in probes.items() for end in ends)
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale",
              f"ac lin 1 {BLOCK_FREQUENCY:g} {BLOCK_FREQUENCY:g}", f"wrdata blocks.data {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def read_currents(path, probes):
    """The current into the network at each terminal of each probe, as complex numbers."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"{path} is missing") from None
    count = sum(len(ends) for ends in probes.values())
    if len(rows) != 2 or len(rows[1]) != 1 + 2 * count:
        raise BenchError(f"{path} does not hold one frequency of {count} currents")
    try:
        values = np.array(rows[1], dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(values)) or not math.isclose(values[0], BLOCK_FREQUENCY, rel_tol=1e-6):
        raise BenchError(f"{path} holds a non-finite value or the wrong frequency")
    # ngspice gives a source's current from its positive node through it, so the current into the network is its negative
    currents = iter(-(values[1::2] + 1j * values[2::2]))
    return {probe: {end: next(currents) for end in ends} for probe, ends in probes.items()}


def branch(admittance, width):
    omega = 2 * np.pi * BLOCK_FREQUENCY
    return model.Branch(admittance.real / width, admittance.imag / omega / width)


def switch_state(currents, state, width):
    """Branches of the switch pi from the terminal currents with the drain and then the gate driven by 1 V."""
    drain, gate = currents[f"{state}_drain"], currents[f"{state}_gate"]
    return model.SwitchState(
        channel=branch(-drain["s"], width),
        gate=branch(-(drain["g"] + gate["s"]) / 2, width),
        junction=branch(drain["d"] + drain["g"] + drain["s"], width),
        gate_bulk=branch(gate["g"] + gate["d"] + gate["s"], width),
    )


def block_parameters(point, sections, rail):
    """Model parameters at the point, from one run of small decks, and Coff with the gate resistor in place."""
    deck, probes = block_deck(point, sections, rail)
    folder = point.folder / "blocks"
    try:
        log = kit.run(deck, folder)
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return (*reduce_blocks(read_currents(folder / "blocks.data", probes), sections, point.temp),
            len(atten.FALLBACK_START.findall(log)))


def reduce_blocks(currents, sections, temp):
    omega = 2 * np.pi * BLOCK_FREQUENCY
    _, finger_width = unit_finger(sections)
    width = UNIT_FINGERS * finger_width
    switch = model.SwitchParameters(switch_state(currents, "on", width), switch_state(currents, "off", width))
    coff_ff_um = -currents["coff"]["s"].imag / omega / width * 1e15

    resistors, mims, _ = model.geometries(sections)
    values, capacitors = {}, {}
    for index, name in enumerate(resistors):
        ends = currents[f"resistor{index}"]
        values[name] = ((1 / -ends["s"]).real, (ends["d"] + ends["s"]).imag / omega)
    for index, name in enumerate(mims):
        impedance = 1 / -currents[f"mim{index}"]["s"]
        capacitors[name] = (-1 / (omega * impedance.imag), impedance.real)
    parameters = model.Parameters(switch, values, capacitors, temp)
    try:
        parameters.check(sections)
    except model.ModelError as error:
        raise BenchError(f"the block run gave {error}") from None
    return parameters, coff_ff_um


def noise_deck(point, code, start):
    """The rail generator at its trimmed code, loaded by the replica and the five drivers, and a lone rppd."""
    paths = [point.circuits / f"{name}.sp" for name in atten.GENERATOR_PARENTS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    lines = ["* verta rail noise", *includes(point), *(f".include {path.resolve()}" for path in paths), "",
             "xgen trim0 trim1 trim2 trim3 rail vdda vddd 0 rail_gen",
             "xrep rep_f rep_s rail 0 replica", "rforce rep_f 0 1k"]
    lines += [f"xdrv{bit} att{bit} gser{bit} gsh{bit} rail 0 att_drv" for bit in range(ATT_BITS)]
    lines += ["", "* supplies and pins: the trimmed code, every ATT low as in the reference state",
              "vvdda vdda 0 dc {vdd} ac 1", "vvddd vddd 0 dc {vddd}"]
    for bit, level in enumerate(trim.bits(code, TRIM_BITS)):
        lines += [f"vtrim{bit} trim{bit}_logic 0 dc {point.vddd * level:.4f}", f"rtrim{bit} trim{bit}_logic trim{bit} 1k"]
    for bit in range(ATT_BITS):
        lines += [f"vatt{bit} att{bit}_logic 0 dc 0", f"ratt{bit} att{bit}_logic att{bit} 1k"]

    # the generator's dc path has a fold, so Newton starts from the attenuator run's solution at this point
    lines += ["", "* starting point of the generator",
              *(f".nodeset v({node.removeprefix('xtop.')})={volts:.6f}"
                for node, volts in atten.lifted(start).items())]
    lines += ["", "* lone rppd, fed through a capacitor that adds no noise",
              "vcheck check_in 0 dc 0 ac 1", "ccheck check_in check 1f", f"icheck 0 check dc {NOISE_CHECK_CURRENT:g}",
              f"xrcheck check 0 0 {NOISE_CHECK_RESISTOR}"]
    lines += ["", ".control", "op", "print v(check) v(rail)", "destroy all",
              f"noise v(check) vcheck lin 1 {NOISE_CHECK_FREQUENCY:g} {NOISE_CHECK_FREQUENCY:g}",
              "setplot noise1", "print onoise_spectrum", "destroy all",
              f"noise v(rail) vvdda dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot noise2", "print onoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if not found:
        raise BenchError(f"the noise run printed no {name}")
    try:
        value = float(found[1])
    except ValueError:
        raise BenchError(f"the noise run printed {found[1]!r} for {name}") from None
    if not math.isfinite(value):
        raise BenchError(f"the noise run printed {value} for {name}")
    return value


def rail_noise(point, code, start):
    """RAIL noise over NOISE_BAND in V rms, after a lone rppd is shown to make 4kTR."""
    try:
        log = kit.run(noise_deck(point, code, start), point.folder / "noise")
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    ohms = printed(log, "v(check)") / NOISE_CHECK_CURRENT
    density = printed(log, "onoise_spectrum")
    expected = 4 * BOLTZMANN * (point.temp + model.KELVIN) * ohms
    ratio = density ** 2 / expected
    if abs(ratio - 1) > NOISE_CHECK_TOLERANCE:
        raise BenchError(f"a lone rppd of {ohms:.0f} ohm makes {ratio:.3g} times 4kTR in .noise, so the kit's "
                         "resistors do not make their thermal noise and a noise figure cannot be trusted")
    rail = printed(log, "v(rail)")
    if not atten.RAIL_RANGE[0] <= rail <= atten.RAIL_RANGE[1]:
        raise BenchError(f"RAIL is {rail:.4f} V in the noise run, outside {atten.RAIL_RANGE[0]} to {atten.RAIL_RANGE[1]} V")
    return printed(log, "onoise_total"), ratio, rail, len(atten.FALLBACK_START.findall(log))


def run(point):
    """Transistors, block runs, model and rail noise at one point; the figures by name."""
    start = time.process_time()
    sections = design(point)
    try:
        record = atten.simulate(replace(point, folder=point.folder / "atten"), unpowered=False)
        transistors = atten.figures(record)
    except atten.BenchError as error:
        raise BenchError(f"the transistor run failed: {error}") from None
    rail = float(np.mean(list(record.rails.values())))
    parameters, coff_ff_um, block_fallbacks = block_parameters(point, sections, rail)
    model_start = time.process_time()
    try:
        predicted = model.predict(sections, parameters)
        values = model.figures(predicted, point.temp)
    except (model.ModelError, metrics.MetricError) as error:
        raise BenchError(f"the model does not run: {error}") from None
    model_seconds = time.process_time() - model_start
    noise, ratio, noise_rail, fallbacks = rail_noise(point, record.choice.code, record.start)

    values = {
        "rms_error_delta_db": abs(values["model_rms_error_db"] - transistors["rms_error_db"]),
        **values,
        "transistor_rms_error_db": transistors["rms_error_db"],
        "transistor_rms_error_freq_ghz": transistors["rms_error_freq_ghz"],
        "transistor_rms_phase_deg": transistors["rms_phase_deg"],
        "ron_ohm_um": parameters.switch.ron_ohm_um,
        "coff_ff_um": coff_ff_um,
        "junction_ff_um": parameters.switch.off.junction.farads_um * 1e15,
        "rail_v": rail,
        "trim_code": record.choice.code,
        "op_fallbacks": record.fallbacks + block_fallbacks + fallbacks,
        "rail_noise_uv_est": noise * 1e6,
        "noise_rail_v": noise_rail,
        "rppd_noise_ratio": ratio,
    }
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["ngspice_cpu_s"] = children.ru_utime + children.ru_stime
    values["model_cpu_s"] = model_seconds
    values["python_cpu_s"] = time.process_time() - start
    return values


def main():
    try:
        point = replace(atten.point_from_environment(), circuits=ROOT / "circuits")
        values = run(point)
    except (atten.BenchError, BenchError) as error:
        sys.stderr.write(f"model: {error}\n")
        return 1
    return atten.report("model", values)


if __name__ == "__main__":
    sys.exit(main())
