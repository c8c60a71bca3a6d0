import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import atten, switching  # noqa: E402
from verta import kit, linearity  # noqa: E402

CARRIER_HZ = 28e9
PORT_OHMS = linearity.PORT_OHMS
# available power of the differential source, in dBm, at each step; the first is the small-signal reference
POWERS_DBM = (-10, 0, 5, 10, 15)
END_STATES = {5: 31, 6: 63}
# the end state's steps, the first of the reference state's
END_STEPS = 3

# each step: a smoothstep ramp from the last level, a wait, then two windows of whole periods; the later window
# is the step's level and the earlier one shows that it has settled
# Above +5 dBm the output creeps by up to 0.02 dB over a nanosecond after a ramp, while the gates, behind their
# 10 kohm, and RAIL take up the carrier's rectified charge, so the louder steps wait longer.
RAMP_S = 0.1e-9
WAITS_S = ((-math.inf, 0.1e-9), (-5, 0.15e-9), (5, 0.3e-9))
WINDOW_PERIODS = 3
# The 6-bit reference state, past its 1 dB point at +15 dBm, creeps by 0.007 to 0.008 dB a window as its off shunt
# gates charge over some 10 ns (0.0069 dB after 0.3 ns, 0.0067 dB after 0.6 ns at tt), so that step, which serves
# only the stretch row, is held to the 0.02 dB that the sweep allows past +14 dBm. The sweep's steps up to +14 dBm
# keep 0.005 dB.
SETTLE_DB = ((-math.inf, 0.005), (14, 0.02))

# the switching bench's solver settings; tstep, which ngspice takes as the largest step, is an eighth of a period
TRAN_OPTIONS = switching.TRAN_OPTIONS
TRAN_STEP_S = 1 / CARRIER_HZ / 8

SAVED = ["vout", "v(rail)"]
# |Sdd21| at the carrier from the attenuator bench's sweep, beside the small-signal step
SP_INDEX = int(np.argmin(np.abs(atten.FREQUENCIES - CARRIER_HZ)))


class BenchError(Exception):
    pass


def wait_for(dbm, waits=WAITS_S):
    """The value of the last (above, value) pair whose power lies below dbm, of waits or settling tolerances."""
    return [wait for above, wait in waits if dbm > above][-1]


@dataclass
class Staircase:
    powers: tuple
    tones: tuple = (CARRIER_HZ,)
    window: float = WINDOW_PERIODS / CARRIER_HZ
    ramp: float = RAMP_S
    waits: tuple = WAITS_S
    tolerances: tuple = SETTLE_DB

    def start(self, number):
        return sum(self.ramp + wait_for(dbm, self.waits) + 2 * self.window for dbm in self.powers[:number])

    def stop(self, count=None):
        """End of a run through the first count steps, a little past the last window, which must end inside it."""
        return self.start(len(self.powers) if count is None else count) + self.ramp

    def windows(self, number):
        """The settling check's window and the measured window of one step."""
        end = self.start(number + 1)
        return (end - 2 * self.window, end - self.window), (end - self.window, end)


@dataclass
class Level:
    state: int
    dbm: float
    volts: float
    amplitude: float
    gain_db: float
    rail: float
    others: tuple = ()


@dataclass
class Result:
    record: atten.Record
    rail: float = None
    levels: dict = field(default_factory=dict)
    sp_gains: dict = field(default_factory=dict)
    cpu_seconds: float = None


def level_lines(staircase):
    """A PWL that counts the steps, each ramp one unit, and each side's source amplitude as smoothsteps of it."""
    points = []
    for number in range(len(staircase.powers)):
        start = staircase.start(number)
        points += [(start, float(number)), (start + staircase.ramp, number + 1.0)]
    pairs = [f"{time:.6g} {value:g}" for time, value in points]
    lines = [f"vcount count 0 pwl({' '.join(pairs[:6])}"]
    lines += [f"+ {' '.join(pairs[index:index + 6])}" for index in range(6, len(pairs), 6)]
    lines[-1] += ")"

    volts = [linearity.source_volts(dbm, PORT_OHMS) for dbm in staircase.powers]
    terms = []
    for number, (before, after) in enumerate(zip([0.0, *volts], volts)):
        share = f"min(max(v(count) - {number}, 0), 1)"
        terms.append(f"{after - before:.8g} * {share} * {share} * (3 - 2 * {share})")
    lines += ["blevel level 0 v = " + terms[0]] + [f"+ + {term}" for term in terms[1:]]
    return lines


def carrier_lines(staircase):
    """Each tone as Norton sources beside the input ports, whose own 50 ohm makes the source impedance."""
    tones = " + ".join(f"sin({2 * math.pi * tone:.10g} * time)" for tone in staircase.tones)
    return [
        "",
        "* carrier staircase, opposite on the two inputs",
        *level_lines(staircase),
        f"bcarrier_p 0 rfin_p i = v(level) / {PORT_OHMS:g} * ({tones})",
        f"bcarrier_n 0 rfin_n i = -v(level) / {PORT_OHMS:g} * ({tones})",
    ]


def waveform(state):
    return f"linearity{state:02d}.data"


def simulate(point, states, staircase, others=(), tran=TRAN_OPTIONS):
    """One ngspice run: the trim, the point's start, then one transient a state through the staircase, for each
    state through the number of steps given; the amplitudes at the other frequencies are kept beside each step's
    fundamental."""
    deck = switching.with_lines(atten.deck(point), carrier_lines(staircase))
    record = atten.Record(bits=point.bits)
    session = atten.open_deck(deck, point.folder)
    try:
        result = Result(record, switching.settle_point(session, point, record))
        # the sweeps first, since a save list would leave them without their S-parameters
        for state in states:
            atten.set_pins(session, "att", point.bits, state, point.vddd)
            sdd, _ = atten.sweep_state(session, point, record, state, f"state{state:02d}.data")
            result.sp_gains[state] = 20 * math.log10(abs(sdd[SP_INDEX, 1, 0]))
        session.send(f"option {tran}", "save v(rfout_p) v(rfout_n) v(rail)")
        for state, count in states.items():
            atten.set_pins(session, "att", point.bits, state, point.vddd)
            atten.operating_point(session, record, f"tran {TRAN_STEP_S:.6g} {staircase.stop(count):.6g}")
            session.send("let vout = v(rfout_p) - v(rfout_n)", f"wrdata {waveform(state)} {' '.join(SAVED)}")
        result.cpu_seconds = session.close()
    except (kit.KitError, atten.BenchError) as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()
    for state, count in states.items():
        result.levels[state] = measure(point.folder / waveform(state), state, staircase, count, others)
    return result


def measure(path, state, staircase, count, others=()):
    """Each step's fundamental, at the first tone, its rail and its amplitude at each other frequency, over the
    measured window, through the first count steps."""
    try:
        wave = linearity.read(path, SAVED)
    except linearity.LinearityError as error:
        raise BenchError(str(error)) from None
    levels = []
    tone = staircase.tones[0]
    for number, dbm in enumerate(staircase.powers[:count]):
        check, window = staircase.windows(number)
        try:
            earlier, later = (abs(linearity.phasor(wave["time"], wave["vout"], tone, *span)) for span in (check, window))
            amplitude = linearity.settled(earlier, later, wait_for(dbm, staircase.tolerances))
            volts = linearity.source_volts(dbm, PORT_OHMS)
            found = tuple(abs(linearity.phasor(wave["time"], wave["vout"], frequency, *window))
                          for frequency in others)
        except linearity.LinearityError as error:
            raise BenchError(f"state {state}, {dbm:g} dBm: {error}") from None
        inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
        levels.append(Level(state, dbm, volts, amplitude, linearity.gain_db(amplitude, volts),
                            float(wave["v(rail)"][inside].mean()), found))
    return levels


def changes(result, end):
    """Inputs and gain change of the reference state, and inputs and attenuation change of the end state, which
    steps through the first of the reference state's inputs."""
    ref, last = result.levels[0], result.levels[end]
    if not 2 <= len(last) <= len(ref):
        raise BenchError("the end state has fewer than two steps or more than the reference state")
    ref_gains = [level.gain_db for level in ref]
    end_gains = [level.gain_db for level in last]
    compression = linearity.gain_change(ref_gains, ref_gains[0])
    drift = linearity.atten_change(end_gains, ref_gains[:len(end_gains)], end_gains[0], ref_gains[0])
    return [level.dbm for level in ref], compression, [level.dbm for level in last], drift


def rail_shift(result):
    """Largest move of RAIL from its small-signal step, either state."""
    return max(abs(level.rail - levels[0].rail) for levels in result.levels.values() for level in levels)


def figures(result, end):
    powers, compression, end_powers, drift = changes(result, end)
    ref, last = result.levels[0], result.levels[end]
    values = {
        "ref_gain_small_db": ref[0].gain_db,
        "end_atten_small_db": ref[0].gain_db - last[0].gain_db,
    }
    for dbm, change in zip(powers, compression):
        if dbm >= 0:
            values[f"ref_gain_change_{dbm:g}dbm_db"] = change
    for dbm, change in zip(end_powers, drift):
        if dbm >= 0:
            values[f"end_atten_change_{dbm:g}dbm_db"] = change
    try:
        p1db = linearity.first_crossing(powers, compression, 1.0)
    except linearity.LinearityError as error:
        raise BenchError(f"reference state: {error}") from None
    # printed only when the sweep reaches it
    if p1db is not None:
        values["ref_input_p1db_dbm"] = p1db
    try:
        values["small_signal_error_db"] = max(abs(result.levels[state][0].gain_db - result.sp_gains[state])
                                              for state in (0, end))
    except KeyError:
        raise BenchError("a state has no S-parameter gain") from None
    values |= {
        "rail_shift_mv": rail_shift(result) * 1e3,
        "trim_code": result.record.choice.code,
        "op_fallbacks": result.record.fallbacks,
        "rail_v": result.rail,
        "ngspice_cpu_s": result.cpu_seconds,
    }
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compression of the reference state and attenuation change of the "
                                                 "end state against input power, at one signoff point.")
    parser.add_argument("--bits", type=int, choices=sorted(END_STATES), default=atten.ATT_BITS,
                        help="width of the core")
    options = parser.parse_args(arguments)
    end = END_STATES[options.bits]
    try:
        point = atten.point_from_environment(options.bits)
        values = figures(simulate(point, {0: len(POWERS_DBM), end: END_STEPS}, Staircase(POWERS_DBM)), end)
    except (atten.BenchError, BenchError) as error:
        sys.stderr.write(f"linearity: {error}\n")
        return 1
    return atten.report("linearity", values)


if __name__ == "__main__":
    sys.exit(main())
