# ==============================================================================
# printed.py: figures that the decks print as name = number
# ==============================================================================

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse(text):
    """Every finite 'name = number' line of a log; other lines are skipped."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            values[match.group(1)] = value
    return values
