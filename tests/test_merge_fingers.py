import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith(("X", "C"))]


def test_fingers_merge_and_other_devices_stay(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(target))
    lines = devices(target)
    fets = [words for words in lines if len(words) > 5 and "fet" in words[5]]
    assert len(fets) == 1
    assert "nf=3" in fets[0] and "w=3" in fets[0]
    # a flipped finger's source area lands on the merged device's drain, and a perimeter in k is read
    assert "ad=0.87" in fets[0] and "as=119.986" in fets[0] and "ps=1086.45" in fets[0]
    assert any("sky130_fd_pr__res_high_po_0p35" in words for words in lines)
    assert any("sky130_fd_pr__diode_pw2nd_05v5" in words for words in lines)
    assert any("sky130_fd_pr__cap_mim_m3_1" in words for words in lines)
    assert sum(words[0].startswith("C") for words in lines) == 4
    assert "every capacitor kept" in target.read_text().splitlines()[0]


def test_small_capacitors_dropped(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(target), 0.1)
    caps = [words for words in devices(target) if words[0].startswith("C")]
    assert [words[0] for words in caps] == ["C0", "C3"]
    assert "96.6% of the capacitance kept" in target.read_text().splitlines()[0]


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.number("3x")
    assert merge_fingers.number("1.08129k") == pytest.approx(1081.29)
