import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from verta import args  # noqa: E402


def main():
    options = args.parse("Each state's 4-port S-parameters after the trim, as Touchstone files in build/touchstone/.",
                         temp=True, bits=True)
    name = f"{options.corner}_{options.temp:g}C" + ("" if options.bits == atten.ATT_BITS else f"_{options.bits}bit")
    folder = ROOT / "build" / "touchstone" / name
    try:
        point = atten.point_from_kit(options.corner, folder / "run", temp=options.temp, bits=options.bits)
        record = atten.simulate(point, unpowered=False)
    except atten.BenchError as error:
        sys.stderr.write(f"touchstone: {error}\n")
        return 1

    # ports 1 to 4 are RFIN_P, RFIN_N, RFOUT_P and RFOUT_N, each referred to 50 ohm
    states = 2 ** options.bits
    for state in range(states):
        network = record.networks[f"state{state:02d}.data"]
        network.name = f"verta_{name}_state{state:02d}"
        network.comments = (f"verta, {options.corner}, {point.vdd:g} V, {point.temp:g} C, trim code "
                            f"{record.choice.code}, state {state}; ports RFIN_P RFIN_N RFOUT_P RFOUT_N")
        network.write_touchstone(dir=str(folder))
    print(f"{states} files in {folder.relative_to(ROOT)}, trim code {record.choice.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
