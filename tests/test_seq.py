import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_power_on_reset_clears_a_locked_state(tmp_path):
    image = tmp_path / "powerup.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/seq_powerup_tb.sv"),
                    str(ROOT / "rtl/bruma_seq.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=60)
    found = re.findall(r"^seq_powerup failures = (\d+)$", result.stdout, re.MULTILINE)
    assert found == ["0"], result.stdout
