"""Mismatch record tests"""

import math

import pytest

from thimod import mismatch

RUN_LOG = """\
output_mv = 2.1e-05
up_threshold        =  -3.250000e-03
opamp_offset_mv = 1.2500000000e+00
opamp_offset_mv = -2.5000000000e+00
output_cm_offset_mv = nan
v(y1p) = 9.0e-01
"""


def test_last_value_under_each_name():
    found = mismatch.read_figures(RUN_LOG, ["opamp_offset_mv", "output_mv"])
    assert found == {"opamp_offset_mv": -2.5, "output_mv": 2.1e-05}


def test_non_finite_and_unlisted_names_are_left_out():
    found = mismatch.read_figures(RUN_LOG, ["output_cm_offset_mv", "up_threshold_mv"])
    assert found == {}


def test_garbled_line_gives_no_value():
    assert mismatch.read_figures("carrier_mhz = 12.5.3.x\ncarrier_mhz =\n", ["carrier_mhz"]) == {}


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_summary_in_either_order(values):
    spread = mismatch.summarise(values)
    assert spread["mean"] == pytest.approx(2.0)
    assert spread["sigma"] == pytest.approx(1.0)
    assert (spread["least"], spread["greatest"]) == (1.0, 3.0)


def test_summary_counts_missing_values():
    spread = mismatch.summarise([4.0, None, 6.0])
    assert (spread["count"], spread["missing"]) == (2, 1)
    assert spread["sigma"] == pytest.approx(math.sqrt(2))
    assert mismatch.summarise([None])["mean"] is None


def test_samples_read_from_run_folders(tmp_path):
    bench = tmp_path / "idle"
    (bench / "tt_temp_27.0_sample_1").mkdir(parents=True)
    (bench / "tt_temp_27.0_sample_1" / "post.log").write_text("carrier_mhz = 12.5\n")
    (bench / "tt_temp_27.0_sample_2").mkdir()
    (bench / "tt_temp_27.0_sample_2" / "run.log").write_text("Error: simulation aborted\n")
    rows = mismatch.read_samples(bench, ["carrier_mhz"], 3)
    assert rows == [(1, "carrier_mhz", 12.5), (2, "carrier_mhz", None), (3, "carrier_mhz", None)]


def test_missing_bench_folder_gives_missing_values(tmp_path):
    assert mismatch.read_samples(tmp_path / "absent", ["carrier_mhz"], 2) == [(1, "carrier_mhz", None), (2, "carrier_mhz", None)]


def test_carrier_window_edges():
    rows = [("tt", 1, "carrier_mhz", 16.667), ("tt", 2, "carrier_mhz", 16.666), ("slow", 1, "carrier_mhz", 9.99), ("fast", 1, "opamp_offset_mv", 20.0)]
    assert mismatch.carrier_outside(rows) == [rows[0], rows[2]]
