# ==============================================================================
# tests/test_records.py: parsing and statistics of the model records
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from records import common, transfer  # noqa: E402
from records import trim_records as records_trim  # noqa: E402
from records.common import RecordError  # noqa: E402

VDD = 3.3


def write_samples(folder, logs):
    for number, text in logs.items():
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(text)


# ------------------------------------------------------------------------------
# Logs and statistics
# ------------------------------------------------------------------------------

def test_figures_known_and_garbled():
    values = common.parse_figures("a_mv = 1.5\nb = oops\nc = nan\n  d=2e-3  \nnoise\n")
    assert values == {"a_mv": 1.5, "d": 2e-3}


def test_missing_figure_fails():
    with pytest.raises(RecordError, match="b_mv"):
        common.require({"a_mv": 1.0}, ("a_mv", "b_mv"), "log")


def test_samples_in_numeric_order(tmp_path):
    write_samples(tmp_path, {10: "x = 3\n", 2: "x = 2\n", 1: "x = 1\n"})
    (tmp_path / "tt").mkdir()
    values = common.sample_figures(tmp_path, ("x",))
    assert list(values["x"]) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("logs", [{1: "x = 1\n", 2: "y = 2\n"}, {1: "x = 1\n"}, {}])
def test_bad_samples_fail(tmp_path, logs):
    write_samples(tmp_path, logs)
    with pytest.raises(RecordError):
        common.sample_figures(tmp_path, ("x",))


def test_sample_without_log_fails(tmp_path):
    write_samples(tmp_path, {1: "x = 1\n"})
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(RecordError, match="missing"):
        common.sample_figures(tmp_path, ("x",))


def test_spread_known_answer():
    mean, sigma = common.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_spread_needs_finite_values(values):
    with pytest.raises(RecordError):
        common.spread(values)


@pytest.mark.parametrize("values, index", [([0.3, -0.5], 1), ([-0.5, 0.3], 0)])
def test_worst_in_both_orders(values, index):
    assert common.worst_index(values) == index


def test_params_need_vdd(tmp_path):
    path = tmp_path / "model_params.inc"
    path.write_text(".param vdd        = 3.3\n.param step_n     = 0.00065\n")
    assert common.read_params(path) == {"vdd": 3.3, "step_n": 0.00065}
    path.write_text(".param step_n = 0.00065\n")
    with pytest.raises(RecordError, match="vdd"):
        common.read_params(path)


def test_raw_file_layout(tmp_path):
    common.write_raw(tmp_path / "parts.raw", "parts", {"a": [1.0, 2.0], "b": [3.0, 4.0]})
    lines = (tmp_path / "parts.raw").read_text().splitlines()
    assert "No. Variables: 3" in lines
    assert "No. Points: 2" in lines
    values = lines[lines.index("Values:") + 1:]
    assert values == [" 0\t0", "\t1", "\t3", " 1\t1", "\t2", "\t4"]


# ------------------------------------------------------------------------------
# Trim records
# ------------------------------------------------------------------------------

def part_lines(rows):
    return "".join(f"part {index} " + " ".join(str(value) for value in row) + "\n"
                   for index, row in rows)


def test_parts_known_answer():
    text = part_lines([(1, (0.2, -0.1, 0.5, -0.5, 1, 1)), (0, (-0.3, 0.4, 0.2, 0.1, 1, 1))])
    vos_n, vos_p = records_trim.read_parts("noise\n" + text, 2)
    assert list(vos_n) == [-0.3, 0.2]
    assert list(vos_p) == [0.4, -0.1]


@pytest.mark.parametrize("rows", [
    [(0, (0.2, -0.1, 0.5, -0.5, 1, 1))],
    [(0, (0.2, -0.1, 0.5, -0.5, 1, 1)), (1, (0.2, -0.1, 0.5, -0.5, 1, 0))],
    [(0, (0.2, -0.1, 0.5, -0.5, 1, 1)), (1, (0.2, -0.1, 60.0, -0.5, 1, 1))],
    [(0, (0.2, -0.1, 0.5, -0.5, 1, 1)), (1, (0.2, "nan", 0.5, -0.5, 1, 1))],
])
def test_bad_parts_fail(rows):
    with pytest.raises(RecordError):
        records_trim.read_parts(part_lines(rows), 2)


def test_nominal_steps_must_agree():
    samples = {"nominal_step_n_mv": np.array([0.65, 0.65]),
               "nominal_step_p_mv": np.array([0.64, 0.64])}
    assert records_trim.nominal_steps(samples) == [0.65, 0.64]
    samples["nominal_step_p_mv"] = np.array([0.64, 0.66])
    with pytest.raises(RecordError, match="nominal_step_p_mv"):
        records_trim.nominal_steps(samples)


def test_codes_and_clipping():
    codes_n, codes_p, clipped = records_trim.trim_codes([1.3, 12.0], [-0.65, -0.1], 0.65, 0.65)
    assert list(codes_n) == [14, 0]
    assert list(codes_p) == [17, 16]
    assert clipped == [1]


def test_summary_known_answer():
    result = records_trim.summary(np.array([0.1, -0.6, 0.2, 0.3]),
                                  np.array([-0.2, 0.1, 0.45, -0.1]))
    assert result["yield_pct"] == pytest.approx(75.0)
    assert result["failing"] == 1
    assert result["worst"] == 1
    assert result["percentiles_mv"][100] == pytest.approx(0.6)


# ------------------------------------------------------------------------------
# Transfer records
# ------------------------------------------------------------------------------

def follower_text(errors_mv, step=0.1, finished=True):
    lines = [f"follower {k} {k * step:g} {error} 1" for k, error in enumerate(errors_mv)]
    if finished:
        lines.append(f"follower_points = {len(errors_mv)}")
    return "\n".join(lines) + "\n"


def test_follower_known_answer():
    errors = [50.0, 0.5, 0.2, -0.1, 0.3, 0.2, -0.4, -2.0, -60.0]
    source, output = transfer.read_follower(follower_text(errors, step=0.4125))
    figures = transfer.follower_figures(source, output, VDD)
    assert figures["error_band_mv"] == pytest.approx(2.0)
    assert figures["out_low_mv"] == pytest.approx(50.0)
    assert figures["out_high_mv"] == pytest.approx(60.0)
    assert figures["input_low_mv"] == pytest.approx(412.5)
    assert figures["input_high_mv"] == pytest.approx(VDD * 1000 - 6 * 412.5)


@pytest.mark.parametrize("text", [
    follower_text([0.1, 0.2], finished=False),
    follower_text([0.1, 0.2]).replace("follower 1", "follower 5"),
    follower_text([0.1, 0.2]).replace(" 1\n", " 0\n", 1),
])
def test_bad_follower_fails(text):
    with pytest.raises(RecordError):
        transfer.read_follower(text)


def open_loop(gain=1e5, offset=20e-6):
    vid = np.linspace(-1e-4, 1e-4, 801)
    out = np.clip(VDD / 2 + gain * (vid - offset), 0.05, VDD - 0.05)
    return vid, out


def test_open_loop_known_answer():
    figures = transfer.open_loop_figures(*open_loop(), VDD)
    assert figures["gain_db"] == pytest.approx(100.0, abs=1e-6)
    assert figures["offset_uv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["out_low_mv"] == pytest.approx(50.0)
    assert figures["out_high_mv"] == pytest.approx(50.0)
    assert figures["band_uv"] == pytest.approx(29.0, abs=0.5)


@pytest.mark.parametrize("offset", [2e-4, -2e-4])
def test_open_loop_without_crossing_fails(offset):
    with pytest.raises(RecordError, match="cross"):
        transfer.open_loop_figures(*open_loop(offset=offset), VDD)


def test_open_loop_points_must_be_complete():
    lines = [f"open_loop {j} {k} 0 {k} {k} 1" for j in range(3) for k in range(3)]
    sweeps = transfer.read_open_loop("\n".join(lines) + "\nopen_loop_points = 3\n")
    assert [list(sweep[1]) for sweep in sweeps] == [[0.0, 1.0, 2.0]] * 3
    with pytest.raises(RecordError):
        transfer.read_open_loop("\n".join(lines[:-1]) + "\nopen_loop_points = 3\n")
    with pytest.raises(RecordError):
        transfer.read_open_loop("\n".join(lines))
