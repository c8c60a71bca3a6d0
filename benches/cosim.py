import argparse
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import atten, switching  # noqa: E402
from verta import envelope, kit, metrics  # noqa: E402

RTL = ROOT / "rtl" / "verta_ctrl.sv"
# the state loaded over the serial port at each width, from reset at all bits set
STATES = {5: 21, 6: 42}
FRAME_BITS = 8

# logic timing: inputs from 1 kohm sources with 1 ns edges, SCLK at 50 MHz
SOURCE_OHMS = 1e3
LOGIC_EDGE_S = 1e-9
SCLK_PERIOD_S = 20e-9
RESET_RELEASE_S = 10e-9
# The ATT pins read 0 at the operating point, before Icarus has run, and the reset then steps them to 31, or 63 with
# the 6-bit core. The frame waits until the rail has recovered from that step.
FRAME_START_S = 500e-9
SEGMENT_S = 300e-9

# one input vector and one output vector, in this order from the most significant bit, because d_cosim maps the
# first node of a port to its top bit
INPUTS = ["sclk", "sdi", "le", "ps", "d4", "d3", "d2", "d1", "d0", "rst_n"]
OUTPUTS = ["att4", "att3", "att2", "att1", "att0", "sdo", "err"]
INPUTS6 = ["sclk", "sdi", "le", "ps", "d5", "d4", "d3", "d2", "d1", "d0", "rst_n"]
OUTPUTS6 = ["att5", "att4", "att3", "att2", "att1", "att0", "sdo", "err"]

# The whole circuit is the 5-bit one, so the wrapper straps MODE6 and D[5] low and leaves ATT[5] open.
WRAPPER = """`timescale 1ns/1ps
module verta_cosim (input [9:0] pins_in, output [6:0] pins_out);
    wire att5;
    verta_ctrl ctrl (.SCLK(pins_in[9]), .SDI(pins_in[8]), .LE(pins_in[7]), .PS(pins_in[6]), .MODE6(1'b0),
                     .D({1'b0, pins_in[5:1]}), .RST_N(pins_in[0]), .ATT({att5, pins_out[6:2]}), .SDO(pins_out[1]),
                     .ERR(pins_out[0]));
endmodule
"""

# The 6-bit circuit takes all six bits, with MODE6 strapped high.
WRAPPER6 = """`timescale 1ns/1ps
module verta_cosim (input [10:0] pins_in, output [7:0] pins_out);
    verta_ctrl ctrl (.SCLK(pins_in[10]), .SDI(pins_in[9]), .LE(pins_in[8]), .PS(pins_in[7]), .MODE6(1'b1),
                     .D(pins_in[6:1]), .RST_N(pins_in[0]), .ATT(pins_out[7:2]), .SDO(pins_out[1]),
                     .ERR(pins_out[0]));
endmodule
"""

WAVEFORM = "cosim.data"
# pins and wrapper of each width
PORTS = {5: (INPUTS, OUTPUTS, WRAPPER), 6: (INPUTS6, OUTPUTS6, WRAPPER6)}


def saved(bits):
    return ["vout", "v(rail)", "v(le_in)", *(f"v({pin})" for pin in switching.att_pins(bits))]


def expected_step_db(bits):
    """Nominal change of the output from reset, all bits set, to the loaded state."""
    return metrics.STEP_DB * (STATES[bits] - (2 ** bits - 1))


class BenchError(Exception):
    pass


def compile_logic(folder, bits=atten.ATT_BITS):
    """The wrapper and verta_ctrl in one Icarus image; returns its path."""
    if not RTL.is_file():
        raise BenchError(f"{RTL} is missing")
    wrapper = folder / "verta_cosim.v"
    wrapper.write_text(PORTS[bits][2])
    image = folder / "verta_cosim.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", "verta_cosim", "-o", str(image), str(wrapper), str(RTL)],
                              cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog did not run: {error}") from None
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return image


def frame_times():
    """Rising SCLK edges of the frame, and the LE rising edge half a period after the last."""
    rises = [FRAME_START_S + SCLK_PERIOD_S * (bit + 1) for bit in range(FRAME_BITS)]
    return rises, rises[-1] + SCLK_PERIOD_S / 2


def pwl(name, node, level, changes):
    """A PWL source from 0 V, stepping to each (time, high) with LOGIC_EDGE_S edges that start at the time."""
    points, value = [(0.0, 0.0)], 0.0
    for time, high in changes:
        target = level if high else 0.0
        if target != value:
            points += [(time, value), (time + LOGIC_EDGE_S, target)]
            value = target
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def logic_lines(image, vddd, bits=atten.ATT_BITS):
    inputs, outputs, _ = PORTS[bits]
    att_pins = switching.att_pins(bits)
    rises, latch = frame_times()
    frame = [(STATES[bits] >> (FRAME_BITS - 1 - bit)) & 1 for bit in range(FRAME_BITS)]
    half = SCLK_PERIOD_S / 2
    sources = {
        "rst_n": [(RESET_RELEASE_S, 1)],
        "sclk": [change for rise in rises for change in ((rise, 1), (rise + half, 0))],
        # SDI moves on the falling edge half a period before the rising edge that samples it
        "sdi": [(rise - half, bit) for rise, bit in zip(rises, frame)] + [(rises[-1] + half, 0)],
        "le": [(latch, 1), (latch + SCLK_PERIOD_S, 0)],
        "ps": [(0.0, 1)],
    }
    lines = ["", "* control logic inputs"]
    for name in inputs:
        changes = sources.get(name, [])
        if not changes or changes[0][0] == 0.0:
            lines.append(f"v{name} {name}_source 0 dc {vddd if changes else 0:g}")
        else:
            lines.append(pwl(f"v{name}", f"{name}_source", vddd, changes))
        lines.append(f"r{name} {name}_source {name}_in {SOURCE_OHMS:g}")

    digital_in = " ".join(f"{name}_d" for name in inputs)
    digital_out = " ".join(f"{name}_d" for name in outputs)
    return lines + [
        "",
        "* verta_ctrl in Icarus",
        # XSPICE bridges and d_cosim default to 1 ns delays
        f".model logic_in adc_bridge in_low={vddd / 2:g} in_high={vddd / 2:g} rise_delay=1p fall_delay=1p",
        f".model logic_out dac_bridge out_low=0 out_high={vddd:g} out_undef={vddd / 2:g} "
        f"t_rise={switching.ATT_EDGE_S:g} t_fall={switching.ATT_EDGE_S:g}",
        # ngspice lowercases the deck, a path too, so the image goes by its name in the run's folder
        f'.model verta_ctrl d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=1p',
        f"ainputs [{' '.join(f'{name}_in' for name in inputs)}] [{digital_in}] logic_in",
        f"actrl [{digital_in}] [{digital_out}] verta_ctrl",
        f"aatt [{' '.join(f'{pin}_d' for pin in reversed(att_pins))}] "
        f"[{' '.join(f'{pin}_logic' for pin in reversed(att_pins))}] logic_out",
    ]


def without_att_sources(deck, bits=atten.ATT_BITS):
    """The attenuator deck with its ATT sources taken out, so that the bridges drive the 1 kohm resistors."""
    lines = deck.splitlines()
    sources = {f"v{pin} {pin}_logic 0 dc {{vddd}}" for pin in switching.att_pins(bits)}
    kept = [line for line in lines if line.strip() not in sources]
    if len(lines) - len(kept) != len(sources):
        raise BenchError(f"the attenuator deck does not hold its {len(sources)} ATT sources as expected")
    return "\n".join(kept) + "\n"


def carrier_windows(edge, stop):
    """Full drive before LE, for the state that reset loaded, and the switching bench's bursts over the final span,
    for the settled state."""
    # the rows need only the two settled levels, so the bursts between them, which take most of the CPU, are left
    # to the switching bench
    final = [window for window in switching.carrier_windows([edge], stop) if window[0] >= stop - switching.FINAL_SPAN_S]
    return [(edge - switching.AHEAD_S, edge), *final]


def simulate(point):
    # the trim search runs in a process of its own, because an Icarus image runs once in an ngspice process
    record = atten.simulate(replace(point, folder=point.folder / "trim"), states=(), unpowered=False)
    image = compile_logic(point.folder, point.bits)
    att_pins = switching.att_pins(point.bits)
    _, latch = frame_times()
    edge = latch + LOGIC_EDGE_S / 2
    stop = edge + SEGMENT_S
    windows = carrier_windows(edge, stop)
    deck = switching.with_lines(without_att_sources(atten.deck(point), point.bits),
                                logic_lines(image, point.vddd, point.bits) + switching.carrier_lines(
                                    switching.gate_source(windows)))

    # the header already holds the point's temperature and supply, so this run needs no change of either
    session = atten.open_deck(deck, point.folder)
    try:
        atten.restart(session, record.start)
        atten.set_pins(session, "trim", atten.TRIM_BITS, record.choice.code, point.vddd)
        # ngspice cuts trtol to 1 where XSPICE devices are present, which doubles the time points of every burst;
        # xtrtol keeps the default of 7 that the switching bench runs with
        session.send(f"option {switching.TRAN_OPTIONS} xtrtol=7",
                     f"save v(rfout_p) v(rfout_n) v(rail) v(le_in) {' '.join(att_pins)}")
        atten.operating_point(session, record, f"tran {switching.TRAN_STEP_S:g} {stop:g}")
        session.send("let vout = v(rfout_p) - v(rfout_n)", f"wrdata {WAVEFORM} {' '.join(saved(point.bits))}")
        cpu_seconds = session.close()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    finally:
        session.abort()
    values = measure(point.folder / WAVEFORM, windows, point.vddd, point.bits)
    values["trim_code"] = record.choice.code
    values["op_fallbacks"] = record.fallbacks
    values["ngspice_cpu_s"] = record.cpu_seconds + cpu_seconds
    return values


def measure(path, windows, vddd, bits=atten.ATT_BITS):
    try:
        wave = envelope.read(path, saved(bits))
        carrier = envelope.amplitude(wave["time"], wave["vout"], switching.CARRIER_HZ, windows, switching.GUARD_S,
                                     switching.DFT_PERIODS)
    except envelope.EnvelopeError as error:
        raise BenchError(str(error)) from None
    time, rail = wave["time"], wave["v(rail)"]
    try:
        edge = switching.crossing(time, wave["v(le_in)"], vddd / 2, 0.0)
    except switching.BenchError:
        raise BenchError("LE never rises") from None
    quiet = (time > edge - switching.AHEAD_S) & (time < edge)
    rail_before = float(rail[quiet].mean())
    if not atten.RAIL_RANGE[0] <= rail_before <= atten.RAIL_RANGE[1]:
        raise BenchError(f"RAIL is {rail_before:.4f} V before LE, outside {atten.RAIL_RANGE[0]} to "
                         f"{atten.RAIL_RANGE[1]} V")
    try:
        before = envelope.level(carrier, edge - switching.AHEAD_S + switching.GUARD_S, edge)
        after = envelope.final(carrier, switching.FINAL_SPAN_S)
    except envelope.EnvelopeError as error:
        raise BenchError(str(error)) from None
    code = sum(1 << bit for bit, pin in enumerate(switching.att_pins(bits)) if wave[f"v({pin})"][-1] > vddd / 2)
    step = envelope.step_db(before, after)
    return {
        "att_code": code,
        "step_db": step,
        "step_error_db": step - expected_step_db(bits),
        "rail_dip_mv": (rail_before - float(rail[time > edge].min())) * 1e3,
        "rail_v": rail_before,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="verta_ctrl in Icarus loading one state into the whole circuit.")
    parser.add_argument("--bits", type=int, choices=sorted(STATES), default=atten.ATT_BITS, help="width of the core")
    options = parser.parse_args(arguments)
    try:
        point = atten.point_from_environment(options.bits)
        values = simulate(point)
    except (atten.BenchError, switching.BenchError, BenchError) as error:
        sys.stderr.write(f"cosim: {error}\n")
        return 1
    return atten.report("cosim", values)


if __name__ == "__main__":
    sys.exit(main())
