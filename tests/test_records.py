"""Carrier sweep record tests"""

import pytest

from thimod import records


def test_verdict_against_limit_and_aim():
    assert records.verdict(16.666, records.LIMIT_MHZ) == "pass"
    assert records.verdict(16.667, records.LIMIT_MHZ) == "miss"
    assert records.verdict(10.2, records.LIMIT_MHZ) == "pass"
    assert records.verdict(10.2, records.AIM_MHZ) == "miss"
    assert records.verdict(9.99, records.LIMIT_MHZ) == "miss"


def test_carrier_is_read_from_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text("counting rising edges over clocks 100 to 400\ncarrier_mhz = 12.4138\n")
    assert records.carrier_of(tmp_path) == pytest.approx(12.4138)


@pytest.mark.parametrize("text", [None, "error: sample 12 of dout.txt is 0.810 V, not a logic level\n", "carrier_mhz = \n"])
def test_run_without_carrier_fails(tmp_path, text):
    print(f"post log {text!r}")
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises(records.RecordError, match="no (post.log|carrier_mhz)"):
        records.carrier_of(tmp_path)


def test_garbled_jobs_fail(capsys):
    with pytest.raises(SystemExit) as stop:
        records.main(["carrier-starts", "--jobs", "8"])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err
