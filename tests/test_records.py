"""Carrier sweep record tests"""

import csv
from pathlib import Path

import pytest

from thimod import model_records, records


@pytest.fixture(autouse=True)
def committed_tree(monkeypatch):
    """These tests run on a working tree that may hold changes, so the record's commit is a stand-in."""
    monkeypatch.setattr(model_records, "commit", lambda folder=None: "0000000 (test)")


def test_verdict_against_limit_and_aim():
    assert records.verdict(16.666, records.LIMIT_MHZ) == "pass"
    assert records.verdict(16.667, records.LIMIT_MHZ) == "miss"
    assert records.verdict(10.2, records.LIMIT_MHZ) == "pass"
    assert records.verdict(10.2, records.AIM_MHZ) == "miss"
    assert records.verdict(9.99, records.LIMIT_MHZ) == "miss"


def test_carrier_is_read_from_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text("counting rising edges over clocks 100 to 400\ncarrier_mhz = 12.4138\n")
    assert records.carrier_of(tmp_path) == pytest.approx(12.4138)


@pytest.mark.parametrize("text", [None, "error: sample 12 of dout.txt is 0.810 V, not a logic level\n", "carrier_mhz = \n"])
def test_run_without_carrier_fails(tmp_path, text):
    print(f"post log {text!r}")
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises(records.RecordError, match="no (post.log|carrier_mhz)"):
        records.carrier_of(tmp_path)


def test_garbled_jobs_fail(capsys):
    with pytest.raises(SystemExit) as stop:
        records.main(["carrier-starts", "--jobs", "8"])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def write_summary(path, lowest="10.2", highest="16.3", decision="1"):
    path.write_text("# made by test\n"
                    "corner,starts,lowest_mhz,highest_mhz,outside_aim,outside_limit,lowest_start,lowest_y1_v,lowest_y2_v,lowest_dout,"
                    "lowest_decision,highest_start,highest_y1_v,highest_y2_v,highest_dout,highest_decision\n"
                    f"slow,1001,{lowest},15.1,3,0,17,-0.61,0.32,0,{decision},5,0.1,0.2,1,1\n"
                    f"fast,1001,11.0,{highest},1,0,9,0.2,0.1,1,1,401,0.55,-0.7,1,0\n")


def test_worst_starts_come_from_every_corner_of_the_sweep(tmp_path):
    summary = tmp_path / "summary.csv"
    write_summary(summary)
    assert records.worst_starts(summary) == {"sweep_lowest_slow_17": (-0.61, 0.32, 0, 1), "sweep_highest_fast_401": (0.55, -0.7, 1, 0)}


@pytest.mark.parametrize("garble", ["missing", "number", "level"])
def test_missing_or_garbled_sweep_summary_fails(tmp_path, garble):
    print(f"summary {garble}")
    summary = tmp_path / "summary.csv"
    if garble == "number":
        write_summary(summary, lowest="none")
    elif garble == "level":
        write_summary(summary, decision="2")
    with pytest.raises(records.RecordError, match="start sweep summary|cannot read the worst starts"):
        records.worst_starts(summary)


def test_unknown_start_is_refused_before_any_run(tmp_path, capsys):
    summary = tmp_path / "summary.csv"
    write_summary(summary)
    assert records.main(["carrier-starts", "--sweep", str(summary), "--only", "defined,hottest", "--out", str(tmp_path / "runs")]) == 1
    assert "unknown starts" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()



def test_record_keeps_misses_and_every_start(tmp_path, monkeypatch):
    summary = tmp_path / "summary.csv"
    write_summary(summary)
    carriers = iter([12.1, 9.4, 16.9, 13.0] * 4)
    real_run = records.subprocess.run

    def fake_run(command, **options):
        if command[0] != "signoff":
            return real_run(command, **options)
        folder = Path(command[command.index("--out") + 1])
        corner = command[command.index("--corner") + 1]
        temp = float(command[command.index("--at") + 1].split("=")[1])
        run = folder / "spec" / "idle" / f"{corner}_temp_{temp}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"carrier_mhz = {next(carriers)}\n")

    monkeypatch.setattr(records.subprocess, "run", fake_run)
    record = tmp_path / "carrier_starts.csv"
    assert records.main(["carrier-starts", "--sweep", str(summary), "--out", str(tmp_path / "runs"), "--record", str(record), "--jobs", "1"]) == 0
    rows = list(csv.DictReader(line for line in record.read_text().splitlines() if not line.startswith("#")))
    print(f"{len(rows)} rows")
    assert len(rows) == 16
    assert {(row["corner"], row["temp_c"]) for row in rows} == {("slow", "105"), ("fast", "-40")}
    assert {"sweep_lowest_slow_17", "sweep_highest_fast_401"} <= {row["start"] for row in rows}
    assert sum(row["limit_10_to_16.666"] == "miss" for row in rows) == 8


def test_a_run_without_carrier_leaves_no_record(tmp_path, monkeypatch, capsys):
    summary = tmp_path / "summary.csv"
    write_summary(summary)
    real_run = records.subprocess.run
    monkeypatch.setattr(records.subprocess, "run", lambda command, **options: real_run(command, **options) if command[0] != "signoff" else None)
    record = tmp_path / "carrier_starts.csv"
    assert records.main(["carrier-starts", "--sweep", str(summary), "--only", "defined", "--out", str(tmp_path / "runs"),
                         "--record", str(record), "--jobs", "1"]) == 1
    assert "no record written" in capsys.readouterr().err
    assert not record.exists()
