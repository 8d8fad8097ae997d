import re
import shutil
import subprocess
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "flip_cal.sv"
BENCH = ROOT / "rtl" / "tb" / "flip_cal_reset_tb.sv"
BIT = re.compile(r"^unknown (\S+): (\d+) in reset, (\d+) after release$")
TOTAL = re.compile(r"^reset_unknown = (\d+)$")


def unknown_bits(output):
    """The count of unknown output bits that the reset testbench printed, checked against its own lines."""
    total = None
    listed = 0
    for line in output.splitlines():
        if not line.strip():
            continue
        found = BIT.match(line)
        if found:
            listed += int(found[2]) + int(found[3])
            continue
        found = TOTAL.match(line)
        if found and total is None:
            total = int(found[1])
            continue
        raise MeasurementError(f"the reset testbench printed an unexpected line: {line!r}")

    if total is None:
        raise MeasurementError("the reset testbench printed no reset_unknown line")
    if total != listed:
        raise MeasurementError(f"reset_unknown = {total}, but the bits listed add up to {listed}")
    return total


def run(folder, design=DESIGN):
    """Compile and run the reset testbench on design in folder, and return its count."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasurementError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "flip_cal_reset.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(design), str(BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed on {design}: {compiled.stderr.strip()[:800]}")

    ran = subprocess.run(["vvp", "-n", image.name], cwd=folder, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    (folder / "flip_cal_reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp exited with {ran.returncode}: {ran.stderr.strip()[:800]}")
    return unknown_bits(ran.stdout)
