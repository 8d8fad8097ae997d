import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_flip_cal_directed_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/flip_cal.sv", "rtl/tb/flip_cal_tb.sv"],
                   cwd=ROOT, check=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    found = re.search(r"^failures = (\d+)$", output, re.M)
    assert found, output
    assert found[1] == "0", output
