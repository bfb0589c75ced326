"""Loop-gain routine tests"""

import numpy as np
import pytest

from thimod import loopgain

FREQUENCY = np.logspace(5, 10, 501)


def driver_and_load(gain_dc=1000.0, pole1=1e5, pole2=300e6, output_ohm=1e3, load_ohm=10e3, load_farad=0.0):
    """A driver of gain -A(s) and output resistance Ro into a load, broken between them."""
    s = 2j * np.pi * FREQUENCY
    gain = gain_dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    load = 1 / (1 / load_ohm + s * load_farad)
    return gain, output_ohm, load


def injected(gain, output_ohm, load):
    """What the bench would read in the voltage run (a, b) and the current run (i)."""
    b = -1 / (1 + gain + output_ohm / load)
    a = 1 + b
    node = 1 / (1 / load + (1 + gain) / output_ohm)
    current = -node * (1 + gain) / output_ohm
    return a, b, current


def exact_margin(gain, output_ohm, load):
    loop = gain * load / (output_ohm + load)
    magnitude = np.abs(loop)
    index = np.flatnonzero(magnitude < 1)[0]
    low, high = FREQUENCY[index - 1], FREQUENCY[index]
    for _ in range(60):
        middle = np.sqrt(low * high)
        s = 2j * np.pi * middle
        value = 1000 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 300e6)))
        ratio = 10e3 / (1e3 + 10e3)
        low, high = (middle, high) if abs(value * ratio) > 1 else (low, middle)
    return middle, 180 + np.degrees(np.angle(value * ratio))


def test_single_ended_loop_matches_the_exact_gain():
    print("checking a two-pole loop broken between a 1 kOhm driver and a 10 kOhm load")
    gain, output_ohm, load = driver_and_load()
    a, b, current = injected(gain, output_ohm, load)
    zero = np.zeros_like(a)
    loop = loopgain.loop_gain([a, zero, b, zero], [current, zero])
    assert np.allclose(loop, gain * load / (output_ohm + load), rtol=1e-9)
    found = loopgain.margins(FREQUENCY, loop)
    ugf, pm = exact_margin(gain, output_ohm, load)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.pm_deg == pytest.approx(pm, abs=0.5)
    assert 30 < pm < 80


def test_differential_loop_reads_the_same():
    print("checking antiphase injection on both sides of a differential loop")
    gain, output_ohm, load = driver_and_load(load_farad=20e-15)
    a, b, current = injected(gain, output_ohm, load)
    loop = loopgain.loop_gain([a, -a, b, -b], [current, -current])
    assert np.allclose(loop, gain * load / (output_ohm + load), rtol=1e-9)


def crossing_gain(first_phase, second_phase):
    """Gain that falls through 0 dB at 1 MHz and again at 100 MHz, with set phases there."""
    logs = np.log10(FREQUENCY)
    magnitude = np.interp(logs, [5, 6.5, 7.5, 9, 10], [20, -10, 10, -20, -30])
    phase = np.where(logs < 7, first_phase, second_phase)
    phase = np.where(logs < 5.5, 0.0, phase)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases", [(-150.0, -120.0), (-120.0, -150.0)])
def test_least_margin_over_every_crossing(phases):
    print(f"checking two unity-gain crossings with phases {phases}")
    found = loopgain.margins(FREQUENCY, crossing_gain(*phases))
    assert found.pm_deg == pytest.approx(30.0, abs=0.01)
    assert found.ugf_hz == pytest.approx(1e8, rel=1e-3)


def test_loop_below_unity_fails():
    with pytest.raises(loopgain.LoopError, match="no unity-gain"):
        loopgain.margins(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))


def test_positive_feedback_fails():
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margins(FREQUENCY, -100 / (1 + 1j * FREQUENCY / 1e6))


def write_op(path, outputs, vcm):
    values = [*outputs, vcm]
    path.write_text(" ".join(f"1 {value}" for value in values) + "\n")


def test_operating_point_check(tmp_path):
    print("checking the 50 mV operating-point window")
    write_op(tmp_path / "nominal_op.txt", [0.91, 0.89, 0.93], 0.9)
    assert loopgain.check_operating_point(tmp_path / "nominal_op.txt") == pytest.approx(0.03)
    write_op(tmp_path / "bad_op.txt", [0.91, 0.96], 0.9)
    with pytest.raises(loopgain.LoopError, match="60 mV from VCM"):
        loopgain.check_operating_point(tmp_path / "bad_op.txt")


def test_missing_or_garbled_data_fails(tmp_path, capsys):
    with pytest.raises(loopgain.LoopError, match="no AC data"):
        loopgain.read_complex(tmp_path / "absent.txt", 2)
    (tmp_path / "garbled.txt").write_text("1e6 0.5 nan-ish\n")
    with pytest.raises(loopgain.LoopError, match="not a table"):
        loopgain.read_complex(tmp_path / "garbled.txt", 1)
    assert loopgain.main(["nominal:int1", "--folder", str(tmp_path)]) == 1
    assert "no operating point" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed names of a whole run folder")
    gain, output_ohm, load = driver_and_load()
    a, b, current = injected(gain, output_ohm, load)

    def columns(vectors):
        return np.column_stack([part for vector in vectors for part in (FREQUENCY, vector.real, vector.imag)])

    np.savetxt(tmp_path / "low_cm_int1_v.txt", columns([a, -a, b, -b]))
    np.savetxt(tmp_path / "low_cm_int1_i.txt", columns([current, -current]))
    np.savetxt(tmp_path / "low_cm_int1_cmfb1_v.txt", columns([a, b]))
    np.savetxt(tmp_path / "low_cm_int1_cmfb1_i.txt", columns([current]))
    write_op(tmp_path / "low_cm_op.txt", [0.9, 0.9], 0.9)
    assert loopgain.main(["low_cm:int1,int1_cmfb1", "--folder", str(tmp_path)]) == 1
    assert "no input common mode" in capsys.readouterr().err
    write_input(tmp_path / "low_cm_input.txt", -0.05)
    assert loopgain.main(["low_cm:int1,int1_cmfb1", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "int1_low_cm_ugf_mhz = " in printed and "int1_cmfb1_low_cm_pm_deg = " in printed
    assert "inputs -50.0 mV from VCM" in printed


OPAMP_NETLIST = """* cells
.subckt thimod_opamp inp inn outp outn vcm ibias pd vdd vss
xm3a stage1_n cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 nf=5
xm3b stage1_p cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 nf=5
xmc1d cmfb1_gate cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.75 nf=2
xmsw_cmfb1 cmfb1_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
X7 vdd cmfb2_gate outp vdd
+ sky130_fd_pr__pfet_01v8_lvt w=6 l=1
X8 outn cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1
X9 cmfb2_gate cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1
C1 cmfb2_gate vss 1.5f
.ends
"""

TOP_NETLIST = """.subckt thimod_modulator vinp vinn clk pd dout doutb vdd vss
xamp1 x1p x1n y1p y1n vcm ibias1 pd vdd vss thimod_opamp
xr2_p y1p x2p vss sky130_fd_pr__res_high_po w=0.69 l=66.83
xamp2 x2p x2n y2p y2n vcm ibias2 pd vdd vss thimod_opamp
.ends thimod_modulator
"""


def test_common_mode_cut_moves_only_the_driven_gates():
    print("cutting both common-mode loops of a schematic and an extracted-style netlist")
    cut = loopgain.cut_common_mode_loops(OPAMP_NETLIST)
    assert "xm3a stage1_n cmfb1_load vdd vdd" in cut and "xm3b stage1_p cmfb1_load vdd vdd" in cut
    assert "xmc1d cmfb1_gate cmfb1_gate vdd vdd" in cut
    assert "xmsw_cmfb1 cmfb1_gate pdb" in cut
    assert "X7 vdd cmfb2_load outp vdd sky130_fd_pr__pfet_01v8_lvt" in cut and "X8 outn cmfb2_load vdd" in cut
    assert "X9 cmfb2_gate cmfb2_gate" in cut and "C1 cmfb2_gate vss 1.5f" in cut


def test_common_mode_cut_refuses_an_unlabelled_net():
    with pytest.raises(loopgain.LoopError, match="cmfb2_gate drives 0 gates"):
        loopgain.cut_common_mode_loops(OPAMP_NETLIST.replace("cmfb2_gate", "net17"))
    with pytest.raises(loopgain.LoopError, match="no subcircuit thimod_opamp"):
        loopgain.cut_common_mode_loops(TOP_NETLIST)


def test_integrator_cut_renames_the_outputs():
    print("cutting the integrator loops of the top level")
    cut = loopgain.cut_integrator_loops(TOP_NETLIST)
    assert "xamp1 x1p x1n y1p_amp y1n_amp vcm" in cut and "xamp2 x2p x2n y2p_amp y2n_amp vcm" in cut
    assert "xr2_p y1p x2p" in cut
    with pytest.raises(loopgain.LoopError, match="not y1p, y1n, y2p and y2n"):
        loopgain.cut_integrator_loops(TOP_NETLIST.replace("x2p x2n y2p y2n", "x2p x2n y3p y3n"))


def test_bench_deck_takes_the_run_netlists(tmp_path):
    deck = tmp_path / "benches" / "probe.sp"
    deck.parent.mkdir()
    (deck.parent / "harness.spice").write_text("* harness\n")
    deck.write_text("Probe deck\n.lib /kit/models.lib tt\n.include ../cells/thimod_opamp.spice\n.include ../cells/thimod_modulator.spice\n.include harness.spice\n.end\n")
    written = loopgain.bench_deck(deck, "/run/header.spice", "cells/thimod_modulator.spice").splitlines()
    assert written[0] == "Probe deck"
    assert written[1:5] == [".include /run/header.spice", ".include cells_cut.spice", ".include top_cut.spice", f".include {(deck.parent / 'harness.spice').resolve()}"]
    with pytest.raises(loopgain.LoopError, match="no bench deck"):
        loopgain.bench_deck(tmp_path / "absent.sp", "/run/header.spice", "cells/thimod_modulator.spice")


def test_bench_deck_leaves_the_supply_to_the_header(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("Probe deck\n.lib /kit/models.lib tt\n.param vdd=1.8\n.param period=10n\n.include cells/thimod_modulator.spice\n.end\n")
    written = loopgain.bench_deck(deck, "/run/header.spice", "cells/thimod_modulator.spice").splitlines()
    assert ".param vdd=1.8" not in written
    assert ".param period=10n" in written


def resonant_loops(damping):
    """A loop with a lightly damped pole pair near 1 MHz, in the right half-plane (damping < 0) or the left."""
    s = 2j * np.pi * FREQUENCY
    resonance = 2 * np.pi * 1e6
    pair = resonance**2 / (s**2 + 2 * damping * resonance * s + resonance**2)
    stable_pair = resonance**2 / (s**2 + 0.1 * resonance * s + resonance**2)
    rest = 30 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 80e6)))
    return rest * pair / stable_pair, rest


def test_a_right_half_plane_resonance_is_refused():
    print("checking a loop whose phase climbs 180 degrees through a resonance before its crossing")
    climbing, rest = resonant_loops(-0.05)
    # the crossing alone would read the same margin as the loop without the resonance
    assert 0 < loopgain.margins(FREQUENCY, rest).pm_deg < 180
    with pytest.raises(loopgain.LoopError, match="passes 180 degrees at 1.0.e\\+06 Hz.*right-half-plane poles"):
        loopgain.margins(FREQUENCY, climbing)


def test_a_damped_resonance_reads_its_crossing():
    print("checking a loop whose phase dips through a damped resonance but stays short of 180 degrees")
    dipping, rest = resonant_loops(0.3)
    found = loopgain.margins(FREQUENCY, dipping)
    assert found.pm_deg == pytest.approx(loopgain.margins(FREQUENCY, rest).pm_deg, abs=2.0)


def test_a_phase_past_180_below_0_db_is_not_refused():
    print("checking that a phase past 180 degrees where the gain is below 0 dB does not count")
    logs = np.log10(FREQUENCY)
    magnitude = np.interp(logs, [5, 6.5, 7.5, 9, 10], [20, -10, 10, -20, -30])
    phase = np.where((logs > 6.6) & (logs < 6.9), -200.0, -120.0)
    phase = np.where(logs < 5.5, 0.0, phase)
    gain = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    assert loopgain.margins(FREQUENCY, gain).pm_deg == pytest.approx(60.0, abs=0.01)


def write_input(path, offset, vcm=0.9):
    path.write_text(f"1 {vcm + offset - 0.001} 1 {vcm + offset + 0.001} 1 {vcm}\n")


def test_input_common_mode_check(tmp_path):
    print("checking op-amp 1's input common mode against each setting's target")
    write_input(tmp_path / "low_cm_input.txt", -0.0495)
    assert loopgain.check_input_common_mode(tmp_path / "low_cm_input.txt", -0.05) == pytest.approx(-0.0495)
    write_input(tmp_path / "low_cm_input.txt", -0.033)
    with pytest.raises(loopgain.LoopError, match="inputs sit -33.0 mV from VCM"):
        loopgain.check_input_common_mode(tmp_path / "low_cm_input.txt", -0.05)
    with pytest.raises(loopgain.LoopError, match="no input common mode"):
        loopgain.check_input_common_mode(tmp_path / "high_cm_input.txt", 0.05)
