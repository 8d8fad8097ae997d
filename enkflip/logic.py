import re
from pathlib import Path

from . import MeasurementError
from . import model

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "logic" / "logic_tb"
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"

CHECKS = ("start", "order_pzp_high", "order_pzn_high", "step_widen_pzp_high", "step_widen_pzn_high",
          "step_narrow_pzp_high", "step_narrow_pzn_high", "saturate_47", "saturate_16", "code", "load_between",
          "load_during", "restart_middle", "restart_timeout", "restart_chain", "restart_shortened",
          "restart_ringback", "restart_ringback_late", "restart_no_progress", "restart_disarm", "enable")

FAILURE = re.compile(r"^FAIL ([a-z0-9_]+) at (\d+\.\d) us: (.+)$")
EVENTS = re.compile(r"^events_([a-z0-9_]+) = (\S+)$")
TOTAL = re.compile(r"^failures = (\S+)$")
WHOLE = re.compile(r"^\d+$")


def whole(text, what):
    if not WHOLE.match(text):
        raise MeasurementError(f"{what}: {text!r} is not a whole number")
    return int(text)


def parse(text, source="logic bench output"):
    """The failure count and the events seen by each check; any other line fails."""
    failures, events, listed = None, {}, []
    for count, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or model.FINISH.match(line):
            continue

        found = FAILURE.match(line)
        if found:
            if found[1] not in CHECKS:
                raise MeasurementError(f"{source}: line {count} fails an unknown check {found[1]}")
            listed.append(line)
            continue

        found = EVENTS.match(line)
        if found:
            name = found[1]
            if name not in CHECKS:
                raise MeasurementError(f"{source}: line {count} counts an unknown check {name}")
            if name in events:
                raise MeasurementError(f"{source}: events_{name} is printed twice")
            events[name] = whole(found[2], f"{source}: events_{name}")
            continue

        found = TOTAL.match(line)
        if found and failures is None:
            failures = whole(found[1], f"{source}: failures")
            continue
        raise MeasurementError(f"{source}: line {count} is not a bench line: {line!r}")

    if failures is None:
        raise MeasurementError(f"{source}: no failures line")
    missing = [name for name in CHECKS if name not in events]
    if missing:
        raise MeasurementError(f"{source}: no events line for {', '.join(missing)}")
    # a check that saw nothing checked nothing: the bench must count it as a failure of its own
    unlisted = [name for name in CHECKS if events[name] == 0
                and not any(FAILURE.match(line)[1] == name and line.endswith(": no event seen") for line in listed)]
    if unlisted:
        raise MeasurementError(f"{source}: no event seen by {', '.join(unlisted)} and no failure for it")
    if failures != len(listed):
        raise MeasurementError(f"{source}: failures = {failures} but {len(listed)} FAIL lines")
    return failures, events


def run(folder, binary=BINARY):
    """One run of the logic bench in folder on the nominal parameters, with params.txt and logic.log kept there."""
    # the bench's whole output is parsed, so a stray line on standard error fails it too
    _, output = model.execute(binary, model.read_params(NOMINAL), folder, "logic")
    return parse(output, str(Path(folder) / "logic.log"))
