import json
import math
import re
from pathlib import Path

from . import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_ERRORS = "detailedroute__route__drc_errors"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(log, side):
    """The slack in ns that report_worst_slack printed for side max (setup) or min (hold)."""
    found = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasurementError(f"expected one 'worst slack {side}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise MeasurementError(f"worst slack {side} reads {found[0]!r}, which is no finite number")
    return float(found[0])


def worst(slacks):
    """The name and value of the least slack in a dict of named slacks."""
    if not slacks:
        raise MeasurementError("no slack was measured")
    name = min(slacks, key=slacks.get)
    return name, slacks[name]


def metric(path, key):
    """One figure of an ORFS metrics file."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is no JSON: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path} has no number under {key}")
    return value


def route_violations(metrics_path, report_path):
    """Detailed-routing DRC violations, from the router's metric and its marker report, which must agree."""
    count = metric(metrics_path, DRC_ERRORS)
    if count != int(count) or count < 0:
        raise MeasurementError(f"{DRC_ERRORS} is {count}, no count")
    markers = len(re.findall(r"(?m)^violation type:", read(report_path)))
    if markers != count:
        raise MeasurementError(f"{DRC_ERRORS} is {int(count)}, but {report_path} holds {markers} markers")
    return int(count)


def annotated_pins(log):
    """Pins whose activity came from the VCD; any pin left without one fails."""
    vcd = re.findall(r"(?m)^vcd\s+(\d+)\s*$", log)
    unannotated = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", log)
    if len(vcd) != 1 or len(unannotated) != 1:
        raise MeasurementError("the activity annotation report is missing or repeated")
    if int(vcd[0]) == 0 or int(unannotated[0]) != 0:
        raise MeasurementError(f"{vcd[0]} pins annotated from the VCD and {unannotated[0]} left without activity")
    return int(vcd[0])


def total_power(log):
    """Total power in W from the Total row of report_power."""
    rows = re.findall(r"(?m)^Total\s+(.*)$", log)
    if len(rows) != 1:
        raise MeasurementError(f"expected one Total row of report_power, found {len(rows)}")
    fields = rows[0].split()
    if len(fields) != 5 or not all(re.fullmatch(NUMBER, field) for field in fields[:4]) or fields[4] != "100.0%":
        raise MeasurementError(f"the Total row of report_power reads {rows[0]!r}")
    internal, switching, leakage, total = (float(field) for field in fields[:4])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=2e-3):
        raise MeasurementError(f"the Total row of report_power does not add up: {rows[0]!r}")
    return total
