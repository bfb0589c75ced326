"""Spectrum plot tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest
from bitstreams import LENGTH, sigma_delta, write_levels

from thimod import measure, plot

CASES = Path(__file__).parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(autouse=True)
def quiet_environment(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)


def make_run(folder, bits=None, vdd=1.8, deck="spectrum_run.sp", cells="spectrum_cells_extracted.spice"):
    """Run folder as signoff leaves it: run.sp, cells.spice and dout.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    if deck:
        shutil.copy(CASES / deck, folder / "run.sp")
    if cells:
        shutil.copy(CASES / cells, folder / "cells.spice")
    if bits is not None:
        write_levels(folder / "dout.txt", bits, vdd)
    return folder


def refused(capsys, argv, message, output):
    capsys.readouterr()
    assert plot.main(argv) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "wrote" not in captured.out
    assert not Path(output).exists()


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("signal_bin", [5, 37])
def test_full_scale_sine_reads_0_dbfs(vdd, signal_bin):
    print(f"checking that a full-scale sine at bin {signal_bin} reads 0 dBFS at a {vdd} V supply")
    n = np.arange(LENGTH)
    full_scale = measure.FULL_SCALE_V / vdd * np.sin(2 * np.pi * signal_bin * n / LENGTH + 0.3)
    frequency, level = plot.spectrum_levels(full_scale, vdd)
    assert frequency[signal_bin] == pytest.approx(signal_bin * 100e6 / LENGTH)
    assert int(np.argmax(level)) == signal_bin
    assert level[signal_bin] == pytest.approx(0.0, abs=0.01)
    assert level[signal_bin + 1] == pytest.approx(-6.02, abs=0.05)
    _, half = plot.spectrum_levels(0.5 * full_scale, vdd)
    assert half[signal_bin] == pytest.approx(-6.02, abs=0.01)


def test_spectrum_refuses_non_finite_samples():
    record = np.ones(LENGTH)
    record[10] = np.nan
    with pytest.raises(measure.BitstreamError, match="not finite"):
        plot.spectrum_levels(record, 1.8)
    with pytest.raises(measure.BitstreamError, match="supply"):
        plot.spectrum_levels(np.ones(LENGTH), 0.0)


def test_full_scale_sigma_delta_run(tmp_path, capsys):
    print("checking the plot of a first-order sigma-delta run at 0 dBFS, tt, 1.8 V")
    bits = sigma_delta(0, 4224)
    run = make_run(tmp_path / "tt", bits)
    output = tmp_path / "plots" / "spectrum.png"
    found = plot.spectrum(run, output)
    assert found["tone_dbfs"] == pytest.approx(0.0, abs=0.02)
    assert found["sndr_db"] == pytest.approx(measure.sndr(bits[128:]).sndr_db, abs=1e-9)
    assert "tt, 1.80 V, 27 °C, 0.0 dBFS input" in found["title"]
    assert "extracted op-amp, other blocks schematic, devices noiseless in transient" in found["title"]
    data = output.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) < 100_000
    assert "wrote" in capsys.readouterr().out


def test_conditions_from_the_arguments(tmp_path):
    print("checking a run whose deck gives no conditions, at slow, 1.62 V, -40 °C, -1 dBFS")
    run = make_run(tmp_path / "slow", sigma_delta(-1, 4224, vdd=1.62), vdd=1.62,
                   deck="spectrum_run_bare.sp", cells="spectrum_cells_schematic.spice")
    found = plot.spectrum(run, tmp_path / "spectrum.png", vdd=1.62, corner="slow", temp_c=-40.0, level_dbfs=-1.0)
    assert found["tone_dbfs"] == pytest.approx(-1.0, abs=0.02)
    assert "slow, 1.62 V, -40 °C, -1.0 dBFS input" in found["title"]
    assert "every block from its schematic" in found["title"]


def test_conditions_from_the_environment(tmp_path, monkeypatch):
    print("checking a run whose conditions come from signoff's environment, fast, 1.98 V, 105 °C")
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    run = make_run(tmp_path / "fast", sigma_delta(-1, 4224, vdd=1.98), vdd=1.98, deck="spectrum_run_bare.sp", cells=None)
    found = plot.spectrum(run, tmp_path / "spectrum.png", level_dbfs=-1.0, source="extracted")
    assert "fast, 1.98 V, 105 °C, -1.0 dBFS input" in found["title"]


def test_conditions_read_from_a_deck(tmp_path):
    run = make_run(tmp_path / "tt", cells=None)
    conditions = plot.read_conditions(run, environ={}, source="schematic")
    assert conditions == plot.Conditions(corner="tt", vdd=1.8, temp_c=27.0, level_dbfs=0.0, source="schematic")


def spoil_record(folder, column, value):
    """Full-scale record with one time or voltage replaced by value on line 3001."""
    write_levels(folder / "dout.txt", sigma_delta(0, 4224), 1.8)
    lines = (folder / "dout.txt").read_text().splitlines()
    fields = lines[3000].split()
    fields[column] = value
    lines[3000] = " ".join(fields)
    (folder / "dout.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("setup, extra, message", [
    ("no folder", [], "no run folder"),
    ("no record", [], "no bitstream file"),
    ("voltage nan", [], "line 3001 of"),
    ("voltage inf", [], "voltage inf"),
    ("time nan", [], "time nan"),
    ("time -inf", [], "time -inf"),
    ("empty", [], "is empty"),
    ("garbled", [], "not a table of numbers"),
    ("short", [], "4224 expected"),
    ("clean", ["--vdd", "1.62"], "gives vdd 1.8 but --vdd gives 1.62"),
    ("clean", ["--temp", "105"], "gives temp_c 27.0 but --temp gives 105.0"),
    ("clean", ["--level", "-3"], "gives level_dbfs 0.0 but --level gives -3.0"),
    ("clean", ["--bin", "9"], "not at the input's bin 9"),
    ("bare", [], "give --corner, --vdd, --temp, --level"),
    ("bare", ["--vdd", "0", "--corner", "tt", "--temp", "27", "--level", "0"], "above 0 V"),
    ("bare", ["--vdd", "-1.8", "--corner", "tt", "--temp", "27", "--level", "0"], "above 0 V"),
    ("bare", ["--vdd", "nan", "--corner", "tt", "--temp", "27", "--level", "0"], "not a finite number"),
    ("bare", ["--vdd", "inf", "--corner", "tt", "--temp", "27", "--level", "0"], "not a finite number"),
    ("bare", ["--vdd", "1.62", "--corner", "tt", "--temp", "27", "--level", "0"], "does not match VDD = 1.62 V"),
    ("bare", ["--vdd", "1.8", "--corner", "tt", "--temp", "27"], "give --level"),
    ("zero supply", [], "the supply that the title line of run.sp gives is 0.0"),
    ("no cells", [], "give --source"),
    ("quiet input", [], "more than 1.0 dB apart"),
])
def test_bad_run_is_refused(tmp_path, capsys, setup, extra, message):
    print(f"checking that the plot refuses a run with {setup} {' '.join(extra)}")
    run = tmp_path / "run"
    if setup != "no folder":
        make_run(run, sigma_delta(0, 4224),
                 deck={"bare": "spectrum_run_bare.sp", "zero supply": "spectrum_run_zero_supply.sp"}.get(setup, "spectrum_run.sp"),
                 cells=None if setup == "no cells" else "spectrum_cells_extracted.spice")
    if setup == "no record":
        (run / "dout.txt").unlink()
    if setup.startswith(("time", "voltage")):
        name, value = setup.split()
        spoil_record(run, 0 if name == "time" else 1, value)
    if setup in ("empty", "garbled"):
        shutil.copy(CASES / f"dout_{setup}.txt", run / "dout.txt")
    if setup == "short":
        write_levels(run / "dout.txt", sigma_delta(0, 4000), 1.8)
    if setup == "quiet input":
        write_levels(run / "dout.txt", sigma_delta(-7, 4224), 1.8)
    output = tmp_path / "spectrum.png"
    refused(capsys, ["spectrum", "--run", str(run), "--output", str(output)] + extra, message, output)


def test_environment_that_disagrees_with_the_deck_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    run = make_run(tmp_path / "run", sigma_delta(0, 4224))
    output = tmp_path / "spectrum.png"
    refused(capsys, ["spectrum", "--run", str(run), "--output", str(output)], "but SIGNOFF_VDD gives 1.62", output)


def test_output_other_than_png_is_refused(tmp_path, capsys):
    run = make_run(tmp_path / "run", sigma_delta(0, 4224))
    output = tmp_path / "spectrum.svg"
    refused(capsys, ["spectrum", "--run", str(run), "--output", str(output)], "must end in .png", output)
