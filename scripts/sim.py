import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from verta import args, metrics  # noqa: E402


def main():
    options = args.parse("One state's S-parameters through the whole top, after the trim.", temp=True, state=True,
                         bits=True)
    width = "" if options.bits == atten.ATT_BITS else f"_{options.bits}bit"
    folder = ROOT / "build" / "sim" / f"{options.corner}_{options.temp:g}C_state{options.state:02d}{width}"
    try:
        point = atten.point_from_kit(options.corner, folder, temp=options.temp, bits=options.bits)
        record = atten.simulate(point, sorted({0, options.state}), unpowered=False)
    except atten.BenchError as error:
        sys.stderr.write(f"sim: {error}\n")
        return 1

    choice = record.choice
    print(f"corner {options.corner}, {point.vdd:g} V, {point.temp:g} C, state {options.state} of {2 ** options.bits}")
    print(f"trim code {choice.code}{' (at its limit)' if choice.at_limit else ''}, "
          f"replica Ron over reference {choice.ratio:.4f} against {choice.target:.4f}, RAIL {record.rails[options.state]:.4f} V")
    reference, state = record.sdd[0], record.sdd[options.state]
    loss = metrics.loss_db(state[:, 1, 0])
    relative = loss - metrics.loss_db(reference[:, 1, 0])
    phase = np.angle(state[:, 1, 0] / reference[:, 1, 0], deg=True)
    input_loss, output_loss = metrics.loss_db(state[:, 0, 0]), metrics.loss_db(state[:, 1, 1])
    print("f (GHz)  loss (dB)  attenuation (dB)  error (dB)  phase (deg)  RL in (dB)  RL out (dB)")
    for index, frequency in enumerate(atten.FREQUENCIES):
        print(f"{frequency / 1e9:7.1f}  {loss[index]:9.3f}  {relative[index]:16.3f}  "
              f"{relative[index] - metrics.STEP_DB * options.state:10.3f}  {phase[index]:11.2f}  "
              f"{input_loss[index]:10.2f}  {output_loss[index]:11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
