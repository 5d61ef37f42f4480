# ==============================================================================
# test_extracted.py  tran points, run logs and the gain flag there
# ==============================================================================

import pathlib

import pytest

from vernal_tick.sizing import design as sizes, extracted, grid
from vernal_tick.sizing.decks import Point
from vernal_tick.sizing.extracted import ExtractedError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wake_osc.limits.toml"

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
"""

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
freq_hz = 2.0965503910e+01
power_nw = 1.0075951993e-01
vol_pct = -1.199436667e-03
"""


def limits(tmp_path, rows):
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS + rows)
    return path


# ==============================================================================
# points of the binding rows
# ==============================================================================

def test_points_of_the_locked_rows():
    points = extracted.tran_points(LIMITS)
    assert len(points) == len(set(points)) == 21
    assert grid.TYPICAL in points and Point("fs", 0, 1.0) in points and Point("sf", 60, 1.8) in points
    assert Point("tt", 27, 1.0) not in points


def test_points_follow_corners_and_at(tmp_path):
    path = limits(tmp_path, """
[[spec]]
name = "a"
figure = "tran.freq_hz"
corners = ["fs"]
at = {vdd = [1.0, 1.8], temp = 0}

[[spec]]
name = "b"
figure = "tran.power_nw"
""")
    assert extracted.tran_points(path) == [Point("fs", 0, 1.0), Point("fs", 0, 1.8), Point("tt", 27, 1.2),
                                           Point("fs", 27, 1.2)]


def test_stretch_and_other_benches_left_out(tmp_path):
    path = limits(tmp_path, """
[[spec]]
name = "duty"
figure = "tran.duty_pct"
stretch = true

[[spec]]
name = "area"
figure = "wake_osc.area_um2"
""")
    with pytest.raises(ExtractedError, match="no binding row"):
        extracted.tran_points(path)


@pytest.mark.parametrize("row, message", [
    ('at = {vdd = 1.0, cload = "1p"}', "varies cload"),
    ('corners = ["nokit"]', "unknown corner"),
])
def test_points_refused(tmp_path, row, message):
    path = limits(tmp_path, f'\n[[spec]]\nname = "a"\nfigure = "tran.freq_hz"\n{row}\n')
    with pytest.raises(ExtractedError, match=message):
        extracted.tran_points(path)


def test_points_of_missing_limits_fail(tmp_path):
    with pytest.raises(ExtractedError, match="no "):
        extracted.tran_points(tmp_path / "none.toml")


def test_points_of_garbled_limits_fail(tmp_path):
    path = limits(tmp_path, "[[spec]\nname = \"a\"\n")
    with pytest.raises(ExtractedError, match="limits.toml"):
        extracted.tran_points(path)


# ==============================================================================
# run logs
# ==============================================================================

def run_folder(base, name, text=LOG):
    folder = base / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def test_runs_read(tmp_path):
    run_folder(tmp_path, "tt_temp_27_vdd_1.2")
    run_folder(tmp_path, "fs_temp_0_vdd_1.0", LOG.replace("2.0965503910e+01", "1.29e+00"))
    run_folder(tmp_path, "tt_temp_27_vdd_1.2_sample_1", "garbled")
    found = extracted.read_runs(tmp_path, [grid.TYPICAL, Point("fs", 0, 1.0)])
    assert found[grid.TYPICAL] == {"freq_hz": pytest.approx(20.9655039), "power_nw": pytest.approx(0.10075952)}
    assert found[Point("fs", 0, 1.0)]["freq_hz"] == pytest.approx(1.29)


def test_missing_point_fails(tmp_path):
    run_folder(tmp_path, "tt_temp_27_vdd_1.2")
    with pytest.raises(ExtractedError, match="fs, 0 C, 1 V"):
        extracted.read_runs(tmp_path, [grid.TYPICAL, Point("fs", 0, 1.0)])


def test_missing_runs_folder_fails(tmp_path):
    with pytest.raises(ExtractedError, match="run signoff first"):
        extracted.read_runs(tmp_path / "none", [grid.TYPICAL])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("freq_hz = 2.0965503910e+01\n", ""), "no freq_hz"),
    (lambda text: text + "power_nw = 1.0e-01\n", "printed twice"),
    (lambda text: text.replace("1.0075951993e-01", "1.00x"), "unreadable"),
    (lambda text: text.replace("1.0075951993e-01", "0.0"), "no figure"),
    (lambda text: text.replace("1.0075951993e-01", "nan"), "no figure"),
    (lambda text: "", "no freq_hz, power_nw"),
])
def test_garbled_log_fails(tmp_path, change, message):
    run_folder(tmp_path, "tt_temp_27_vdd_1.2", change(LOG))
    with pytest.raises(ExtractedError, match=message):
        extracted.read_runs(tmp_path, [grid.TYPICAL])


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_temp_27_vdd_1.2").mkdir()
    with pytest.raises(ExtractedError, match="no .*run.log"):
        extracted.read_runs(tmp_path, [grid.TYPICAL])


# ==============================================================================
# gain flag where signoff runs the bench
# ==============================================================================

def test_no_lock_at_any_tran_point(tmp_path):
    points = extracted.tran_points(LIMITS)
    rows = grid.evaluate(sizes.centred(), points, tmp_path, processes=2)
    assert [row.point for row in rows] == points
    for row in rows:
        assert "lock" not in row.prediction.flags, grid.where(row.point)
        assert abs(row.prediction.gain) > 2, grid.where(row.point)


@pytest.mark.parametrize("model_value, extracted_value, expected", [
    (1.10, 1.0, True), (1.1001, 1.0, False), (0.90, 1.0, True), (0.8999, 1.0, False), (None, 1.0, False),
])
def test_band(model_value, extracted_value, expected):
    assert extracted.inside(model_value, extracted_value) is expected


def _row(point, frequency, power):
    from vernal_tick.sizing import model
    prediction = model.Prediction(point.vdd, 0.6, -80.0, 0.4, [0.0] * 5, [point.vdd] * 5, [1.0] * 5, 1 / frequency,
                                  0.3, 0.4, {"total_nw": power}, {}, [])
    return grid.Row(point, prediction, 1.0)


def test_point_outside_the_band_is_a_listed_miss(tmp_path):
    near, far = Point("tt", 27, 1.2), Point("fs", 0, 1.0)
    rows = [_row(near, 21.0, 0.1), _row(far, 1.0, 0.0045)]
    runs = {near: {"freq_hz": 20.0, "power_nw": 0.105}, far: {"freq_hz": 1.2, "power_nw": 0.004}}
    lines = extracted.compare(rows, runs, [near, far])
    assert [line[-1] for line in lines] == ["inside", "miss"]
    path = tmp_path / "table.rst"
    extracted.write_doc(path, lines, "a test run")
    assert "1 of 2 points lie within 10% of the extracted block in frequency and power, and the others are " \
           "listed misses (fs, 0 C, 1 V)." in path.read_text()
