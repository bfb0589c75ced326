"""Common-mode step figures"""

import math

import numpy as np
import pytest

from thimod import cm_step

TIME = np.arange(0, 900e-9 + 1e-13, 0.5e-9)
DOWN, UP = 100e-9, 500e-9


def second_order(time, start, size, frequency, damping):
    """Step response of a second-order loop from 0 to size, starting at start."""
    t = np.clip(time - start, 0, None)
    w = 2 * math.pi * frequency
    wd = w * math.sqrt(1 - damping**2)
    response = 1 - np.exp(-damping * w * t) * (np.cos(wd * t) + damping * w / wd * np.sin(wd * t))
    return size * np.where(time > start, response, 0.0)


def node(frequency, damping, size=-0.03, level=0.9):
    return level + second_order(TIME, DOWN, size, frequency, damping) - second_order(TIME, UP, size, frequency, damping)


def write(path, nodes):
    vcm = 0.9 - 0.03 * ((TIME > DOWN + 1e-9) & (TIME <= UP)) + 0.0 * TIME
    defaults = {"input_cm1": vcm - 0.05}
    columns = [nodes.get(name, defaults.get(name, node(20e6, 0.7))) for name in cm_step.COLUMNS[:-1]] + [vcm]
    np.savetxt(path, np.column_stack([part for column in columns for part in (TIME, column)]))


def arguments(**changes):
    values = dict(down=100.0, up=500.0, end=900.0, step=-30.0, input_offset=-50.0, tolerance=1.0, floor=0.2, final=20.0)
    values.update(changes)
    return type("Arguments", (), values)


def figures(tmp_path, **nodes):
    write(tmp_path / "cm_step.txt", nodes)
    time, read = cm_step.read_record(tmp_path / "cm_step.txt")
    return cm_step.figures(time, read, arguments())


def test_damped_loop_settles_and_does_not_ring(tmp_path):
    print("checking a well-damped 20 MHz common-mode loop")
    found = figures(tmp_path)
    # 30 mV to 1 mV at a damping of 0.7: about 3.6 / (0.7 * 2 pi 20 MHz)
    assert 15 < found["amp1_output_cm_settle_ns"] < 45
    assert found["amp1_cm_ringing_ratio"] == 0.0 and found["amp2_cm_ringing_ratio"] == 0.0


def test_ringing_ratio_is_the_decay_over_one_period(tmp_path):
    print("checking the ringing ratio of a loop with a damping ratio of 0.1")
    found = figures(tmp_path, stage1_cm2=node(20e6, 0.1))
    expected = math.exp(-2 * math.pi * 0.1 / math.sqrt(1 - 0.1**2))
    assert found["amp2_cm_ringing_ratio"] == pytest.approx(expected, rel=0.05)
    assert found["amp1_cm_ringing_ratio"] == 0.0
    assert found["amp2_stage1_cm_settle_ns"] > found["amp2_output_cm_settle_ns"]


def test_sustained_ringing_fails_both_figures(tmp_path):
    print("checking a common mode that rings for the whole window")
    ringing = node(20e6, 0.7) + 0.005 * np.sin(2 * math.pi * 15e6 * TIME) * (TIME > DOWN)
    found = figures(tmp_path, output_cm1=ringing)
    assert found["amp1_cm_ringing_ratio"] > 0.9
    assert found["amp1_output_cm_settle_ns"] > 390


def test_lobes_ignore_noise_about_zero():
    deviation = np.array([5, 3, 1, 0.01, -0.01, 0.01, -2, -1, 0.02, -0.02, 1, 0.5])
    assert cm_step.lobes(deviation, 0.05) == [5, -2, 1]


def test_a_record_without_the_step_is_refused(tmp_path):
    write(tmp_path / "cm_step.txt", {})
    time, read = cm_step.read_record(tmp_path / "cm_step.txt")
    read["vcm"] = np.full_like(time, 0.9)
    with pytest.raises(cm_step.StepError, match="VCM moved by -?0.0 mV at 100 ns, not by -30 mV"):
        cm_step.figures(time, read, arguments())


def test_inputs_away_from_the_low_common_mode_are_refused(tmp_path):
    print("checking that a run whose inputs did not start 50 mV below VCM gives no figure")
    write(tmp_path / "cm_step.txt", {"input_cm1": np.full_like(TIME, 0.88)})
    time, read = cm_step.read_record(tmp_path / "cm_step.txt")
    with pytest.raises(cm_step.StepError, match="inputs start -20.0 mV from VCM, not -50 mV"):
        cm_step.figures(time, read, arguments())


def test_missing_or_garbled_records_are_refused(tmp_path, capsys):
    with pytest.raises(cm_step.StepError, match="no record"):
        cm_step.read_record(tmp_path / "absent.txt")
    (tmp_path / "cm_step.txt").write_text("0 0.9 nan\n")
    with pytest.raises(cm_step.StepError, match="not a table|shape"):
        cm_step.read_record(tmp_path / "cm_step.txt")
    assert cm_step.main(["--folder", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, capsys):
    write(tmp_path / "cm_step.txt", {})
    assert cm_step.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for amp in (1, 2):
        for name in ("output_cm_settle_ns", "stage1_cm_settle_ns", "cm_ringing_ratio"):
            assert f"amp{amp}_{name} = " in printed
