import argparse
import pickle
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten, linearity as bench  # noqa: E402
from verta import kit, linearity  # noqa: E402

# run folder, record and plot of each width
OUTPUTS = {
    5: (ROOT / "build" / "linearity", ROOT / "doc" / "linearity.md", ROOT / "doc" / "linearity.png"),
    6: (ROOT / "build" / "linearity6", ROOT / "doc" / "linearity6.md", ROOT / "doc" / "linearity6.png"),
}
# The reference state, some 4 dB past its 1 dB point, still moves by 0.02 dB a window after 0.8 ns while its off
# shunt gates charge over some 10 ns, so each sweep ends one or two steps past the highest 1 dB point seen (+15.0
# dBm at 5 bits, below +15 dBm at 6).
SWEEP_DBM = {5: tuple(range(-10, 19, 2)), 6: tuple(range(-10, 17, 2))}
# Above +14 dBm state 31 creeps by tenths of a dB over several ns after each step, where the reference state has
# long passed its 1 dB point, so the end state stops there. Above +10 dBm each step waits longer than the rows'
# bench does.
END_TO_DBM = 14
SWEEP_WAITS_S = bench.WAITS_S + ((10, 0.8e-9),)
# Past +14 dBm the reference state, already beyond its 1 dB point, still creeps by up to 0.01 dB a window after
# 0.8 ns, which is held to 0.02 dB there.
SWEEP_TOLERANCES_DB = bench.SETTLE_DB + ((END_TO_DBM, 0.02),)
P1DB_DB = 1.0
END_BAND_DB = 0.1
# 27.8 and 28.2 GHz put their third-order products at 27.4 and 28.6 GHz, and all four are whole in 5 ns, where
# 27.9 and 28.1 GHz would need 10 ns a window
TWO_TONES_HZ = (27.8e9, 28.2e9)
PRODUCTS_HZ = (2 * TWO_TONES_HZ[0] - TWO_TONES_HZ[1], 2 * TWO_TONES_HZ[1] - TWO_TONES_HZ[0])
TWO_TONE_WINDOW_S = 5e-9
TWO_TONE_DBM = (0, 4)
TWO_TONE_CORNER = "tt"
WIDTH = 115


@dataclass
class Sweep:
    corner: str
    point: atten.Point = None
    result: bench.Result = None
    error: str = None
    p1db: float = None
    end_limit: float = None
    tran: str = bench.TRAN_OPTIONS
    revision: str = None


TEXT = """# Linearity

The switches see the whole carrier: the series switches of the reference state carry it on their gates, which float
at RF behind 10 kohm, and the off switches of the end state hold it across drain and source with their gates at 0 V.
This record gives the reference state's input 1 dB compression point and the largest input at which state {end}'s
attenuation, its gain under the reference state's at the same input, stays within {band:g} dB of its small-signal
value, at every corner. The design review asks for both.

## Bench

`benches/linearity.py` runs the whole circuit in one ngspice run at a point: the trim search at 27 C and 3.3 V as in
the attenuator bench, then the point's temperature, supply and trim code, the S-parameter sweep of the reference
state and state {end}, and one transient a state. Each input carries a {carrier:g} GHz sine behind the 50 ohm of its
port, the two in opposite phase, and both outputs are loaded by 50 ohm. A side's source of open-circuit amplitude V
behind 50 ohm makes V^2/(400 ohm) available, and the available input power is that of the differential source, the
sum of the two sides'. The gain is the differential output amplitude over V, which is the transducer gain into the
100 ohm differential load and equals |Sdd21| at small signal.

The transient steps the available power from {low:g} to {high:+g} dBm in {step:g} dB steps, and to {end_to:+g}
dBm in state {end}, since state 31 above that creeps by tenths of a dB over several ns after each step. Each step ramps in
{ramp:g} ns along a smoothstep, waits {waits}, and then takes two windows of {periods} carrier periods: the fundamental
of the later one, from a DFT on a cubic-spline resampling (`verta/linearity.py`), is the step's output, and the run
fails if the earlier one differs from it by more than {settle:g} dB, or {loose:g} dB above {end_to:+g} dBm. The first step is the small-signal reference;
it lies within {sp_error:.3f} dB of |Sdd21| from the sweep at every corner. The transient uses trapezoidal
integration at reltol 3e-4 and KLU, as the switching bench does; at tt the changes at +10 dBm moved by less than
0.015 dB at reltol 1e-4.

## Results

{table}

{worst}

![Output power against available input power]({picture})

## Two tones

At {two_corner}, two tones of equal available power at {tone_low:g} and {tone_high:g} GHz, measured over {window:g} ns
windows, which hold whole periods of both tones and of their third-order products at {product_low:g} and
{product_high:g} GHz. The intercept is taken from the larger product and the smaller tone. At -6 dBm a tone the
products of the reference state lay 65 to 80 dB below the tones and 15 dB apart, near the solver's floor, so the
two levels start at 0 dBm.

{two_table}

## Run

Made by `python3 scripts/linearity.py{flag}` (`make linearity{make_flag}`) outside signoff, on {commit}, at the
corners of {config}. Every figure comes from the transistors: the attenuator cells, the generator's npn13G2 array,
input pair and mirror, and the replica from their extraction (`make extract`), and the rest of the generator and the
inductors from their schematics, with the kit's corner models and no mismatch. `signoff sim {config} {bench}
--corner CORNER` runs the bench of the rows, which steps through {ci_powers} dBm, state {end} to {ci_end:+g} dBm.
"""


def wrap(document):
    blocks = []
    for block in document.strip().split("\n\n"):
        if block.startswith(("#", "|", "!")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), WIDTH, break_long_words=False,
                                        break_on_hyphens=False))
    return "\n\n".join(blocks) + "\n"


def corners(bits):
    """Every corner of the width's configuration, the specification's first."""
    if bits == atten.ATT_BITS:
        return list(kit.corners(every=True))
    names = [entry["name"] for entry in tomllib.loads(kit.config(bits).read_text())["corner"]]
    return [name for name in kit.corners(every=True) if name in names]


def sweep(corner, bits, tran=bench.TRAN_OPTIONS):
    folder = OUTPUTS[bits][0] / corner
    end = bench.END_STATES[bits]
    found = Sweep(corner, tran=tran, revision=kit.revision())
    try:
        found.point = atten.point_from_kit(corner, folder, bits=bits)
        powers = SWEEP_DBM[bits]
        found.result = bench.simulate(found.point, {0: len(powers), end: powers.index(END_TO_DBM) + 1},
                                      bench.Staircase(powers, waits=SWEEP_WAITS_S, tolerances=SWEEP_TOLERANCES_DB),
                                      tran=tran)
    except (atten.BenchError, bench.BenchError, kit.KitError) as error:
        found.error = str(error)
        return found
    return judge(found, bits)


def judge(found, bits):
    """The input P1dB of the reference state and the input at which the end state leaves its band."""
    found.error = None
    try:
        powers, compression, end_powers, drift = bench.changes(found.result, bench.END_STATES[bits])
        found.p1db = linearity.first_crossing(powers, compression, P1DB_DB)
        found.end_limit = linearity.first_crossing(end_powers, drift, END_BAND_DB)
    except (bench.BenchError, linearity.LinearityError) as error:
        found.error = str(error)
    return found


def two_tone(bits):
    end = bench.END_STATES[bits]
    staircase = bench.Staircase(TWO_TONE_DBM, tones=TWO_TONES_HZ, window=TWO_TONE_WINDOW_S)
    found = Sweep(TWO_TONE_CORNER, revision=kit.revision())
    try:
        found.point = atten.point_from_kit(TWO_TONE_CORNER, OUTPUTS[bits][0] / f"{TWO_TONE_CORNER}_two_tone",
                                           bits=bits)
        found.result = bench.simulate(found.point, {0: len(TWO_TONE_DBM), end: len(TWO_TONE_DBM)}, staircase,
                                      (TWO_TONES_HZ[1], *PRODUCTS_HZ))
    except (atten.BenchError, bench.BenchError, kit.KitError) as error:
        found.error = str(error)
    return found


def dbm(value):
    return "above the sweep" if value is None else f"{value:+.1f}"


def table(sweeps, end):
    head = ["Corner", "VDDA (V)", "VDDD (V)", "Temperature (C)", "Reference gain (dB)", f"State {end} (dB)",
            "Input P1dB (dBm)", f"State {end} within {END_BAND_DB:g} dB to (dBm)", "Rail shift (mV)",
            "ngspice CPU (s)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for found in sweeps:
        entry = kit.corner(found.corner)
        cells = [found.corner, f"{entry['vdd']:.1f}", f"{entry['params']['vddd']:.2f}", f"{entry['temp']:g}"]
        if found.error:
            lines.append("| " + " | ".join(cells) + f" | failed: {found.error} |" + " |" * (len(head) - 5))
            continue
        ref, last = found.result.levels[0], found.result.levels[end]
        cells += [f"{ref[0].gain_db:.2f}", f"{ref[0].gain_db - last[0].gain_db:.2f}", dbm(found.p1db),
                  dbm(found.end_limit), f"{bench.rail_shift(found.result) * 1e3:.1f}",
                  f"{found.result.cpu_seconds:.0f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def worst_text(sweeps, end, top):
    done = [found for found in sweeps if not found.error]
    lines = []
    for name, values in ((f"input P1dB", [found.p1db for found in done]),
                         (f"input at which state {end} leaves {END_BAND_DB:g} dB",
                          [found.end_limit for found in done])):
        reached = [(found.corner, value) for found, value in zip(done, values) if value is not None]
        if not reached:
            lines.append(f"The {name} lies above {top:+g} dBm at every corner that ran.")
            continue
        index, value = linearity.worst([value for _, value in reached])
        rest = len(done) - len(reached)
        where = f"; at {rest} corner{'s' if rest > 1 else ''} it lies above {top:+g} dBm" if rest else ""
        lines.append(f"The lowest {name} is {value:+.1f} dBm, at {reached[index][0]}{where}.")
    others = {}
    for found in done:
        if found.tran != bench.TRAN_OPTIONS:
            others.setdefault(found.tran, []).append(found.corner)
    for tran, names in others.items():
        lines.append(f"{' and '.join(names)} ran again with `{tran}` in place of the bench's `{bench.TRAN_OPTIONS}` "
                     "(`scripts/linearity.py --corners`), for the cause that doc/failures.md (Linearity) gives.")
    return " ".join(lines)


def two_table(found, end):
    head = ["State", "Each tone (dBm)", "Larger product below the smaller tone (dB)", "IIP3, each tone (dBm)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    if found.error:
        return "\n".join(lines + [f"| failed: {found.error} |" + " |" * (len(head) - 1)])
    for state in (0, end):
        for level in found.result.levels[state]:
            tones = [linearity.output_dbm(level.amplitude), linearity.output_dbm(level.others[0])]
            products = [linearity.output_dbm(amplitude) for amplitude in level.others[1:]]
            intercept = linearity.iip3_dbm(level.dbm, min(tones), products)
            lines.append(f"| {state} | {level.dbm:+g} | {min(tones) - max(products):.1f} | {intercept:+.1f} |"
                         .replace("| +0 |", "| 0 |"))
    return "\n".join(lines)


def text(sweeps, two, bits):
    end = bench.END_STATES[bits]
    done = [found for found in sweeps if not found.error]
    errors = [abs(found.result.levels[state][0].gain_db - found.result.sp_gains[state])
              for found in done for state in (0, end)]
    powers = SWEEP_DBM[bits]
    waits = ", ".join(f"{wait * 1e9:g} ns above {above:+g} dBm" if above > -1e9 else f"{wait * 1e9:g} ns"
                      for above, wait in SWEEP_WAITS_S)
    return wrap(TEXT.format(
        picture=OUTPUTS[bits][2].name,
        end=end, band=END_BAND_DB, end_to=END_TO_DBM, carrier=bench.CARRIER_HZ / 1e9, low=powers[0], high=powers[-1],
        step=powers[1] - powers[0], ramp=bench.RAMP_S * 1e9, waits=waits, periods=bench.WINDOW_PERIODS,
        settle=bench.SETTLE_DB[0][1], loose=SWEEP_TOLERANCES_DB[-1][1], sp_error=max(errors) if errors else float("nan"), table=table(sweeps, end),
        worst=worst_text(sweeps, end, powers[-1]), two_corner=TWO_TONE_CORNER, tone_low=TWO_TONES_HZ[0] / 1e9,
        tone_high=TWO_TONES_HZ[1] / 1e9, window=TWO_TONE_WINDOW_S * 1e9, product_low=PRODUCTS_HZ[0] / 1e9,
        product_high=PRODUCTS_HZ[1] / 1e9, two_table=two_table(two, end), commit=revisions(sweeps + [two]),
        ci_powers=", ".join(f"{value:+g}" if value else "0" for value in bench.POWERS_DBM),
        flag="" if bits == atten.ATT_BITS else f" --bits {bits}", make_flag="" if bits == atten.ATT_BITS else f" BITS={bits}",
        config=kit.config(bits).relative_to(ROOT), bench="linearity" if bits == atten.ATT_BITS else f"linearity{bits}",
        ci_end=bench.POWERS_DBM[bench.END_STEPS - 1]))


def revisions(runs):
    """The commits that the runs were made on."""
    found = sorted({run.revision for run in runs if run.revision}, key=[run.revision for run in runs].index)
    if not found:
        return kit.revision()
    if len(found) == 1:
        return found[0]
    return ", ".join(found[:-1]) + " and " + found[-1] + " (" + ", ".join(
        f"{run.corner} on {run.revision}" for run in runs if run.revision != found[0]) + ")"


def plot(sweeps, bits, path):
    """Output power against available input power, the reference and end states, tt bold and the rest light."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    end = bench.END_STATES[bits]
    low, high = SWEEP_DBM[bits][0], SWEEP_DBM[bits][-1]
    figure, axis = plt.subplots(figsize=(6, 4))
    for found in sorted((found for found in sweeps if not found.error), key=lambda found: found.corner == "tt"):
        typical = found.corner == "tt"
        for state, colour in ((0, "tab:blue"), (end, "tab:red")):
            levels = found.result.levels[state]
            axis.plot([level.dbm for level in levels], [linearity.output_dbm(level.amplitude) for level in levels],
                      "o-" if typical else "-", color=colour, linewidth=1.5 if typical else 0.6,
                      alpha=1.0 if typical else 0.35, markersize=3,
                      label=(f"state {state}, tt" if typical else None))
            if typical:
                small = levels[0].gain_db
                axis.plot([low, high], [low + small, high + small], ":",
                          color=colour, linewidth=0.8)
    axis.plot([], [], "-", color="grey", alpha=0.35, linewidth=0.6, label="other corners")
    axis.set(xlabel="Available input power (dBm)", ylabel="Output power (dBm)",
             title=f"{bench.CARRIER_HZ / 1e9:g} GHz, dotted: small-signal gain at tt")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compression and the end state's attenuation against input power at "
                                                 "every corner, into doc/linearity.md, or doc/linearity6.md for 6 "
                                                 "bits.")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice thread each, at most 2")
    parser.add_argument("--bits", type=int, choices=sorted(OUTPUTS), default=atten.ATT_BITS, help="width of the core")
    parser.add_argument("--again", action="store_true", help="the record and plot from the last run's results")
    parser.add_argument("--corners", help="only these corners, comma-separated, into the last run's results")
    parser.add_argument("--tran", help="transient options in place of the bench's, with --corners")
    options = parser.parse_args(argv)
    folder, record, plot_path = OUTPUTS[options.bits]
    kept = folder / "results.pickle"
    if options.again or options.corners:
        try:
            sweeps, two = pickle.loads(kept.read_bytes())
        except (OSError, pickle.UnpicklingError, ValueError) as error:
            print(f"linearity: no results of a last run in {kept}: {error}")
            return 1
    if options.again:
        sweeps = [judge(found, options.bits) if found.result else found for found in sweeps]
    elif options.corners:
        # some corners again, into the last run's results, with other solver settings if given
        tran = options.tran or bench.TRAN_OPTIONS
        names = options.corners.split(",")
        with ThreadPoolExecutor(max(1, min(options.jobs, 2))) as pool:
            again = dict(zip(names, pool.map(lambda corner: sweep(corner, options.bits, tran), names)))
        sweeps = [again.get(found.corner) or (judge(found, options.bits) if found.result else found)
                  for found in sweeps]
        kept.write_bytes(pickle.dumps((sweeps, two)))
    else:
        names = corners(options.bits)
        with ThreadPoolExecutor(max(1, min(options.jobs, 2))) as pool:
            two = pool.submit(two_tone, options.bits)
            sweeps = list(pool.map(lambda corner: sweep(corner, options.bits), names))
            two = two.result()
        kept.write_bytes(pickle.dumps((sweeps, two)))

    for found in sweeps + [two]:
        state = f"failed: {found.error}" if found.error else f"cpu {found.result.cpu_seconds:.0f} s"
        print(f"{found.corner}: {state}")
    record.write_text(text(sweeps, two, options.bits))
    print(f"wrote {record.relative_to(ROOT)}")
    plot(sweeps, options.bits, plot_path)
    return 1 if any(found.error for found in sweeps + [two]) else 0


if __name__ == "__main__":
    sys.exit(main())
