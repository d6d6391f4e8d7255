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
    assert "404 samples" in output


def test_output_left_out_of_the_reset_is_counted(tmp_path):
    found, output = reset_test(tmp_path, ROOT / "tests/cases/logic_seq_ready_unreset.sv")
    # READY stays unknown from the reset until the third clock after EN rises
    assert len(found) == 1 and 10 <= int(found[0]) <= 20, output


def test_ready_that_never_rises_gives_no_figure(tmp_path):
    found, output = reset_test(tmp_path, ROOT / "tests/cases/logic_seq_ready_stuck.sv", status=1)
    assert found == [], output
    assert "READY never rose" in output
