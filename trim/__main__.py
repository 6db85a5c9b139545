# ==============================================================================
# trim/__main__.py: command line for the trim code search
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from trim.codes import TrimError, find_codes, read_measured, spice_text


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
        prog="trim", description="Select the offset trim codes of both input pairs.")
    parser.add_argument("--measured", required=True, metavar="FILE",
                        help="offsets at mid code and DAC steps, as 'name = value' lines")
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
        code_n, code_p = find_codes(**values)
        if arguments.spice:
            write_spice(spice, spice_text(code_n, code_p))
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2

    print(f"code_n = {code_n}")
    print(f"code_p = {code_p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
