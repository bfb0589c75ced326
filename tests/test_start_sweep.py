"""Start sweep tests"""

import csv
import json
from dataclasses import asdict, replace

import pytest

from thimod import model, start_sweep


@pytest.fixture(autouse=True)
def committed_tree(monkeypatch):
    """These tests run on a working tree that may hold changes, so the record's commit is a stand-in."""
    monkeypatch.setattr(start_sweep, "commit", lambda folder=None: "0000000 (test)")


def noisy_ideal(delay=0.12):
    return replace(model.ideal_blocks(delay=delay), noise1_v2_hz=1e-16, noise2_v2_hz=1e-16)


def write_blocks(folder, corner, blocks):
    path = folder / corner / "spec" / "model" / f"{corner}_run" / "blocks.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"blocks": asdict(blocks), "start": asdict(model.Start()), "transistor_carrier_hz": 12.5e6}))
    return path


def read_record(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    return comments, list(csv.DictReader(line for line in lines if not line.startswith("#")))


def test_starts_cover_the_swing_and_every_logic_state():
    starts = start_sweep.draw_starts(400, seed=3)
    assert starts[0] == model.Start()
    assert len(starts) == 401
    ys = [value for start in starts[1:] for value in (start.y1, start.y2)]
    assert -0.5 <= min(ys) < -0.45 and 0.45 < max(ys) <= 0.5
    assert {(start.dout, start.decision) for start in starts[1:]} == {(1, 1), (1, -1), (-1, 1), (-1, -1)}
    assert start_sweep.draw_starts(400, seed=3) == starts


def test_ideal_loop_sweep_keeps_every_start_and_names_the_worst(tmp_path):
    print("sweeping 41 starts of the noisy ideal loop over 600 clocks")
    write_blocks(tmp_path, "tt", noisy_ideal())
    output, summary = tmp_path / "sweep.csv", tmp_path / "summary.csv"
    assert start_sweep.main(["--runs", str(tmp_path), "--corners", "tt", "--starts", "40", "--clocks", "600", "--window", "300",
                             "--output", str(output), "--summary", str(summary), "--made-by", "test"]) == 0
    comments, rows = read_record(output)
    assert comments[0].startswith("# made by test on commit ")
    assert len(rows) == 41 and [int(row["start"]) for row in rows] == list(range(41))
    carriers = [float(row["carrier_mhz"]) for row in rows]
    assert all(9.0 < carrier < 17.0 for carrier in carriers)
    assert all(set(row["run_lengths"].replace(":", " ").split()[::2]) <= {"2", "3", "4", "5", "6"} for row in rows)
    _, (line,) = read_record(summary)
    assert float(line["lowest_mhz"]) == pytest.approx(min(carriers), abs=1e-4)
    assert float(line["highest_mhz"]) == pytest.approx(max(carriers), abs=1e-4)
    assert int(line["outside_aim"]) == sum(not 10.5 <= carrier <= 16.0 for carrier in carriers)
    lowest = rows[int(line["lowest_start"])]
    assert (line["lowest_y1_v"], line["lowest_dout"]) == (lowest["y1_start_v"], lowest["dout_start"])


def test_misses_stay_in_the_record():
    print("a loop held at one level has no carrier and must be kept as a miss")
    rows = [{"corner": "tt", "start": 0, "y1_start_v": "0", "y2_start_v": "0", "dout_start": 1, "decision_start": 1, "carrier_mhz": "12.5",
             "aim_10.5_to_16.0": "pass", "limit_10_to_16.666": "pass"},
            {"corner": "tt", "start": 1, "y1_start_v": "0.4", "y2_start_v": "0", "dout_start": 0, "decision_start": 1, "carrier_mhz": "",
             "aim_10.5_to_16.0": "miss", "limit_10_to_16.666": "miss"}]
    summary = start_sweep.summarise("tt", rows)
    assert summary["lowest_mhz"] == "0.0000" and summary["lowest_start"] == 1
    assert summary["outside_aim"] == 1 and summary["outside_limit"] == 1
    assert start_sweep.verdict(None, start_sweep.AIM_MHZ) == "miss"
    assert start_sweep.describe([1] * 50, 100e6)[0] is None


def test_noiseless_blocks_are_refused():
    with pytest.raises(start_sweep.RecordError, match="no noise"):
        start_sweep.sweep_corner("tt", model.ideal_blocks(), start_sweep.draw_starts(4), clocks=100, window=50)


@pytest.mark.parametrize("content", [None, "{not json", '{"blocks": {"vdd": 1.8}, "start": {}, "transistor_carrier_hz": 1}'])
def test_missing_or_garbled_blocks_give_no_record(tmp_path, capsys, content):
    print(f"blocks.json {content!r}")
    if content is not None:
        path = write_blocks(tmp_path, "tt", noisy_ideal())
        path.write_text(content)
    output = tmp_path / "sweep.csv"
    assert start_sweep.main(["--runs", str(tmp_path), "--corners", "tt", "--starts", "4", "--clocks", "100", "--window", "50",
                             "--output", str(output), "--summary", str(tmp_path / "summary.csv")]) == 1
    assert "error:" in capsys.readouterr().err
    assert not output.exists()


def test_unknown_corner_is_refused(tmp_path, capsys):
    assert start_sweep.main(["--runs", str(tmp_path), "--corners", "tt,hot", "--output", str(tmp_path / "sweep.csv")]) == 1
    assert "unknown corners" in capsys.readouterr().err
