"""Decimator bench parser tests"""

import pytest

from thimod import decimator_bench

CASE_TEXT = """case decimator_random: 3000 bits, 120 words to compare
mismatch decimator_random word 4: data 459 expected 643
failure decimator_random: word 5 came 24 clocks after the last
result decimator_random: words = 120 failures = 2
tests/decimator/thimod_decimator_tb.sv:76: $finish called at 30775000 (1ps)
"""

RESET_TEXT = """reset test: tests/cases/decimator_sine_m3dbfs.txt, reset at the start and after 1013 bits
reset test: first run gave 40 words
reset test: second run gave 80 words
result reset: words = 120 failures = 0 unknown = 17 samples = 3070
tests/decimator/thimod_decimator_reset_tb.sv:108: $finish called at 30705000 (1ps)
"""


def test_case_output_gives_words_and_failures():
    outcome = decimator_bench.parse_case(CASE_TEXT, "decimator_random")
    assert (outcome.words, outcome.failures) == (120, 2)


def test_reset_output_gives_unknown_bits():
    outcome = decimator_bench.parse_reset(RESET_TEXT)
    assert (outcome.words, outcome.failures, outcome.unknown) == (120, 0, 17)


@pytest.mark.parametrize("text, message", [
    (CASE_TEXT.replace("result decimator_random", "reslut decimator_random"), "unparsed line"),
    (CASE_TEXT + "result decimator_random: words = 120 failures = 0\n", "two result lines"),
    ("\n".join(CASE_TEXT.splitlines()[:2]), "no result line"),
    (CASE_TEXT.replace("words = 120", "words = 0"), "no words compared"),
    (CASE_TEXT.replace("result decimator_random", "result decimator_ones"), "names decimator_ones"),
    ("error: cannot open tests/cases/nothing.txt\n", "cannot open"),
    ("", "no case line"),
])
def test_garbled_case_output_fails(text, message):
    with pytest.raises(decimator_bench.BenchError, match=message):
        decimator_bench.parse_case(text, "decimator_random")


@pytest.mark.parametrize("text, message", [
    (RESET_TEXT.replace("unknown = 17", "unknown = x"), "unparsed line"),
    (RESET_TEXT.replace("samples = 3070", "samples = 0"), "no clock sampled"),
    (RESET_TEXT.replace("words = 120", "words = 0"), "no words compared"),
    (RESET_TEXT.replace("result reset", "reset test"), "no result line"),
    ("", "no result line"),
])
def test_garbled_reset_output_fails(text, message):
    with pytest.raises(decimator_bench.BenchError, match=message):
        decimator_bench.parse_reset(text)


def test_lint_findings_are_warnings_and_errors():
    text = "%Warning-UNUSEDSIGNAL: a.sv:20:45: Signal is not used: 'delay3'\n%Error: Exiting due to 1 warning(s)\n" \
           "- V e r i l a t i o n   R e p o r t: Verilator\n"
    assert len(decimator_bench.lint_findings(text)) == 2


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert decimator_bench.main([]) == 1
    assert "verilator is not on PATH" in capsys.readouterr().err


def test_missing_bitstream_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(decimator_bench, "CASES", tmp_path)
    print("running the bench with an empty cases folder")
    assert decimator_bench.main(["--case", "decimator_ones"]) == 1
    assert "no bitstream at" in capsys.readouterr().err
