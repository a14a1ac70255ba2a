import importlib.util
import sys

import pytest

from conftest import CASES, ROOT

CASE = CASES / "top_wires"

spec = importlib.util.spec_from_file_location("top_wires", ROOT / "tools" / "top_wires.py")
top_wires = importlib.util.module_from_spec(spec)
sys.modules["top_wires"] = top_wires
spec.loader.exec_module(top_wires)


def loads(channel="channel.spice", top="top.spice"):
    blocks = {"block": CASE / "block.spice", "other": CASE / "other.spice"}
    return top_wires.wire_loads(CASE / channel, blocks, CASE / top)


def test_known_loads():
    result, notes = loads()
    # mid: 0.5 + 3 + 2 + 4 + 10 in the channel, 2 + 0.5 + 3 from block and 4 from other
    assert result["mid"] == pytest.approx(10e-15)
    # vc joins other's q and r, so their 7 fF is one net's and loads nothing
    assert result["vc"] == pytest.approx(2.5e-15)
    assert notes == []


def test_less_in_the_channel_is_noted(tmp_path):
    text = (CASE / "channel.spice").read_text().replace("C6 mid vss 10f\n", "").replace("C4 mid vss 4f\n", "")
    (tmp_path / "channel.spice").write_text(text)
    blocks = {"block": CASE / "block.spice", "other": CASE / "other.spice"}
    result, notes = top_wires.wire_loads(tmp_path / "channel.spice", blocks, CASE / "top.spice")
    assert "mid" in notes[0] and "mid" not in result


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(top_wires.WireError, match="does not exist"):
        top_wires.wire_loads(tmp_path / "absent.spice", {"block": CASE / "block.spice"}, CASE / "top.spice")


def test_garbled_capacitor_fails(tmp_path):
    (tmp_path / "channel.spice").write_text(".subckt centroid in vc vss\nC0 in vss 1x\n.ends\n")
    blocks = {"block": CASE / "block.spice", "other": CASE / "other.spice"}
    with pytest.raises(top_wires.WireError, match="not a number"):
        top_wires.wire_loads(tmp_path / "channel.spice", blocks, CASE / "top.spice")


def test_block_without_extraction_fails():
    with pytest.raises(top_wires.WireError, match="no extraction"):
        top_wires.wire_loads(CASE / "channel.spice", {"block": CASE / "block.spice"}, CASE / "top.spice")
