"""Tests of the probe deck's construction."""

import re
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

import probe  # noqa: E402


def built(tmp_path):
    for cell in probe.CELLS:
        (tmp_path / "xschem").mkdir(exist_ok=True)
        (tmp_path / "xschem" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ota_merged.spice").write_text(".subckt ota\n.ends\n")
    return tmp_path


def test_deck_is_the_offset_deck_cut_to_3_us(tmp_path):
    print("the probe runs the offset deck to 3 us at tt on the built netlists, and writes no waveform")
    text = probe.deck(built(tmp_path))
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 1n 3u 0 10n uic"]
    assert "wrdata" not in text
    assert "mos_tt" in text and ".temp 27" in text and ".param vdd=3.3" in text
    for cell in probe.CELLS:
        assert f"{tmp_path}/xschem/{cell}.spice" in text
    assert f"{tmp_path}/extracted/ota_merged.spice" in text
    assert not re.search(r"(?m)^\.include (benches|spice)/", text)


def test_deck_fails_without_a_netlist(tmp_path):
    print("a missing cell netlist must fail")
    folder = built(tmp_path)
    (folder / "xschem" / "clkgen.spice").unlink()
    with pytest.raises(probe.ProbeError):
        probe.deck(folder)
