import pytest

from baoweave_bench.command import command_deck, replaced_lines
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
