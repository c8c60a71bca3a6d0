import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import atten  # noqa: E402
from verta import args, trim  # noqa: E402


def main():
    options = args.parse("The trim search at 27 C and 3.3 V on the replica.")
    folder = ROOT / "build" / "trim" / options.corner
    try:
        point = atten.point_from_kit(options.corner, folder)
        record = atten.simulate(point, states=(), unpowered=False, full_trim=True)
    except atten.BenchError as error:
        sys.stderr.write(f"trim: {error}\n")
        return 1

    choice = record.choice
    print(f"corner {options.corner}, trim at {atten.TRIM_TEMP:g} C and {atten.TRIM_VDD:g} V, "
          f"{atten.FORCE_VOLTS:g} V forced through {atten.FORCE_OHMS:g} ohm, target Ron/Rref {choice.target:g}")
    for line in trim.table(record.ratios, record.trim_rails, choice):
        print(line)
    limit = ", a trim at its limit" if choice.at_limit else ""
    print(f"chosen code {choice.code}, Ron/Rref {choice.ratio:.4f}, Ron {record.rons[choice.code]:.2f} ohm, "
          f"reference {record.references[choice.code]:.2f} ohm{limit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
