# ==============================================================================
# tests/test_gmid.py: gm/ID summary arithmetic
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "gmid"))

import gmid  # noqa: E402


def synthetic_curve():
    # EKV-like drain current with slope factor 1.5 and VT of 0.7 V
    vgs = np.arange(0, 3.301, 0.01)
    thermal = 0.02585
    slope = 1.5
    specific = 2 * slope * 50e-6 * thermal**2
    x = (vgs - 0.7) / (2 * slope * thermal)
    current = specific * np.log1p(np.exp(x)) ** 2
    gm = np.gradient(current, vgs)
    return {"vgs_v": vgs, "id_w_a_per_um": current / gmid.WIDTH,
            "gm_id_per_v": gm / current}


def test_length_tag():
    assert [gmid.length_tag(length) for length in gmid.LENGTHS] == \
        ["l0p5", "l1", "l2", "l4", "l8"]


@pytest.mark.parametrize("target", [7.0, 10.0, 20.0])
def test_gm_id_crossing(target):
    curve = synthetic_curve()
    current, vgs = gmid.at_gm_id(curve, target)
    assert np.interp(vgs, curve["vgs_v"], curve["gm_id_per_v"]) == \
        pytest.approx(target, rel=0.01)
    assert np.interp(vgs, curve["vgs_v"], curve["id_w_a_per_um"]) == \
        pytest.approx(current, rel=0.02)


def test_gm_id_out_of_reach():
    assert all(math.isnan(value) for value in gmid.at_gm_id(synthetic_curve(), 40.0))


def test_threshold_hits_constant_current():
    curve = synthetic_curve()
    vt = gmid.threshold(curve, 1.0)
    assert np.interp(vt, curve["vgs_v"], curve["id_w_a_per_um"]) == \
        pytest.approx(gmid.ITH, rel=0.05)


def test_per_square_scales_with_length():
    # The synthetic curve is per um of width, so one square of L = 8 um
    # carries eight times the current density at the same gm/ID.
    curve = synthetic_curve()
    current, _ = gmid.at_gm_id(curve, 8.0)
    assert gmid.per_square(curve, 8.0, 8.0) == pytest.approx(8 * current)
    assert gmid.per_square(curve, 8.0, 10.0) < gmid.per_square(curve, 8.0, 8.0)
