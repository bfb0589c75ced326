"""Bench post-processing tests"""

from pathlib import Path

import numpy as np
import pytest

from thimod import post

CASES = Path(__file__).parent / "cases"


def write_levels(path, bits, vdd):
    times = np.arange(len(bits)) * 10e-9
    np.savetxt(path, np.column_stack([times, np.where(np.asarray(bits) > 0, vdd, 0.0)]))


def sine_bits(total):
    """First-order sigma-delta of a -3 dBFS sine at bin 5 with VDD = 1.8 V."""
    n = np.arange(total)
    amplitude = 10 ** (-3 / 20) / 1.8
    signal = amplitude * np.sin(2 * np.pi * 5 * (n - 512) / 4096)
    state, bits = 0.0, np.empty(total)
    for index, value in enumerate(signal):
        bits[index] = 1.0 if state >= 0 else -1.0
        state += value - bits[index]
    return bits


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_sine_prints_sndr_and_level(run_folder, capsys):
    print("checking the sine post script on a first-order sigma-delta record")
    write_levels(run_folder / "dout.txt", sine_bits(4608), 1.8)
    assert post.main(["sine"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["signal_dbfs"] == pytest.approx(-3.0, abs=0.1)
    assert 25 < found["sndr_db"] < 60


def test_idle_prints_carrier(run_folder, capsys):
    bits = np.where(np.arange(400) % 8 < 4, 1, -1)
    write_levels(run_folder / "dout.txt", bits, 1.8)
    assert post.main(["idle"]) == 0
    assert figures(capsys.readouterr().out)["carrier_mhz"] == pytest.approx(12.5)


def test_missing_file_fails(run_folder, capsys):
    assert post.main(["sine"]) == 1
    assert "no bitstream file" in capsys.readouterr().err


def test_short_file_fails(run_folder, capsys):
    write_levels(run_folder / "dout.txt", sine_bits(1000), 1.8)
    assert post.main(["sine"]) == 1
    assert "4608 expected" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [("dout_garbled.txt", "not a table of numbers"),
                                           ("dout_metastable.txt", "not a logic level"),
                                           ("dout_one_column.txt", "two columns")])
def test_broken_file_fails(run_folder, capsys, case, message):
    (run_folder / "dout.txt").write_text((CASES / case).read_text())
    assert post.main(["idle", "--first", "0", "--last", "8"]) == 1
    assert message in capsys.readouterr().err


def test_wrong_signal_bin_fails(run_folder, capsys):
    write_levels(run_folder / "dout.txt", sine_bits(4608), 1.8)
    assert post.main(["sine", "--bin", "9"]) == 1
    assert "not at the input's bin 9" in capsys.readouterr().err


def test_unset_supply_fails(run_folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["idle"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def write_power_down(folder, bits, outputs, vdd=1.8):
    write_levels(folder / "dout.txt", bits, vdd)
    times = np.arange(len(bits)) * 10e-9
    np.savetxt(folder / "integrators.txt", np.column_stack([times, outputs]))


def release_record(dead_clocks):
    """dout high for 300 clocks of power-down, silent for dead_clocks, then an 8-clock carrier."""
    bits = np.ones(700)
    carrier = np.where(np.arange(700) % 8 < 4, 1.0, -1.0)
    start = 301 + dead_clocks
    bits[start:] = carrier[start:]
    bits[301:start] = -1.0
    outputs = np.full((700, 4), 0.9)
    outputs[:301] = 0.0
    return bits, outputs


def test_power_down_counts_release_clocks(run_folder, capsys):
    print("checking the power-down post script on a carrier that starts 40 clocks after the release")
    bits, outputs = release_record(40)
    write_power_down(run_folder, bits, outputs)
    assert post.main(["power_down"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["pd_release_clocks"] == pytest.approx(44)
    assert found["release_carrier_mhz"] == pytest.approx(12.5)


def test_power_down_waits_for_the_integrators(run_folder, capsys):
    bits, outputs = release_record(40)
    outputs[:420, 2] = 0.1
    write_power_down(run_folder, bits, outputs)
    assert post.main(["power_down"]) == 0
    assert figures(capsys.readouterr().out)["pd_release_clocks"] == pytest.approx(124)


@pytest.mark.parametrize("change, message", [("silent", "does not hold a carrier"),
                                             ("late", "not valid for the last 100 samples"),
                                             ("short", "integrator outputs of shape")])
def test_power_down_without_a_valid_stream_fails(run_folder, capsys, change, message):
    bits, outputs = release_record(40)
    if change == "silent":
        bits[301:] = -1.0
    if change == "late":
        outputs[:650, 0] = 1.75
    if change == "short":
        outputs = outputs[:600]
        bits = bits[:600]
        write_levels(run_folder / "dout.txt", np.ones(700), 1.8)
        times = np.arange(600) * 10e-9
        np.savetxt(run_folder / "integrators.txt", np.column_stack([times, outputs]))
    else:
        write_power_down(run_folder, bits, outputs)
    assert post.main(["power_down"]) == 1
    assert message in capsys.readouterr().err
