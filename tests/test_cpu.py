"""CPU summary tests"""

import pytest

from thimod import cpu


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_decks_and_model_python_are_summed_once(tmp_path, capsys):
    print("summing a made-up run folder")
    write(tmp_path / "spec/idle/tt/run.log", "Total analysis time (seconds) = 100.5\n")
    write(tmp_path / "spec/idle/slow/run.log", "Total analysis time (seconds) = 150.0\n")
    model = tmp_path / "spec/model/tt"
    write(model / "idle_state.log", "Total analysis time (seconds) = 90\n")
    write(model / "integrators.log", "Total analysis time (seconds) = 10\n")
    write(model / "command.log", "  Total analysis time (seconds) = 90\n  Total analysis time (seconds) = 10\npython_cpu_s = 40.0\n")
    table = cpu.collect(tmp_path)
    assert table == {"idle": [2, pytest.approx(250.5)], "model": [1, pytest.approx(140.0)]}
    assert cpu.main([str(tmp_path)]) == 0
    assert "total_cpu_min = 6.5" in capsys.readouterr().out


def test_a_folder_without_logs_fails(tmp_path, capsys):
    write(tmp_path / "spec/idle/tt/run.log", "no time here\n")
    assert cpu.main([str(tmp_path)]) == 1
    assert "no bench log" in capsys.readouterr().err
    assert cpu.main([str(tmp_path / "absent")]) == 1


def test_the_models_own_count_replaces_its_decks_times(tmp_path):
    print("summing a model run that counts its simulators' CPU")
    model = tmp_path / "spec/model/tt"
    write(model / "comparator_delay.log", "Total analysis time (seconds) = 5\n")
    write(model / "idle_state.log", "Total analysis time (seconds) = 90\n")
    write(model / "command.log", "  Total analysis time (seconds) = 90\npython_cpu_s = 20.0\nngspice_cpu_s = 120.5\n")
    assert cpu.collect(tmp_path) == {"model": [1, pytest.approx(140.5)]}


def test_a_simulator_log_without_its_time_fails_the_sum(tmp_path, capsys):
    print("a deck's log that ends before ngspice reports its time")
    write(tmp_path / "spec/idle/tt/run.log", "Total analysis time (seconds) = 100.5\n")
    write(tmp_path / "spec/idle/slow/run.sp", "* deck\n")
    write(tmp_path / "spec/idle/slow/run.log", "Circuit: * run at slow\nError: no convergence\n")
    with pytest.raises(ValueError, match="no analysis time"):
        cpu.collect(tmp_path)
    assert cpu.main([str(tmp_path)]) == 1
    assert "slow/run.log" in capsys.readouterr().err


def test_logs_of_scripts_are_not_simulations(tmp_path):
    print("a post script's log and a logic bench's log beside a counted deck")
    write(tmp_path / "spec/idle/tt/run.sp", "* deck\n")
    write(tmp_path / "spec/idle/tt/run.log", "Total analysis time (seconds) = 90\n")
    write(tmp_path / "spec/idle/tt/post.log", "carrier_mhz = 12.8\n")
    write(tmp_path / "spec/decimator/tt/command.log", "decimator_bench = 0\n")
    assert cpu.collect(tmp_path) == {"idle": [1, pytest.approx(90.0)]}
