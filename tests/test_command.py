import pytest

from baoweave_bench.command import command_deck, replaced_lines, run_deck
from baoweave_bench.tone import MeasureError

TEXT = "deck\n.param notch=0\n.control\n  print all > a.txt\n.endc\n"


def test_replaced_line_keeps_its_indent():
    text = replaced_lines(TEXT, {"print all > a.txt": "let x = 1\nprint x > a.txt"}, "deck")
    assert text.splitlines()[3:5] == ["  let x = 1", "  print x > a.txt"]
    assert replaced_lines(TEXT, {".param notch=0": ".param notch=1"}, "deck").splitlines()[1] == ".param notch=1"


@pytest.mark.parametrize("old", [".param notch=2", ".param notch", "print all"])
def test_missing_or_partial_line_fails(old):
    with pytest.raises(MeasureError, match="no single line"):
        replaced_lines(TEXT, {old: "x"}, "deck")


def test_doubled_line_fails():
    with pytest.raises(MeasureError, match="no single line"):
        replaced_lines(TEXT + ".param notch=0\n", {".param notch=0": "x"}, "deck")


def test_receiver_change_without_a_receiver_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain deck\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="includes no"):
        command_deck(deck, "/h.spice", "/c.spice", tmp_path, receiver={"a": "b"})
    assert command_deck(deck, "/h.spice", "/c.spice", tmp_path).splitlines()[1:3] == [
        ".include /h.spice", ".include /c.spice"]


FAKE_NGSPICE = """#!/bin/sh
# a stand-in for ngspice: KLU stops, Sparse finishes, and each run is counted
echo run >> runs.txt
if grep -q '^option klu$' "$2"; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 1.7e-07: trouble with d.xesd2.xdn'
  echo 'tran simulation(s) aborted'
else
  echo 'figure = 1'
fi
"""


def fake_ngspice(tmp_path, monkeypatch, script=FAKE_NGSPICE):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/c.spice")
    deck = tmp_path / "klu.sp"
    deck.write_text("klu deck\nR1 a 0 1k\n.control\noption klu\ntran 1n 10n\n.endc\n.end\n")
    return deck


def test_a_run_that_klu_stops_is_repeated_with_sparse(tmp_path, monkeypatch, capsys):
    deck = fake_ngspice(tmp_path, monkeypatch)
    text = run_deck(tmp_path / "run", deck)
    assert "figure = 1" in text
    assert (tmp_path / "run" / "runs.txt").read_text().count("run") == 2
    assert "option sparse" in (tmp_path / "run" / "klu.sp").read_text()
    assert "Timestep too small" in (tmp_path / "run" / "klu.klu.log").read_text()
    assert "repeated with Sparse" in capsys.readouterr().err


def test_a_sparse_run_that_stops_still_fails(tmp_path, monkeypatch):
    script = FAKE_NGSPICE.replace("if grep -q '^option klu$' \"$2\"; then", "if true; then")
    deck = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(MeasureError, match="aborted"):
        run_deck(tmp_path / "run", deck)
    assert (tmp_path / "run" / "runs.txt").read_text().count("run") == 2
