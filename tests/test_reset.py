import shutil
import subprocess

import pytest

from conftest import CASES
from enkflip import MeasurementError
from enkflip.reset import DESIGN, run, unknown_bits


def patched_copy(folder, patch):
    """rtl/flip_cal.sv copied into folder with a deliberate test bug applied."""
    (folder / "rtl").mkdir()
    shutil.copy(DESIGN, folder / "rtl" / "flip_cal.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    return folder / "rtl" / "flip_cal.sv"


def test_flip_cal_resets_every_output(tmp_path):
    assert run(tmp_path) == 0


def test_register_left_out_of_reset_is_counted(tmp_path):
    # cmp_en unknown at the check right after reset, after 4 edges in reset and 400 after release
    design = patched_copy(tmp_path, CASES / "flip_cal_cmp_en_unreset.patch")
    assert run(tmp_path / "reset", design) == 405


def test_count_read_from_output():
    assert unknown_bits((CASES / "reset_broken.txt").read_text()) == 405


@pytest.mark.parametrize("case", ["reset_garbled.txt", "reset_no_total.txt", "reset_disagrees.txt"])
def test_bad_output_raises(case):
    with pytest.raises(MeasurementError):
        unknown_bits((CASES / case).read_text())


def test_empty_output_raises():
    with pytest.raises(MeasurementError):
        unknown_bits("")


def test_compile_error_raises(tmp_path):
    with pytest.raises(MeasurementError):
        run(tmp_path, CASES / "reset_broken.txt")
