"""Bench post-processing tests"""

from pathlib import Path

import numpy as np
import pytest
from bitstreams import periodic_reference, pwm_stream, sigma_delta, write_levels

from thimod import measure, post

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def refused(capsys, argv, message):
    """Run the post script, expect a failure with message on stderr and no figure on stdout."""
    capsys.readouterr()
    assert post.main(argv) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert figures(captured.out) == {}


def test_sine_prints_sndr_and_level(run_folder, capsys):
    print("checking the sine post script on a first-order sigma-delta record at -3 dBFS")
    bits = sigma_delta(-3, 4224)
    write_levels(run_folder / "dout.txt", bits, 1.8)
    assert post.main(["sine"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["signal_dbfs"] == pytest.approx(-3.0, abs=0.02)
    assert found["sndr_db"] == pytest.approx(measure.sndr(bits[128:]).sndr_db, abs=1e-3)


def test_sine_of_a_periodic_pwm_stream(run_folder, capsys):
    print("checking the sine post script against the exact spectrum of a periodic PWM stream")
    bits = pwm_stream(0.39)
    write_levels(run_folder / "dout.txt", np.concatenate([bits[-128:], bits]), 1.8)
    expected_sndr, amplitude = periodic_reference(bits)
    assert post.main(["sine"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["sndr_db"] == pytest.approx(expected_sndr, abs=1.0)
    assert found["signal_dbfs"] == pytest.approx(20 * np.log10(amplitude * 1.8), abs=0.02)
    assert found["signal_dbfs"] == pytest.approx(20 * np.log10(0.39 * 1.8), abs=0.2)


def test_idle_prints_carrier(run_folder, capsys):
    bits = np.where(np.arange(400) % 8 < 4, 1, -1)
    write_levels(run_folder / "dout.txt", bits, 1.8)
    assert post.main(["idle"]) == 0
    assert figures(capsys.readouterr().out)["carrier_mhz"] == pytest.approx(12.5)


def test_idle_reads_the_given_window(run_folder, capsys):
    print("checking that the carrier is counted only over the window given")
    (run_folder / "dout.txt").write_text((CASES / "dout_toggle_1v8.txt").read_text())
    assert post.main(["idle", "--first", "0", "--last", "17"]) == 0
    assert figures(capsys.readouterr().out) == {"carrier_mhz": 25.0}


def test_missing_file_fails(run_folder, capsys):
    refused(capsys, ["sine"], "no bitstream file")


def test_short_file_fails(run_folder, capsys):
    write_levels(run_folder / "dout.txt", sigma_delta(-3, 1000), 1.8)
    refused(capsys, ["sine"], "4224 expected")


@pytest.mark.parametrize("case, message", [("dout_garbled.txt", "not a table of numbers"),
                                           ("dout_metastable.txt", "not a logic level"),
                                           ("dout_one_column.txt", "two columns"),
                                           ("dout_empty.txt", "is empty"),
                                           ("dout_nan_value.txt", "voltage nan"),
                                           ("dout_inf_value.txt", "voltage inf"),
                                           ("dout_nan_time.txt", "time nan"),
                                           ("dout_inf_time.txt", "time -inf"),
                                           ("dout_repeated_time.txt", "not one clock"),
                                           ("dout_weak_high.txt", "does not match VDD = 1.8 V")])
def test_broken_file_fails(run_folder, capsys, case, message):
    print(f"checking that the idle post script refuses {case}")
    (run_folder / "dout.txt").write_text((CASES / case).read_text())
    refused(capsys, ["idle", "--first", "0", "--last", "8"], message)


def test_nan_in_a_sine_record_fails(run_folder, capsys):
    print("checking that one NaN sample in a sine record stops the figures")
    write_levels(run_folder / "dout.txt", sigma_delta(-3, 4224), 1.8)
    lines = (run_folder / "dout.txt").read_text().splitlines()
    lines[2000] = lines[2000].split()[0] + " nan"
    (run_folder / "dout.txt").write_text("\n".join(lines) + "\n")
    refused(capsys, ["sine"], "line 2001")


def test_wrong_signal_bin_fails(run_folder, capsys):
    write_levels(run_folder / "dout.txt", sigma_delta(-3, 4224), 1.8)
    refused(capsys, ["sine", "--bin", "9"], "not at the input's bin 9")


def test_unset_supply_fails(run_folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    refused(capsys, ["idle"], "SIGNOFF_VDD")


@pytest.mark.parametrize("vdd", ["0", "-1.8", "nan", "inf", "", "1.8V"])
def test_bad_supply_fails_before_any_figure(run_folder, capsys, monkeypatch, vdd):
    print(f"checking that SIGNOFF_VDD {vdd!r} stops the sine post script")
    write_levels(run_folder / "dout.txt", sigma_delta(-3, 4224), 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    refused(capsys, ["sine"], "SIGNOFF_VDD")


@pytest.mark.parametrize("bench", ["sine", "idle"])
@pytest.mark.parametrize("vdd", ["1.62", "1.98"])
def test_supply_that_does_not_match_the_record_fails(run_folder, capsys, monkeypatch, bench, vdd):
    print(f"checking that a 1.8 V {bench} record is refused at SIGNOFF_VDD {vdd}")
    bits = sigma_delta(-3, 4224) if bench == "sine" else np.where(np.arange(400) % 8 < 4, 1, -1)
    write_levels(run_folder / "dout.txt", bits, 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    refused(capsys, [bench], f"does not match VDD = {vdd} V")


def test_unset_run_folder_fails(run_folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    refused(capsys, ["sine"], "SIGNOFF_DIR")


@pytest.mark.parametrize("argv", [["idle", "--first", "300", "--last", "100"], ["sine", "--record", "10"]])
def test_bad_window_fails(run_folder, capsys, argv):
    write_levels(run_folder / "dout.txt", sigma_delta(-3, 4224), 1.8)
    refused(capsys, argv, "do not make")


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
                                             ("late", "not valid for the last 100 samples")])
def test_power_down_that_never_settles_prints_no_release_figure(run_folder, capsys, change, message):
    bits, outputs = release_record(40)
    if change == "silent":
        bits[301:] = -1.0
    if change == "late":
        outputs[:650, 0] = 1.75
    write_power_down(run_folder, bits, outputs)
    assert post.main(["power_down"]) == 0
    out = capsys.readouterr().out
    assert "no release figure: " in out and message in out
    assert "pd_release_clocks" not in out and "release_carrier_mhz" not in out


def test_power_down_with_a_short_record_fails(run_folder, capsys):
    bits, outputs = release_record(40)
    outputs = outputs[:600]
    write_levels(run_folder / "dout.txt", bits, 1.8)
    times = np.arange(600) * 10e-9
    np.savetxt(run_folder / "integrators.txt", np.column_stack([times, outputs]))
    assert post.main(["power_down"]) == 1
    assert "integrator outputs of shape" in capsys.readouterr().err
