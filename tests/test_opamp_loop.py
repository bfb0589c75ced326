"""Op-amp loop post-script tests"""

import numpy as np
import pytest

from thimod import opamp_loop

FREQUENCY = np.logspace(6, 10, 161)


def columns(vectors):
    return np.column_stack([part for vector in vectors for part in (FREQUENCY, vector.real, vector.imag)])


def write_run(folder, outputs=(0.9, 0.9, 0.9, 0.9), vcm=0.9):
    """A two-pole driver of 1 kOhm into 10 kOhm, broken between them and injected on both sides."""
    s = 2j * np.pi * FREQUENCY
    gain = 1000 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 300e6)))
    output_ohm, load = 1e3, 10e3
    b = -1 / (1 + gain + output_ohm / load)
    a = 1 + b
    node = 1 / (1 / load + (1 + gain) / output_ohm)
    current = -node * (1 + gain) / output_ohm
    np.savetxt(folder / "opamp_int1_v.txt", columns([a, -a, b, -b]))
    np.savetxt(folder / "opamp_int1_i.txt", columns([current, -current]))
    (folder / "opamp_op.txt").write_text(" ".join(f"1 {value}" for value in (*outputs, vcm)) + "\n")
    return gain * load / (output_ohm + load)


def test_prints_the_margin_of_a_known_loop(tmp_path, capsys):
    print("checking a two-pole loop with a known phase margin")
    loop = write_run(tmp_path)
    assert opamp_loop.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    magnitude = np.abs(loop)
    index = np.flatnonzero(magnitude < 1)[0]
    expected = 180 + np.degrees(np.angle(loop[index]))
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected, abs=1.0)
    assert float(printed["ugf_mhz"]) == pytest.approx(FREQUENCY[index] / 1e6, rel=0.03)
    assert 30 < float(printed["phase_margin_deg"]) < 80


@pytest.mark.parametrize("outputs", [(0.96, 0.9, 0.9, 0.9), (0.9, 0.9, 0.9, 0.84)])
def test_no_figure_when_an_output_is_off_vcm(tmp_path, capsys, outputs):
    print(f"checking that outputs {outputs} against 0.9 V print no figure")
    write_run(tmp_path, outputs)
    assert opamp_loop.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "from VCM" in captured.err


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    print("checking a run folder with a missing and then a garbled current file")
    write_run(tmp_path)
    (tmp_path / "opamp_int1_i.txt").unlink()
    assert opamp_loop.main(["--folder", str(tmp_path)]) == 1
    (tmp_path / "opamp_int1_i.txt").write_text("1e6 0.5 garbled\n")
    assert opamp_loop.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no AC data" in captured.err and "not a table" in captured.err
