# ==============================================================================
# trim/__main__.py: command line for the trim code search
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from trim.codes import (TrimError, check_first_pass, correct_codes, find_all_codes,
                        read_first_pass, read_measured, spice_text)


def write_spice(path, text):
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise TrimError(f"cannot write {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trim",
        description="Select the offset trim codes of both input pairs in both bias modes.")
    parser.add_argument("--measured", required=True, metavar="FILE",
                        help="offsets at mid code and DAC steps in both modes, "
                             "as 'name = value' lines")
    parser.add_argument("--first-pass", metavar="FILE",
                        help="low-power codes of the first pass and the offsets measured "
                             "on them; the low-power codes are then corrected on the "
                             "sample's own step")
    parser.add_argument("--spice", metavar="OUT",
                        help="also write the codes as an ngspice control file")
    arguments = parser.parse_args(argv)

    try:
        # Drop a stale control file first, so a failed run never leaves
        # old codes behind for the bench to pick up.
        if arguments.spice:
            spice = Path(arguments.spice)
            try:
                spice.unlink(missing_ok=True)
            except OSError as error:
                raise TrimError(f"cannot remove stale {spice}: {error}") from None

        values = read_measured(arguments.measured)
        codes = find_all_codes(**values)
        title = "trim codes"

        # second call, after the first low-power codes were measured
        if arguments.first_pass:
            first_pass = read_first_pass(arguments.first_pass)
            check_first_pass(codes, first_pass)
            low_power = {name: value for name, value in values.items() if "_lp_" in name}
            codes = correct_codes(**low_power, **first_pass)
            title = "corrected low-power trim codes"

        if arguments.spice:
            write_spice(spice, spice_text(codes, title))
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2

    for name, value in codes._asdict().items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
