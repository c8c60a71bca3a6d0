import argparse
import sys

from verta import kit

WIDTHS = (5, 6)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def _given(text):
    return text is not None and text.strip() != ""


def parse(description, argv=None, corner=True, temp=False, state=False, bits=False):
    """Corner, temperature, state and width where asked, checked before anything is written."""
    parser = Parser(description=description)
    if bits:
        parser.add_argument("--bits", default="5", help="5 or 6, the width of the core")
    if corner:
        parser.add_argument("--corner", default="tt", help="tt, slow or fast (ss and ff name slow and fast)")
    if temp:
        parser.add_argument("--temp", help="-45 to 85 C; the corner's own by default")
    if state:
        parser.add_argument("--state", required=True, help="0 to 31, or to 63 with --bits 6")
    options = parser.parse_args(argv)
    if bits:
        given = options.bits.strip() if _given(options.bits) else "5"
        if given not in map(str, WIDTHS):
            parser.error(f"width {options.bits!r} is not one of {' or '.join(map(str, WIDTHS))} bits")
        options.bits = int(given)
    if not corner:
        return options

    try:
        entry = kit.corner(options.corner.strip() if _given(options.corner) else "tt")
    except kit.KitError as error:
        parser.error(str(error))
    options.corner = entry["name"]

    if temp:
        try:
            options.temp = kit.check_temp(float(options.temp)) if _given(options.temp) else float(entry["temp"])
        except ValueError:
            parser.error(f"temperature {options.temp!r} is not a number; use -45 to 85")
        except kit.KitError as error:
            parser.error(str(error))

    if state:
        states = 2 ** (options.bits if bits else WIDTHS[0])
        given = options.state
        try:
            options.state = int(given)
        except ValueError:
            options.state = None
        if not _given(given):
            parser.error(f"no state given; use 0 to {states - 1}")
        if options.state is None or not 0 <= options.state < states:
            parser.error(f"state {given!r} is outside the range; use 0 to {states - 1}")
    return options
