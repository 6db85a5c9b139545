# ==============================================================================
# trim/__init__.py: offset trim code selection
# ==============================================================================

from trim.codes import (Codes, Correction, TrimError, correct_codes, find_all_codes, find_codes,
                        read_first_pass, read_measured, spice_text)

__all__ = ["Codes", "Correction", "TrimError", "correct_codes", "find_all_codes", "find_codes",
           "read_first_pass", "read_measured", "spice_text"]
