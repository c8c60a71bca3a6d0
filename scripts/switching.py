import argparse
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten, switching  # noqa: E402
from verta import envelope, kit  # noqa: E402

BUILD = ROOT / "build" / "switching"
RECORD = ROOT / "doc" / "switching.md"
PLOT = ROOT / "doc" / "switching.png"
# run folder, record and plot of each width
OUTPUTS = {
    5: (BUILD, RECORD, PLOT),
    6: (ROOT / "build" / "switching6", ROOT / "doc" / "switching6.md", ROOT / "doc" / "switching6.png"),
}
CORNERS = ("tt", "slow", "fast")
WIDTH = 115

COLUMNS = (
    ("switching_down_ns", "31 to 0 (ns)", "{:.1f}"),
    ("switching_up_ns", "0 to 31 (ns)", "{:.1f}"),
    ("rail_dip_mv", "Rail dip (mV)", "{:.0f}"),
    ("step_db", "Step 31 to 0 (dB)", "{:.3f}"),
    ("return_db", "Back at 31 (dB)", "{:.3f}"),
    ("trim_code", "Trim code", "{:.0f}"),
    ("rail_v", "Rail before (V)", "{:.3f}"),
    ("ngspice_cpu_s", "ngspice CPU (s)", "{:.0f}"),
)

COLUMNS6 = (
    ("switching_down_ns", "63 to 0 (ns)", "{:.1f}"),
    ("switching_up_ns", "0 to 63 (ns)", "{:.1f}"),
    ("carry_ns", "32 to 31 (ns)", "{:.1f}"),
    ("carry_back_ns", "31 to 32 (ns)", "{:.1f}"),
    ("rail_dip_mv", "Rail dip (mV)", "{:.0f}"),
    ("carry_excursion_db", "Carry excursion (dB)", "{:.2f}"),
    ("step_db", "Step 63 to 0 (dB)", "{:.3f}"),
    ("carry_step_db", "Step 32 to 31 (dB)", "{:.3f}"),
    ("return_db", "Back at 63 (dB)", "{:.3f}"),
    ("trim_code", "Trim code", "{:.0f}"),
    ("rail_v", "Rail before (V)", "{:.3f}"),
    ("ngspice_cpu_s", "ngspice CPU (s)", "{:.0f}"),
)

TEXT = """# State switching

A state change moves the gates of up to five switch pairs through 10 kohm gate resistors, and the series gates
that turn on draw their charge from RAIL. The rail sags and recovers on the generator's loop, and the switches
that are on follow it, so the attenuation keeps moving long after the gates have reached RAIL. The switching time
is taken from the 50% point of the ATT edge to the last moment at which the RF output lies outside {band} dB of its
final value. The design review asks for it at the three corners (R15).

## Bench

`benches/switching.py` runs the whole circuit in one ngspice run at a point. The trim search runs at 27 C and
3.3 V as in the attenuator bench, and the point's temperature, supply and trim code are then set. A transient
drives the five ATT pins through 1 kohm from sources at the point's VDDD level with {edge_ps:g} ps edges, from
state 31 to state 0 at {first:g} ns and back to state 31 at {second:g} ns, and ends at {stop:g} ns. Both inputs
carry a {carrier:g} GHz carrier of {volts:g} V open-circuit amplitude, in opposite phase, behind the 50 ohm of the
ports, and both outputs are loaded by 50 ohm.

The carrier is continuous from {ahead:g} ns before to {hold:g} ns after each edge. After that it comes in bursts of
{flat:g} ns with {ramp:g} ns smoothstep ramps, every {every:g} ns for the first {dense:g} ns after the edge and
every {tail:g} ns after that, because a continuous carrier through the tail would cost more than half an hour of
CPU a step. The RF path settles within a ramp's length while the rail moves over tens of ns, so each burst reads
the attenuation of its instant, and a crossing of the band that falls between two bursts is interpolated in dB.
`verta/envelope.py` takes the amplitude of the differential output with a {periods}-period sliding DFT on a
cubic-spline resampling and skips the first {guard:g} ns of each burst. The final value is the mean over the last
{final:g} ns of each step, which must itself be flat to {flat_db:g} dB or the run fails.

The transient uses trapezoidal integration and KLU. At reltol 3e-4 state 31 reads 0.08 dB below its .sp value at
the carrier frequency, against 0.34 dB at reltol 1e-3, and the 31 to 0 switching time at tt moved by less than
1 ns between the two.

## Results

{table}

The switching time of a corner is the longer of its two steps. The rail dip is the larger of the two steps', from
the rail before the edge to its lowest point. The step column is the settled attenuation of state 0 less that of
state 31, and the back-at-31 column compares state 31 at the end of the run with state 31 before the first edge.

![Output level and RAIL after a state change](switching.png)

## Run

Made by `python3 scripts/switching.py` (`make switching`) outside signoff, on {commit}. The attenuator cells, the
generator's npn13G2 array, input pair and mirror, and the replica come from their extraction (`make extract`), and
the rest of the generator and the inductors from their schematics, with the kit's corner models and no mismatch. `signoff sim signoff/verta.toml switching --corner
CORNER` runs the same bench under signoff.
"""

TEXT6 = """# State switching, 6 bits

The 6-bit circuit switches as the 5-bit one does (State switching): a state change moves the gates of up to six
switch pairs through 10 kohm gate resistors, the series gates that turn on draw their charge from RAIL, and the
rail sags and recovers on the generator's loop. The switching time is taken from the 50% point of the ATT edge to
the last moment at which the RF output lies outside {band} dB of its final value. State 63 to state 0 is the
largest change of level. The carry from state 32 to state 31 moves all six bits as well: the 16 dB cell lets go
while the five small cells take over, and whichever side is faster, the output passes for a moment towards state 0
or towards state 63. The carry excursion is the largest distance of the output level beyond both end states, over
the carry and its return.

## Bench

`benches/switching.py --bits 6` runs the whole 6-bit circuit in one ngspice run at a point, with the trim, ports,
carrier, bursts, envelope and solver settings of the 5-bit bench (State switching, Bench). After the trim and the
point's start come two transients of {stop:g} ns: the first from state 63 to state 0 at {first:g} ns and back at
{second:g} ns, the second from state 32 to state 31 and back at the same times, each from its own operating point.
The six ATT pins are driven through 1 kohm from sources at the point's VDDD level with {edge_ps:g} ps edges, all at
the same instant, so that the carry excursion comes from the drivers and cells alone. The carrier is continuous
from {ahead:g} ns before to {hold:g} ns after each edge, longer than in the 5-bit bench, and the run fails when an
excursion has not passed its peak by then or a later burst lies further out. The excursion is the largest distance
of the output level above the louder end state or below the quieter one, over both carry steps.

## Results

{table}

The switching time of a corner is the longest of its four steps, and the rail dip the largest of the four steps',
from the rail before the edge to its lowest point. A step column is the settled attenuation of the later state
less that of the earlier, and the back-at-63 column compares state 63 at the end of the first transient with
state 63 before its first edge.

![Output level and RAIL after a state change, 6 bits](switching6.png)

## Run

Made by `python3 scripts/switching.py --bits 6` (`make switching BITS=6`) outside signoff, on {commit}. The
attenuator cells, the generator's npn13G2 array, input pair and mirror, and the replica come from their extraction
(`make extract`), and the rest of the generator and the inductors from their schematics, with the kit's corner
models and no mismatch.
"""


def wrap(document):
    blocks = []
    for block in document.strip().split("\n\n"):
        if block.startswith(("#", "|")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), WIDTH, break_long_words=False,
                                        break_on_hyphens=False))
    return "\n\n".join(blocks) + "\n"


def text(results, bits=atten.ATT_BITS):
    nano = 1e9
    template, columns = (TEXT, COLUMNS) if bits == atten.ATT_BITS else (TEXT6, COLUMNS6)
    return wrap(template.format(
        band=envelope.BAND_DB, edge_ps=switching.ATT_EDGE_S * 1e12, first=switching.FIRST_EDGE_S * nano,
        second=(switching.FIRST_EDGE_S + switching.SEGMENT_S) * nano,
        stop=(switching.FIRST_EDGE_S + 2 * switching.SEGMENT_S) * nano, carrier=switching.CARRIER_HZ / 1e9,
        volts=switching.CARRIER_VOLTS, ahead=switching.AHEAD_S * nano, hold=switching.HOLDS[bits] * nano,
        flat=switching.BURST_FLAT_S * nano, ramp=switching.RAMP_S * nano, every=switching.BURST_EVERY_S * nano,
        dense=switching.TAIL_AFTER_S * nano, tail=switching.TAIL_EVERY_S * nano, periods=switching.DFT_PERIODS,
        guard=switching.GUARD_S * nano, final=switching.FINAL_SPAN_S * nano, flat_db=envelope.FLAT_DB,
        table=table(results, columns), commit=kit.revision()))


def run(corner, bits=atten.ATT_BITS):
    try:
        point = atten.point_from_kit(corner, OUTPUTS[bits][0] / corner, bits=bits)
        return corner, point, switching.figures(switching.simulate(point)), None
    except (atten.BenchError, switching.BenchError) as error:
        return corner, None, None, str(error)


def table(results, columns=COLUMNS):
    head = ["Corner", "VDDA (V)", "VDDD (V)", "Temperature (C)"]
    head += [title for _, title, _ in columns]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, point, values, error in results:
        if error:
            entry = kit.corner(corner)
            lines.append(f"| {corner} | {entry['vdd']:.1f} | {entry['params']['vddd']:.2f} | {entry['temp']:g} | "
                         f"failed: {error} |" + " |" * len(columns))
            continue
        cells = [corner, f"{point.vdd:.1f}", f"{point.vddd:.2f}", f"{point.temp:g}"]
        cells += [form.format(values[name]) for name, _, form in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(corners):
    """Output level and RAIL against time at each corner, from the waveforms that the runs left in build/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = [switching.FIRST_EDGE_S, switching.FIRST_EDGE_S + switching.SEGMENT_S]
    windows = switching.carrier_windows(edges, edges[-1] + switching.SEGMENT_S)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for corner in corners:
        wave, time, level = carried(BUILD / corner / switching.WAVEFORM, atten.ATT_BITS, windows)
        line, = top.plot(time * 1e9, from_final(time, level, edges), ".", markersize=2, label=corner)
        bottom.plot(wave["time"] * 1e9, wave["v(rail)"], color=line.get_color(), linewidth=0.8, label=corner)
    for band in (-envelope.BAND_DB, envelope.BAND_DB):
        top.axhline(band, color="black", linewidth=0.6)
    top.set(ylabel="Output less its final level (dB)", ylim=(-1, 1),
            title="State 31 to 0 at 2 ns and back at 302 ns, 28.5 GHz")
    bottom.set(xlabel="Time (ns)", ylabel="RAIL (V)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)
    plt.close(figure)


def from_final(time, level, edges):
    """Each step's output level against its own final level, the mean over its last stretch."""
    ends = edges[1:] + [time[-1]]
    deviation = np.full(len(time), np.nan)
    for start, end in zip(edges, ends):
        inside = (time > start) & (time <= end)
        settled = inside & (time > end - switching.FINAL_SPAN_S)
        deviation[inside] = level[inside] - level[settled].mean()
    return deviation


def carried(path, bits, windows):
    """The run's waveforms, and the output level in dB at each valid carrier sample."""
    wave = envelope.read(path, switching.saved(bits))
    carrier = envelope.amplitude(wave["time"], wave["vout"], switching.CARRIER_HZ, windows, switching.GUARD_S,
                                 switching.DFT_PERIODS)
    return wave, carrier.time[carrier.valid], 20 * np.log10(carrier.amplitude[carrier.valid])


def plot6(corners, path):
    """Output level after 63 to 0 and back, RAIL in both transients, and the carry close up, at each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges, _, windows = switching.timeline(6)
    folder = OUTPUTS[6][0]
    figure = plt.figure(figsize=(8, 7.5))
    top, middle = figure.add_subplot(3, 1, 1), figure.add_subplot(3, 1, 2)
    there, back = figure.add_subplot(3, 2, 5), figure.add_subplot(3, 2, 6)
    for corner in corners:
        wave, time, level = carried(folder / corner / switching.WAVEFORMS[0], 6, windows)
        line, = top.plot(time * 1e9, from_final(time, level, edges), ".", markersize=2, label=corner)
        middle.plot(wave["time"] * 1e9, wave["v(rail)"], color=line.get_color(), linewidth=0.8,
                    label=f"{corner}, 63 to 0")

        carry, time, level = carried(folder / corner / switching.WAVEFORMS[1], 6, windows)
        middle.plot(carry["time"] * 1e9, carry["v(rail)"], "--", color=line.get_color(), linewidth=0.8,
                    label=f"{corner}, carry")
        # each carry edge against state 31, the level at the end of the first step
        settled = (time > edges[1] - switching.FINAL_SPAN_S) & (time < edges[1] - switching.AHEAD_S)
        reference = level[settled].mean()
        for axis, edge in ((there, edges[0]), (back, edges[1])):
            near = (time > edge - 1e-9) & (time < edge + switching.HOLDS[6])
            axis.plot((time[near] - edge) * 1e9, level[near] - reference, color=line.get_color(), linewidth=0.8,
                      label=corner)
    for band in (-envelope.BAND_DB, envelope.BAND_DB):
        top.axhline(band, color="black", linewidth=0.6)
    top.set(ylabel="Output less final (dB)", ylim=(-1, 1),
            title="State 63 to 0 at 2 ns and back at 302 ns, 28.5 GHz")
    middle.set(xlabel="Time (ns)", ylabel="RAIL (V)")
    there.set(title="32 to 31", xlabel="Time from edge (ns)", ylabel="Output less state 31 (dB)")
    back.set(title="31 to 32", xlabel="Time from edge (ns)")
    for axis in (top, middle, there, back):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="State-switching time at tt, slow and fast, into doc/switching.md, "
                                                 "or doc/switching6.md for 6 bits.")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one ngspice thread each")
    parser.add_argument("--bits", type=int, choices=sorted(OUTPUTS), default=atten.ATT_BITS, help="width of the core")
    options = parser.parse_args(argv)
    _, record, plot_path = OUTPUTS[options.bits]
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        results = list(pool.map(lambda corner: run(corner, options.bits), CORNERS))

    for corner, _, values, error in results:
        if error:
            print(f"{corner}: failed: {error}")
        else:
            print(f"{corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    record.write_text(text(results, options.bits))
    print(f"wrote {record.relative_to(ROOT)}")
    try:
        corners = [corner for corner, *_, error in results if not error]
        if options.bits == atten.ATT_BITS:
            plot(corners)
        else:
            plot6(corners, plot_path)
    except envelope.EnvelopeError as error:
        print(f"switching: no plot: {error}")
        return 1
    return 1 if any(error for *_, error in results) else 0


if __name__ == "__main__":
    sys.exit(main())
