import pytest

from thimod import crossed

OUTPUT = """startup ss_cold_low_rc temp=-40.0: slow_ramp_us=0, fast_ramp_us=0.41
row startup_slow_ramp, met on the schematic: 0 us (at most 10) at ss_cold_low_rc temp=-40.0
row startup_fast_ramp, not met on the schematic: 12.5 us (at most 10) at ss_cold_low_rc temp=-40.0
row startup_power_down_release, not measured: 1 of 1 runs gave no value
Not a sign-off.
"""


def test_rows_are_read_with_their_verdicts():
    print("reading a signoff sim transcript")
    rows = crossed.parse(OUTPUT, "startup", "ss_cold_low_rc")
    assert [row[0] for row in rows] == ["startup_slow_ramp", "startup_fast_ramp", "startup_power_down_release"]
    assert rows[0][1:4] == ("met on the schematic", "0", "us")
    assert rows[1][1:4] == ("not met on the schematic", "12.5", "us")
    assert rows[2][1:4] == ("not measured", "", "")


def test_a_run_without_rows_fails():
    with pytest.raises(crossed.RecordError, match="judged no row"):
        crossed.parse("error: no such bench\n", "startup", "tt_low_rc")


def test_bad_arguments_fail(tmp_path, capsys):
    assert crossed.main(["--config", str(tmp_path / "absent.toml")]) == 1
    assert "no configuration" in capsys.readouterr().err
