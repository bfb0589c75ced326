"""Loop model record tests"""

from dataclasses import asdict

import numpy as np
import pytest

from thimod import model, model_records


def test_recovery_counts_clocks_to_the_settled_swing():
    settled = 0.3 * np.sin(np.arange(600) * 0.8)
    y1 = settled.copy()
    y1[200:230] = 0.9
    assert model_records.recovery_clocks(y1, settled, 200) == 30
    assert model_records.recovery_clocks(settled, y1, 200) == 30
    assert model_records.recovery_clocks(settled, settled, 200) == 0


def test_recovery_refuses_a_short_trace():
    with pytest.raises(model_records.RecordError, match="too short"):
        model_records.recovery_clocks(np.zeros(250), np.zeros(250), 200)


def test_clock_scaling_keeps_times_in_seconds():
    blocks = model.Blocks.from_dict({**asdict(model.ideal_blocks(delay=0.05)), "shape1": (54.0, 20.0, -1.5, -0.02)})
    halved = model_records.at_clock(blocks, 50e6)
    assert halved.c_input == pytest.approx(2 * blocks.c_input)
    assert halved.outer_rise == pytest.approx(blocks.outer_rise / 2)
    assert halved.shape1 == pytest.approx((216.0, 40.0, -3.0, -0.02))
    back = model_records.at_clock(halved, 100e6)
    assert back.shape1 == pytest.approx(blocks.shape1) and back.c_inner == pytest.approx(blocks.c_inner)


def test_transistor_sine_needs_every_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ntransistor_sndr,tt,63.9,dB,schematic\ntransistor_sndr,slow,58.8,dB,schematic\n")
    with pytest.raises(model_records.RecordError, match="every one"):
        model_records.transistor_sine(values)
    values.write_text(values.read_text() + "transistor_sndr,fast,62.6,dB,schematic\n")
    assert model_records.transistor_sine(values) == {"tt": 63.9, "slow": 58.8, "fast": 62.6}
