import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from verta import envelope, kit  # noqa: E402

CARRIER_HZ = envelope.CARRIER_HZ
PORT_OHMS = 50.0
# open-circuit volts of each port's source, small enough that the off switches stay off on the negative peaks
CARRIER_VOLTS = 0.1
ATT_EDGE_S = 100e-12
ALL_BITS = 2 ** atten.ATT_BITS - 1

# timeline: state 31, all five bits to 0 at the first edge, back to 31 at the second
# The 6-bit circuit runs a second transient in the same run for the carry from the 16 dB bit to the five below it,
# 32 to 31 and back, in which the output can pass near state 0 or state 63 while the gates cross.
SEQUENCES = {5: [(31, 0, 31)], 6: [(63, 0, 63), (32, 31, 32)]}
FIRST_EDGE_S = 2e-9
SEGMENT_S = 300e-9
FINAL_SPAN_S = 50e-9

# A continuous carrier through a 300 ns tail costs more than half an hour of CPU a step, because every carrier
# period takes ten or more time points on some 900 extracted transistors. Away from the edges the carrier comes in
# short bursts instead: the RF path settles within 0.2 ns of a burst's ramp while the rail moves over tens of ns,
# so each burst reads the attenuation of its instant, and the solver takes long steps in the gaps. The ramps are
# smoothstep shaped, because a linear ramp rings the output by 0.02 dB for the rest of a burst.
AHEAD_S = 1.5e-9
HOLD_S = 2e-9
# The carry's excursion lasts several ns, while the 16 dB cell's gates cross, and must end inside the continuous
# carrier, so the 6-bit bench holds it longer after every edge.
HOLDS = {5: HOLD_S, 6: 15e-9}
BURST_EVERY_S = 10e-9
TAIL_AFTER_S = 100e-9
TAIL_EVERY_S = 25e-9
BURST_FLAT_S = 0.3e-9
RAMP_S = 0.2e-9
RAMP_DOWN_S = 0.1e-9
GUARD_S = 0.15e-9
DFT_PERIODS = 2

# Trapezoidal integration came closer to the .sp values than gear in half the CPU, and KLU cuts the factor time
# tenfold. Inside a burst the truncation error sets the step: state 31 reads 0.34 dB below its .sp value at reltol
# 1e-3 and 0.08 dB at 3e-4. tstep bounds the step in the gaps.
TRAN_OPTIONS = "klu method=trap reltol=3e-4"
TRAN_STEP_S = 0.25e-9

WAVEFORM = "switching.data"
WAVEFORMS = (WAVEFORM, "carry.data")


def att_pins(bits):
    return [f"att{bit}" for bit in range(bits)]


def saved(bits):
    return ["vout", "v(rail)", *(f"v({pin})" for pin in att_pins(bits))]


ATT_PINS = att_pins(atten.ATT_BITS)
SAVED = saved(atten.ATT_BITS)


class BenchError(Exception):
    pass


@dataclass
class Step:
    state_from: int
    state_to: int
    edge: float = None
    settle: float = None
    dip: float = None
    level_before: float = None
    level_after: float = None
    excursion: float = None


@dataclass
class Result:
    record: atten.Record
    rail: float = None
    steps: list = field(default_factory=list)
    cpu_seconds: float = None


def carrier_windows(edges, stop, hold=HOLD_S):
    """Times of full carrier drive: around each edge, then bursts until the next edge or the end."""
    windows = []
    for number, edge in enumerate(edges):
        windows.append((edge - AHEAD_S, edge + hold))
        limit = edges[number + 1] - AHEAD_S - RAMP_S if number + 1 < len(edges) else stop
        burst = edge + hold + BURST_EVERY_S
        while burst + BURST_FLAT_S + RAMP_DOWN_S <= limit:
            windows.append((burst, burst + BURST_FLAT_S))
            burst += BURST_EVERY_S if burst - edge < TAIL_AFTER_S else TAIL_EVERY_S
    return windows


def gate_source(windows):
    """PWL gate of the carrier: linear ramps into and out of each window, shaped by the carrier source."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start - RAMP_S, 0.0), (start, 1.0), (stop, 1.0), (stop + RAMP_DOWN_S, 0.0)]
    pairs = [f"{time:.6g} {value:g}" for time, value in points]
    lines = [f"vgate gate 0 pwl({' '.join(pairs[:6])}"]
    lines += [f"+ {' '.join(pairs[index:index + 6])}" for index in range(6, len(pairs), 6)]
    return lines[:-1] + [lines[-1] + ")"]


def carrier_lines(gate):
    """The carrier as Norton sources beside the input ports, whose own 50 ohm makes the source impedance."""
    omega = 2 * math.pi * CARRIER_HZ
    amps = CARRIER_VOLTS / PORT_OHMS
    shape = "v(gate) * v(gate) * (3 - 2 * v(gate))"
    return [
        "",
        "* carrier, opposite on the two inputs",
        *gate,
        f"bcarrier_p 0 rfin_p i = {shape} * {amps:g} * sin({omega:.10g} * time)",
        f"bcarrier_n 0 rfin_n i = -{shape} * {amps:g} * sin({omega:.10g} * time)",
    ]


def with_lines(deck, lines):
    head, end, tail = deck.rpartition("\n.end")
    if not end or tail.strip():
        raise BenchError("the attenuator deck does not end with .end")
    return "\n".join([head, *lines, ".end"]) + "\n"


def settle_point(session, point, record):
    """The trim at 27 C and 3.3 V, then the point's temperature, supply and trim code, and its operating point."""
    atten.search_trim(session, point, record)
    atten.start_point(session, point, record)
    atten.operating_point(session, record, "op")
    rail = session.value("rail", "v(rail)")
    if not atten.RAIL_RANGE[0] <= rail <= atten.RAIL_RANGE[1]:
        raise BenchError(f"RAIL is {rail:.4f} V at the operating point, outside {atten.RAIL_RANGE[0]} to "
                         f"{atten.RAIL_RANGE[1]} V")
    record.rsil += (atten.rsil_ohms(session),)
    atten.check_temperature(record, point.temp)
    return rail


def att_source(level, edges, states):
    """PWL values of one ATT source through the states, with ATT_EDGE_S edges centred on the edge times."""
    points = [0.0, level * states[0]]
    for edge, before, after in zip(edges, states, states[1:]):
        points += [edge - ATT_EDGE_S / 2, level * before, edge + ATT_EDGE_S / 2, level * after]
    return " ".join(f"{value:.6g}" for value in points)


def timeline(bits):
    """Edge times, end and carrier windows of each transient."""
    edges = [FIRST_EDGE_S, FIRST_EDGE_S + SEGMENT_S]
    stop = edges[-1] + SEGMENT_S
    return edges, stop, carrier_windows(edges, stop, HOLDS[bits])


def simulate(point):
    edges, stop, windows = timeline(point.bits)
    deck = with_lines(atten.deck(point), carrier_lines(gate_source(windows)))
    pins = att_pins(point.bits)
    sequences = SEQUENCES[point.bits]

    record = atten.Record(bits=point.bits)
    session = atten.open_deck(deck, point.folder)
    try:
        result = Result(record, settle_point(session, point, record))
        for number, (states, waveform) in enumerate(zip(sequences, WAVEFORMS)):
            for bit, pin in enumerate(pins):
                levels = [(state >> bit) & 1 for state in states]
                session.send(f"alter @v{pin}[pwl] = [ {att_source(point.vddd, edges, levels)} ]")
            if number == 0:
                session.send(f"option {TRAN_OPTIONS}", f"save v(rfout_p) v(rfout_n) v(rail) {' '.join(pins)}")
            atten.operating_point(session, record, f"tran {TRAN_STEP_S:g} {stop:g}")
            session.send("let vout = v(rfout_p) - v(rfout_n)", f"wrdata {waveform} {' '.join(saved(point.bits))}")
        result.cpu_seconds = session.close()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    except atten.BenchError as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()

    for number, (states, waveform) in enumerate(zip(sequences, WAVEFORMS)):
        steps = [Step(before, after) for before, after in zip(states, states[1:])]
        # the carry alone is looked at for an excursion beyond its end states
        hold = HOLDS[point.bits] if number else None
        measure(steps, point.folder / waveform, edges, windows, point.vddd, point.bits, hold)
        result.steps += steps
    return result


def crossing(time, volts, level, after):
    """First time past after where volts crosses level, interpolated."""
    index = np.flatnonzero((time[1:] > after) & (np.sign(volts[1:] - level) != np.sign(volts[:-1] - level)))
    if not len(index):
        raise BenchError(f"an ATT pin never crosses {level:.3f} V after {after:g} s")
    first = index[0]
    share = (level - volts[first]) / (volts[first + 1] - volts[first])
    return float(time[first] + share * (time[first + 1] - time[first]))


def excursion(segment, edge, hold, low, high):
    """Largest distance in dB of the amplitude beyond the band from low to high, while the carrier is continuous
    after the edge; 0 when it stays inside.

    An excursion must have fallen from its peak by BAND_DB when the continuous carrier stops, and no burst after
    may lie further out, or the peak may lie where the carrier is off. The rail's slow settling can leave the
    output a little beyond the louder end for tens of ns, which is left to the switching time.
    """
    if not 0 < low <= high:
        raise BenchError("the end states' levels are not positive")
    level = 20 * np.log10(np.maximum(segment.amplitude, 1e-300))
    beyond = np.maximum(level - 20 * np.log10(high), 20 * np.log10(low) - level)
    near = segment.valid & (segment.time >= edge) & (segment.time <= edge + hold)
    later = segment.valid & (segment.time > edge + hold)
    if not np.any(near):
        raise BenchError("no carrier after the edge to look for an excursion")
    peak = float(beyond[near].max())
    if peak > envelope.BAND_DB and (beyond[near][-1] > peak - envelope.BAND_DB or np.any(beyond[later] > peak)):
        raise BenchError(f"the excursion beyond the end states has not passed its peak when the continuous carrier "
                         f"stops, {hold * 1e9:g} ns after the edge")
    return max(peak, 0.0)


def measure(steps, path, edges, windows, vddd, bits=atten.ATT_BITS, hold=None):
    """Each step's edge, settling, rail dip and levels, and with a hold its excursion beyond the end states."""
    pins = att_pins(bits)
    try:
        wave = envelope.read(path, saved(bits))
        carrier = envelope.amplitude(wave["time"], wave["vout"], CARRIER_HZ, windows, GUARD_S, DFT_PERIODS)
    except envelope.EnvelopeError as error:
        raise BenchError(str(error)) from None
    time, rail = wave["time"], wave["v(rail)"]
    ends = [edge - ATT_EDGE_S for edge in edges[1:]] + [time[-1]]
    for step, edge, end in zip(steps, edges, ends):
        # the earliest of the moving pins, which gives the longest switching time
        moving = [pin for bit, pin in enumerate(pins) if (step.state_from ^ step.state_to) >> bit & 1]
        step.edge = min(crossing(time, wave[f"v({pin})"], vddd / 2, edge - ATT_EDGE_S) for pin in moving)
        quiet = (time > step.edge - AHEAD_S + GUARD_S) & (time < step.edge - ATT_EDGE_S)
        after = (time > step.edge) & (time <= end)
        step.dip = float(rail[quiet].mean() - rail[after].min())
        segment = envelope.Envelope(carrier.time, carrier.amplitude,
                                    carrier.valid & (carrier.time > step.edge - AHEAD_S) & (carrier.time < end))
        try:
            step.level_before = envelope.level(segment, step.edge - AHEAD_S + GUARD_S, step.edge - ATT_EDGE_S)
            step.settle = envelope.settling(segment, step.edge, FINAL_SPAN_S)
            step.level_after = envelope.final(segment, FINAL_SPAN_S)
        except envelope.EnvelopeError as error:
            raise BenchError(f"step {step.state_from} to {step.state_to}: {error}") from None
        if hold is not None:
            try:
                step.excursion = excursion(segment, step.edge - ATT_EDGE_S, hold,
                                           *sorted((step.level_before, step.level_after)))
            except BenchError as error:
                raise BenchError(f"step {step.state_from} to {step.state_to}: {error}") from None


def figures(result):
    down, up, *carry = result.steps
    values = {
        "switching_time_ns": max(step.settle for step in result.steps) * 1e9,
        "switching_down_ns": down.settle * 1e9,
        "switching_up_ns": up.settle * 1e9,
    }
    if carry:
        there, back = carry
        values |= {
            "carry_ns": there.settle * 1e9,
            "carry_back_ns": back.settle * 1e9,
            "carry_step_db": envelope.step_db(there.level_before, there.level_after),
            "carry_excursion_db": max(there.excursion, back.excursion),
        }
    return values | {
        "rail_dip_mv": max(step.dip for step in result.steps) * 1e3,
        "step_db": envelope.step_db(down.level_before, down.level_after),
        "return_db": envelope.step_db(down.level_before, up.level_after),
        "trim_code": result.record.choice.code,
        "op_fallbacks": result.record.fallbacks,
        "rail_v": result.rail,
        "ngspice_cpu_s": result.cpu_seconds,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="State-switching time of the whole circuit at one signoff point.")
    parser.add_argument("--bits", type=int, choices=sorted(SEQUENCES), default=atten.ATT_BITS, help="width of the core")
    options = parser.parse_args(arguments)
    try:
        point = atten.point_from_environment(options.bits)
        values = figures(simulate(point))
    except (atten.BenchError, BenchError) as error:
        sys.stderr.write(f"switching: {error}\n")
        return 1
    return atten.report("switching", values)


if __name__ == "__main__":
    sys.exit(main())
