"""Carrier record tests"""

import csv
from pathlib import Path

import numpy as np
import pytest

from thimod import model_records, records

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = CASES / "start_sweep_small.csv"


@pytest.fixture(autouse=True)
def committed_tree(monkeypatch):
    """These tests run on a working tree that may hold changes, so the record's commit is a stand-in."""
    monkeypatch.setattr(model_records, "commit", lambda folder=None: "0000000 (test)")


def read_record(path):
    lines = path.read_text().splitlines()
    return [line for line in lines if line.startswith("#")], list(csv.DictReader(line for line in lines if not line.startswith("#")))


def pattern(*lengths, repeat=1):
    """A bitstream of alternating runs of the given lengths."""
    bits, level = [], 1.0
    for length in list(lengths) * repeat:
        bits += [level] * length
        level = -level
    return np.array(bits)


# Verdicts and windows

def test_verdict_against_limit_and_aim():
    assert records.verdict(16.666, records.LIMIT_MHZ) == "pass"
    assert records.verdict(16.667, records.LIMIT_MHZ) == "miss"
    assert records.verdict(10.2, records.LIMIT_MHZ) == "pass"
    assert records.verdict(10.2, records.AIM_MHZ) == "miss"
    assert records.verdict(None, records.LIMIT_MHZ) == "miss"


def test_distance_from_the_aim():
    assert records.distance(12.0) == 0.0
    assert records.distance(10.0) == pytest.approx(0.5)
    assert records.distance(16.2) == pytest.approx(0.2)
    assert records.distance(None) == pytest.approx(10.5)


def test_windows_fill_the_run():
    assert records.windows(2000, 400) == [(0, 400), (400, 800), (800, 1200), (1200, 1600), (1600, 2000)]
    assert records.windows(400, 400) == [(0, 400)]


@pytest.mark.parametrize("clocks, width", [(2000, 300), (2000, 2), (300, 400), (2000, 0)])
def test_windows_that_do_not_fill_the_run_are_refused(clocks, width):
    print(f"{clocks} clocks in windows of {width}")
    with pytest.raises(records.RecordError, match="do not fill"):
        records.windows(clocks, width)


def test_each_window_gets_its_own_carrier():
    bits = np.concatenate([pattern(4, repeat=100), pattern(5, repeat=80), np.ones(400)])
    found = records.window_carriers(bits, records.windows(1200, 400))
    print(found)
    assert found[0][0] == pytest.approx(12.5)
    assert found[0][1].startswith("4:")
    assert found[1][0] == pytest.approx(10.0)
    assert found[2] == (None, "")


def test_short_bitstream_is_refused():
    with pytest.raises(records.RecordError, match="shorter than the windows"):
        records.window_carriers(np.ones(1999), records.windows(2000, 400))


# Start sweep input

def test_sweep_is_read_with_its_commit():
    revision, rows = records.read_sweep(SWEEP)
    assert revision == "0123456789abcdef0123456789abcdef01234567"
    assert len(rows) == 8
    assert rows[4]["state"] == (0.792, -0.792, 1, 0)
    assert rows[6]["carrier"] is None


@pytest.mark.parametrize("old, new, message", [
    ("on commit 0123456789abcdef0123456789abcdef01234567", "on commit 0123456789abcdef0123456789abcdef01234567 with uncommitted changes",
     "uncommitted"),
    ("on commit 0123456789abcdef0123456789abcdef01234567", "on a tree", "names no commit"),
    ("fast,1,0.40000,-0.40000,0.7920,-0.7920,1,0", "fast,1,0.40000,-0.40000,0.7920,-0.7920,2,0", "row 5: dout and decision"),
    ("fast,2,0.20000,0.30000,0.3960,0.5940", "fast,2,0.20000,0.30000,nan,0.5940", "row 6: start state"),
    ("tt,1,", "hot,1,", "row 2: unknown corner"),
    ("11.9000,4:120 5:80,pass", "11.9000,4:120 5:80,maybe", "row 2: aim verdict"),
    ("12.8773", "-3", "row 1: carrier"),
])
def test_garbled_sweep_is_refused(tmp_path, old, new, message):
    print(f"{old!r} -> {new!r}")
    garbled = tmp_path / "sweep.csv"
    text = SWEEP.read_text()
    assert old in text
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(records.RecordError, match=message):
        records.read_sweep(garbled)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(records.RecordError, match="no start sweep"):
        records.read_sweep(tmp_path / "none.csv")


# Choice of runs

def test_plan_takes_extremes_then_misses_by_distance():
    _, rows = records.read_sweep(SWEEP)
    runs, left, skipped = records.plan(rows)
    print([(run.corner, run.start, run.role) for run in runs])
    assert [(run.corner, run.start, run.role) for run in runs] == [
        ("tt", "sweep 1", "lowest"), ("tt", "sweep 2", "highest"),
        ("fast", "sweep 3", "lowest, miss"), ("fast", "sweep 4", "highest, miss"),
        ("fast", "sweep 1", "miss"), ("fast", "sweep 2", "miss")]
    assert {run.temp for run in runs if run.corner == "fast"} == {105}
    assert left == [] and skipped == "not asked for"


def test_plan_leaves_the_nearest_misses_out_first():
    _, rows = records.read_sweep(SWEEP)
    runs, left, _ = records.plan(rows, max_runs=5)
    assert [run.start for run in runs if run.role == "miss"] == ["sweep 1"]
    assert [(row["corner"], row["start"]) for row in left] == [("fast", 2)]


def test_plan_refuses_a_budget_below_the_extremes():
    _, rows = records.read_sweep(SWEEP)
    with pytest.raises(records.RecordError, match="do not fit"):
        records.plan(rows, max_runs=3)


def test_fixed_starts_run_only_as_a_whole_set():
    _, rows = records.read_sweep(SWEEP)
    runs, _, skipped = records.plan(rows, max_runs=18, fixed=True)
    assert sum(run.role == "fixed" for run in runs) == 12 and skipped == ""
    runs, _, skipped = records.plan(rows, max_runs=17, fixed=True)
    assert not any(run.role == "fixed" for run in runs)
    assert "do not fit the 11 runs left of 17" in skipped


# Whole record with stand-in simulations

def fake_signoff(carriers, broken=()):
    """A stand-in for signoff sim that leaves a deck, cells and a dout record of the given run lengths per start."""
    real_run = records.subprocess.run

    def run(command, **options):
        if command[0] != "signoff":
            return real_run(command, **options)
        given = dict(item.split("=") for item in command[1:] if "=" in item)
        corner = command[command.index("--corner") + 1]
        folder = Path(command[command.index("--out") + 1])
        place = folder / "spec" / records.BENCH / f"{corner}_temp_{float(given['temp'])}"
        place.mkdir(parents=True, exist_ok=True)
        vdd = 1.98 if corner == "fast" else 1.8
        params = " ".join(f"{name}={given[name]}" for name in ("y1_start", "y2_start", "dout_start", "decision_start"))
        (place / "run.sp").write_text(f"* run\n.param vdd={vdd}\n.temp {given['temp']}\n.param {params}\n")
        (place / "cells.spice").write_text("Xmerged0 a b c d nfet\n")
        if folder.name in broken:
            return records.subprocess.CompletedProcess(command, 1, "", "ngspice failed")
        bits = pattern(carriers.get(folder.name, 4), repeat=1000)[:2001]
        rows = [f"{k * 1e-8:.6e} {vdd if bit > 0 else 0.0}" for k, bit in enumerate(bits)]
        (place / "dout.txt").write_text("\n".join(rows) + "\n")
        (place / "post.log").write_text(f"carrier_mhz = {100 / (2 * carriers.get(folder.name, 4)):.4f}\n")
        return records.subprocess.CompletedProcess(command, 0, "", "")

    return run


def test_record_holds_every_window_of_every_start(tmp_path, monkeypatch):
    monkeypatch.setattr(records.subprocess, "run", fake_signoff({"fast_sweep_1": 5}))
    record = tmp_path / "carrier_starts.csv"
    assert records.main(["carrier-starts", "--sweep", str(SWEEP), "--out", str(tmp_path / "runs"), "--record", str(record),
                         "--jobs", "1", "--max-runs", "5"]) == 0
    header, rows = read_record(record)
    print("\n".join(header))
    assert len(rows) == 5
    assert "misses not run: fast start 2 (10.4000)" in header[3]
    assert "0-400, 400-800, 800-1200, 1200-1600, 1600-2000" in header[1]
    missed = next(row for row in rows if row["start"] == "sweep 1" and row["corner"] == "fast")
    assert missed["carrier_1600_2000_mhz"] == "10.0000" and missed["windows_outside_aim"] == "5"
    assert missed["temp_c"] == "105" and missed["model_carrier_mhz"] == "10.0000"
    assert all(row["carrier_0_400_mhz"] == "12.5000" for row in rows if row is not missed)


def test_a_run_without_dout_leaves_no_record_and_the_rest_are_reused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(records.subprocess, "run", fake_signoff({}, broken={"tt_sweep_2"}))
    record = tmp_path / "carrier_starts.csv"
    arguments = ["carrier-starts", "--sweep", str(SWEEP), "--out", str(tmp_path / "runs"), "--record", str(record), "--jobs", "1"]
    assert records.main(arguments) == 1
    assert "no record written" in capsys.readouterr().err
    assert not record.exists()
    monkeypatch.setattr(records.subprocess, "run", fake_signoff({}))
    assert records.main(arguments) == 0
    assert capsys.readouterr().out.count("reusing the run of this commit") == 5


def test_a_start_that_did_not_reach_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records.subprocess, "run", fake_signoff({}))
    _, rows = records.read_sweep(SWEEP)
    run = records.plan(rows)[0][0]
    records.run_start(run, tmp_path, "0000000", records.windows())
    deck = records.run_folder(tmp_path / run.name, run.corner, run.temp) / "run.sp"
    deck.write_text(deck.read_text().replace("y1_start=0.18", "y1_start=0"))
    with pytest.raises(records.RecordError, match="sets y1_start to"):
        records.check_deck(deck.parent, run)


def test_bad_arguments_are_refused_before_any_run(tmp_path, capsys):
    assert records.main(["carrier-starts", "--sweep", str(SWEEP), "--window", "300", "--out", str(tmp_path / "runs")]) == 1
    assert "do not fill" in capsys.readouterr().err
    assert records.main(["carrier-starts", "--sweep", str(SWEEP), "--max-runs", "0", "--out", str(tmp_path / "runs")]) == 1
    assert not (tmp_path / "runs").exists()
    with pytest.raises(SystemExit) as stop:
        records.main(["carrier-starts", "--jobs", "8"])
    assert stop.value.code == 2


# Tolerance record

def fake_model(errors, honour=True):
    """A stand-in for signoff sim of the model bench, with the agreement of each corner and tolerance."""

    def run(command, **options):
        corner = command[command.index("--corner") + 1]
        tolerance = "reltol=1e-4" if honour and command[2] == records.TOLERANCES["reltol=1e-4"] else "default"
        place = Path(command[command.index("--out") + 1]) / "spec" / "model" / f"{corner}_temp"
        place.mkdir(parents=True)
        option = ".option seed=1 reltol=1e-4" if tolerance != "default" else ".option seed=1"
        (place / "header.spice").write_text(f"* {corner}\n{option}\n.temp 27\n")
        (place / "cells.spice").write_text("Xmerged0 a b c d nfet\n")
        (place / "command.log").write_text(f"transistor_carrier_mhz = 12.5000\ncarrier_mhz = 13.0000\n"
                                           f"carrier_error_pct = {errors[(corner, tolerance)]}\n")

    return run


def test_tolerance_record_flags_a_corner_that_crosses_the_limit(tmp_path, monkeypatch):
    errors = {(corner, tolerance): 4.0 for corner in records.TOLERANCE_CORNERS for tolerance in records.TOLERANCES}
    errors[("fast", "reltol=1e-4")] = 12.0
    monkeypatch.setattr(records.subprocess, "run", fake_model(errors))
    record = tmp_path / "tolerance.csv"
    assert records.main(["tolerance", "--out", str(tmp_path / "runs"), "--record", str(record), "--jobs", "1"]) == 0
    header, rows = read_record(record)
    assert len(rows) == 6
    assert header[2].endswith("between the two: fast")
    assert [row["within_10_pct"] for row in rows if row["corner"] == "fast"] == ["yes", "no"]


def test_tolerance_that_did_not_reach_the_run_fails(tmp_path, monkeypatch, capsys):
    errors = {(corner, tolerance): 4.0 for corner in records.TOLERANCE_CORNERS for tolerance in records.TOLERANCES}
    monkeypatch.setattr(records.subprocess, "run", fake_model(errors, honour=False))
    record = tmp_path / "tolerance.csv"
    assert records.main(["tolerance", "--out", str(tmp_path / "runs"), "--record", str(record), "--jobs", "1"]) == 1
    assert "not 1e-4" in capsys.readouterr().err
    assert not record.exists()


def test_post_script_and_record_must_agree(tmp_path):
    (tmp_path / "post.log").write_text("counting rising edges over clocks 1600 to 2000\ncarrier_mhz = 12.5000\n")
    records.check_post(tmp_path, 12.5, (1600, 2000))
    with pytest.raises(records.RecordError, match="the post script read"):
        records.check_post(tmp_path, 10.0, (1600, 2000))
    (tmp_path / "post.log").write_text("error: the bitstream has 2 rising edges, too few for a carrier\n")
    records.check_post(tmp_path, None, (1600, 2000))
    (tmp_path / "post.log").unlink()
    with pytest.raises(records.RecordError, match="no post.log"):
        records.check_post(tmp_path, None, (1600, 2000))
