"""Datasheet curve tests"""

from pathlib import Path

import numpy as np
import pytest

from thimod import curves


def write_sweep(path):
    lines = ["# made by a test", "corner,clocks,input_dbfs,noise,sndr_db,y1_peak_v,y2_peak_v"]
    for corner in ("tt", "slow", "fast"):
        for level, sndr in ((-20.0, 45.0), (-3.0, 62.0), (0.0, 61.0)):
            lines.append(f"{corner},65536,{level},noise and jitter,{sndr},0.5,0.7")
    path.write_text("\n".join(lines) + "\n")


def write_values(path):
    path.write_text("row,where,value,unit,netlist\ntransistor_sndr,tt,63.9,dB,schematic\ntransistor_sndr,slow,58.8,dB,schematic\n"
                    "transistor_sndr_typical,tt,67.8,dB,schematic\n")


def test_sndr_curve_is_drawn(tmp_path):
    write_sweep(tmp_path / "sweep.csv")
    write_values(tmp_path / "values.csv")
    assert curves.main(["sndr", "--sweep", str(tmp_path / "sweep.csv"), "--values", str(tmp_path / "values.csv"),
                        "--output", str(tmp_path / "sndr.png")]) == 0
    assert 5_000 < (tmp_path / "sndr.png").stat().st_size < 100_000


def test_transistor_points_take_their_input_levels(tmp_path):
    write_values(tmp_path / "values.csv")
    assert curves.transistor_points(tmp_path / "values.csv") == [("tt", -3.0, 63.9), ("slow", -3.0, 58.8), ("tt", -1.0, 67.8)]


def test_record_without_its_command_is_refused(tmp_path):
    (tmp_path / "sweep.csv").write_text("corner,clocks\ntt,65536\n")
    with pytest.raises(curves.CurveError, match="command"):
        curves.read_records(tmp_path / "sweep.csv")


def test_garbled_value_is_refused(tmp_path):
    write_sweep(tmp_path / "sweep.csv")
    text = (tmp_path / "sweep.csv").read_text().replace("62.0", "sixty")
    (tmp_path / "sweep.csv").write_text(text)
    write_values(tmp_path / "values.csv")
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.sndr_curve(tmp_path / "sweep.csv", tmp_path / "values.csv", tmp_path / "sndr.png")


def test_missing_loop_gain_run_fails(tmp_path, capsys):
    assert curves.main(["loopgain", "--run", str(tmp_path), "--output", str(tmp_path / "loop.png")]) == 1
    assert "no AC data" in capsys.readouterr().err
    assert not (tmp_path / "loop.png").exists()


CASES = Path(__file__).resolve().parent / "cases"


def refused(arguments, output, capsys, message):
    print(f"python3 -m thimod.curves {' '.join(arguments)}")
    assert curves.main(arguments + ["--output", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("case, message", [("curves_sweep_nan.csv", "not finite"), ("curves_sweep_short_row.csv", "fields expected")])
def test_bad_sweep_is_refused_without_a_figure(tmp_path, capsys, case, message):
    write_values(tmp_path / "values.csv")
    refused(["sndr", "--sweep", str(CASES / case), "--values", str(tmp_path / "values.csv")], tmp_path / "sndr.png", capsys, message)


@pytest.mark.parametrize("value, message", [("nan", "not finite"), ("63.9dB", "not a number"), ("", "not a number")])
def test_bad_transistor_value_is_refused_without_a_figure(tmp_path, capsys, value, message):
    write_sweep(tmp_path / "sweep.csv")
    write_values(tmp_path / "values.csv")
    text = (tmp_path / "values.csv").read_text().replace("63.9", value)
    (tmp_path / "values.csv").write_text(text)
    refused(["sndr", "--sweep", str(tmp_path / "sweep.csv"), "--values", str(tmp_path / "values.csv")], tmp_path / "sndr.png", capsys, message)


@pytest.mark.parametrize("case, message", [("curves_starts_nan.csv", "not finite"), ("curves_starts_garbled.csv", "not a number")])
def test_bad_carrier_record_is_refused_without_a_figure(tmp_path, capsys, case, message):
    refused(["carrier", "--starts", str(CASES / case)], tmp_path / "carrier.png", capsys, message)


def test_nan_in_loop_gain_data_is_refused(tmp_path, capsys):
    rows = [[frequency] + [1.0, 0.5] * 4 for frequency in np.logspace(6, 10, 20)]
    rows[7][3] = float("nan")
    for stage in (1, 2):
        np.savetxt(tmp_path / f"nominal_int{stage}_v.txt", np.array([[row[0], row[1], row[2]] * 4 for row in rows]))
        np.savetxt(tmp_path / f"nominal_int{stage}_i.txt", np.array([[row[0], row[1], row[2], row[0], row[3], row[4]] for row in rows]))
    refused(["loopgain", "--run", str(tmp_path)], tmp_path / "loop.png", capsys, "not finite")
