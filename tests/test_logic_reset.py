import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def reset_test(tmp_path, design, status=0):
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/seq_reset_tb.sv"), str(design)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stdout
    return re.findall(r"^unknowns = (\d+)$", result.stdout, re.MULTILINE), result.stdout


def test_sequencer_has_no_unknown_output(tmp_path):
    found, output = reset_test(tmp_path, ROOT / "rtl/bruma_seq.sv")
    assert found == ["0"], output
    assert "481 samples" in output


def variant(tmp_path, old, new):
    """The sequencer with one line changed, written beside the test's image."""
    text = (ROOT / "rtl/bruma_seq.sv").read_text()
    assert text.count(old) == 1
    design = tmp_path / "bruma_seq.sv"
    design.write_text(text.replace(old, new))
    return design


def test_output_left_out_of_the_reset_is_counted(tmp_path):
    design = variant(tmp_path, "      ready <= 1'b0;\n", "")
    found, output = reset_test(tmp_path, design)
    # READY stays unknown from the reset until the third clock after EN rises
    assert len(found) == 1 and 10 <= int(found[0]) <= 20, output


def test_ready_that_never_rises_gives_no_figure(tmp_path):
    design = variant(tmp_path, "ready <= settled && count >= COUNT_BITS'(READY_AT);", "ready <= 1'b0;")
    found, output = reset_test(tmp_path, design, status=1)
    assert found == [], output
    assert "READY never rose" in output


def test_ready_that_ignores_vgood_is_named(tmp_path):
    design = variant(tmp_path, "assign good_rst_n = arst_n & vgood;", "assign good_rst_n = arst_n;")
    found, output = reset_test(tmp_path, design)
    assert found == ["0"], output
    assert "READY still high with VGOOD low" in output
