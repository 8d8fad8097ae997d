import subprocess

import pytest
from conftest import CASES

from enkflip import MeasurementError
from enkflip import logic

KNOWN = (CASES / "logic_two_failures.txt").read_text()


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "logic"], cwd=logic.ROOT, check=True, stdout=subprocess.DEVNULL)
    assert logic.BINARY.is_file(), "make logic did not build the bench"


def test_flip_cal_passes_the_logic_bench(built, tmp_path):
    failures, events = logic.run(tmp_path)
    assert failures == 0, (tmp_path / "logic.log").read_text()
    assert set(events) == set(logic.CHECKS)


def test_parse_known_answer():
    failures, events = logic.parse(KNOWN)
    assert failures == 2
    assert events["restart_chain"] == 8
    assert events["start"] == 78
    assert events["enable"] == 1
    assert events["restart_no_progress"] == 12
    assert len(events) == len(logic.CHECKS)


@pytest.mark.parametrize("old, new", [
    ("failures = 2\n", ""),
    ("failures = 2\n", "failures = 3\n"),
    ("failures = 2\n", "failures = two\n"),
    ("events_restart_chain = 8\n", ""),
    ("events_restart_chain = 8\n", "events_restart_chain = 0\n"),
    ("events_restart_chain = 8\n", "events_restart_chain = 8.5\n"),
    ("events_restart_chain = 8\n", "events_restart_chain = 8\nevents_restart_chain = 8\n"),
    ("events_enable = 1\n", "events_enable = 1\nevents_reset = 1\n"),
    ("FAIL step_widen_pzn_high at", "FAIL step_widen at"),
    ("FAIL step_widen_pzn_high at 412200.5 us:", "FAIL step_widen_pzn_high at 412200.5:"),
    ("- model/logic_tb.sv:560: Verilog $finish", "%Warning: model/logic_tb.sv:560: something"),
    ("events_code = 93\n", "events_code = 93\nSegmentation fault\n"),
])
def test_parse_rejects_garbled_output(old, new):
    assert old in KNOWN
    with pytest.raises(MeasurementError):
        logic.parse(KNOWN.replace(old, new))


def test_a_check_that_saw_nothing_is_a_failure_of_its_own():
    seen_nothing = KNOWN.replace("events_restart_chain = 8\n", "events_restart_chain = 0\n").replace(
        "failures = 2\n", "FAIL restart_chain at 560000.0 us: no event seen\nfailures = 3\n")
    failures, events = logic.parse(seen_nothing)
    assert failures == 3
    assert events["restart_chain"] == 0
    # the failure line must name the check that saw nothing
    with pytest.raises(MeasurementError, match="restart_chain"):
        logic.parse(seen_nothing.replace("FAIL restart_chain at 560000.0", "FAIL enable at 560000.0"))


def test_parse_rejects_empty_output():
    with pytest.raises(MeasurementError, match="failures"):
        logic.parse("")


def test_missing_binary_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make logic"):
        logic.run(tmp_path, tmp_path / "absent" / "logic_tb")


def test_crash_fails(tmp_path):
    with pytest.raises(MeasurementError, match="exit 1"):
        logic.run(tmp_path, "/bin/false")
