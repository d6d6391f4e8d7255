"""The whole-macro decks' copy of bruma_ldo differs from the cell only by its IBL probe."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def netlist(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_probe_copy_matches_cell():
    cell = netlist(ROOT / "cells/bruma_ldo.spice")
    copy = [line for line in netlist(ROOT / "benches/bruma_ldo_probe.inc") if line[0] != "VIBL"]
    copy = [[word if word != "IBL_CORE" else "IBL" for word in line] for line in copy]
    assert copy == cell


def test_probe_is_a_zero_volt_source_on_ibl():
    lines = [line for line in netlist(ROOT / "benches/bruma_ldo_probe.inc") if line[0] == "VIBL"]
    assert lines == [["VIBL", "IBL_CORE", "IBL", "DC", "0"]]


def test_macro_decks_use_the_copy():
    for deck in ("wake", "iq", "pd", "porwake", "ramp", "brownout"):
        text = (ROOT / f"benches/{deck}.sp").read_text()
        assert "benches/bruma_ldo_probe.inc" in text and "cells/bruma_ldo.spice" not in text, deck
        assert "@m." not in text, deck


def test_loop_bench_copy_matches_pass_device():
    def sizes(path, name):
        lines = [line for line in netlist(path) if line[0] == name]
        assert len(lines) == 1, (path, name)
        return lines[0][5:]

    assert sizes(ROOT / "benches/loop.sp", "XMPC") == sizes(ROOT / "cells/bruma_pass.spice", "XMP")
