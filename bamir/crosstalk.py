# =============================================================================
# crosstalk.py  readout error shift from a coupling capacitor
# =============================================================================
"""Shift of each reading error when a coupling capacitor joins two nets.

Each log is a readout bench's command.log.  The first is the readout as
built, each further one the same readout with one capacitor added, given as
NAME=LOG.  For every case the shift of each reading error from the readout
as built is printed, then the shift of largest magnitude with its sign.

    python3 -m bamir.crosstalk BASE_LOG rf1p_rf2p=LOG lop_rf1p=LOG
"""

import argparse
import sys

from bamir.mismatch import MismatchError, figures, worst

READINGS = ("error_10_pct", "error_30_pct")


class CrosstalkError(ValueError):
    pass


def reading_errors(path):
    try:
        with open(path) as f:
            values = figures(f.read(), path)
    except (OSError, MismatchError) as error:
        raise CrosstalkError(str(error))
    missing = [name for name in READINGS if name not in values]
    if missing:
        raise CrosstalkError(f"{path}: {', '.join(missing)} not printed")
    return {name: values[name] for name in READINGS}


def shifts(base, case):
    return {name: case[name] - base[name] for name in READINGS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamir.crosstalk")
    parser.add_argument("base")
    parser.add_argument("cases", nargs="+", metavar="NAME=LOG")
    args = parser.parse_args(argv)

    try:
        base = reading_errors(args.base)
        for case in args.cases:
            name, separator, path = case.partition("=")
            if not separator or not name or not path:
                raise CrosstalkError(f"not NAME=LOG: {case!r}")
            moved = shifts(base, reading_errors(path))
            for reading, shift in moved.items():
                print(f"{name}_{reading.replace('_pct', '')}_shift_pct = {shift:.6g}")
            print(f"{name}_shift_pct = {worst(list(moved.values())):.6g}")
    except CrosstalkError as error:
        print(f"crosstalk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
