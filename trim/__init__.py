# ==============================================================================
# trim/__init__.py: offset trim code selection
# ==============================================================================

from trim.codes import TrimError, find_codes, read_measured, spice_text

__all__ = ["TrimError", "find_codes", "read_measured", "spice_text"]
