import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_known_answers(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/iadc_logic.sv"),
                    str(ROOT / "tests/rtl/tb_iadc_logic.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", output)
    assert summary, output
    assert int(summary[2]) == 0 and int(summary[1]) > 0, output
