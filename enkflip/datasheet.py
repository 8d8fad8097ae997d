"""Reads the datasheet's figures from the folder of one sign-off run.

The run's spec/values.csv holds one line a figure (columns row, where, value,
unit, netlist), where "where" is a corner, optionally followed by " vdd=RAIL"
(the rail VR in volts), " sample N" (a mismatch sample) or ", TEXT" (how the
figure was formed). Its spec/table.md gives each row's limit and status by the
row's description. doc/plot_datasheet.py draws and prints what these
functions return.
"""

import csv
import re
import tomllib

from enkflip import MeasurementError
from enkflip.model import number

CORNERS = ("typical", "slow", "fast")
# the power rows whose net power over Pavs the plot of power against VR shows
POWER_ROWS = ("net_power", "function_corners")
DEFAULT_RAIL = "3.0"

WHERE = re.compile(r"^(?P<corner>[a-z]+)(?: vdd=(?P<rail>[0-9.]+))?(?: sample (?P<sample>\d+))?(?:, (?P<how>.+))?$")
LIMIT = re.compile(r"^(?:at least (?P<low>-?[0-9.e+-]+))?(?:, )?(?:at most (?P<high>-?[0-9.e+-]+))?$")
# the netlist each row is simulated on, by row; signoff's own label of the run
# ("schematic" where any cell is simulated from its schematic, "configured"
# where every cell is as configured) must agree with it
SOURCE = {
    "extracted core": ("ad_offset", "bias_startup"),
    "schematic + extracted core": (
        "net_power", "flip_efficiency", "reverse_charge", "cold_start", "control_current", "net_power_stretch",
        "logic_power", "function_typical", "function_corners", "ad_stability", "charge_lost", "restart_cycles",
        "ad_mismatch_reverse", "ad_mismatch_pulses", "ad_phase_margin"),
    "schematic": ("zc_idle_leak", "zc_sign_errors"),
    "model, on block benches of schematic + extracted core": ("calibration", "model_expression"),
    "model against schematic + extracted core": ("model_agreement",),
    "model + RTL, Verilator; RTL, Icarus": ("logic_bench",),
    "RTL, Icarus": ("logic_reset",),
    "routed logic, OpenROAD": ("flow_violations", "flow_slack"),
}


def source_of(row, label):
    """The row's netlist as the datasheet names it, checked against signoff's label."""
    found = [source for source, names in SOURCE.items() if row in names]
    if len(found) != 1:
        raise MeasurementError(f"row {row}: no netlist is named for it")
    if (label == "schematic") != ("schematic" in found[0]):
        raise MeasurementError(f"row {row}: signoff simulated it on the {label} netlist, not the {found[0]}")
    return found[0]


def rows(path):
    """The lines of a CSV file as dictionaries; a missing or empty file fails."""
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with path.open() as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise MeasurementError(f"{path}: no rows")
    return found


def split_where(where):
    """(corner, rail, how) of a values.csv "where"; rail is the text of VR in volts, 3.0 where none is named."""
    found = WHERE.match(where or "")
    if not found or found["corner"] not in CORNERS:
        raise MeasurementError(f"values.csv: cannot read where {where!r}")
    return found["corner"], found["rail"] or DEFAULT_RAIL, found["how"]


def transistor_points(values):
    """Net power over Pavs of the power rows, by corner and then by VR in volts.

    Two lines at the same corner and rail that disagree fail, since the plot
    could show only one of them.
    """
    points = {corner: {} for corner in CORNERS}
    for row in values:
        if row.get("row") not in POWER_ROWS:
            continue
        corner, rail, _ = split_where(row.get("where"))
        volts = number(rail, f"rail of {row['where']}")
        value = number(row.get("value"), f"{row['row']} at {row['where']}")
        known = points[corner].get(volts)
        if known is not None and known != value:
            raise MeasurementError(f"{row['where']}: two figures, {known} and {value}")
        points[corner][volts] = value
    if not any(points.values()):
        raise MeasurementError("values.csv: no net power at any corner")
    return points


def cells(line):
    """The cells of a Markdown table line, where an escaped bar stays in its cell."""
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        raise MeasurementError(f"not a table line: {line}")
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def judged(text, source="table.md"):
    """Limit and status of each row, by its description, from a run's table.md."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    if not lines:
        raise MeasurementError(f"{source}: no table")
    header = cells(lines[0])
    wanted = ("Row", "Limit", "Status")
    if any(name not in header for name in wanted):
        raise MeasurementError(f"{source}: no {', '.join(wanted)} columns")
    found = {}
    for line in lines[1:]:
        if set(line.replace("|", "").strip()) <= set("-: "):
            continue
        parts = cells(line)
        if len(parts) != len(header):
            raise MeasurementError(f"{source}: a line of {len(parts)} cells: {line}")
        found[parts[header.index("Row")]] = {name: parts[header.index(name)] for name in wanted}
    return found


def worst(figures, limit):
    """The figure nearest to failing its limit ("at least A", "at most B", both, or "no limit")."""
    if not figures:
        raise MeasurementError("no figure to judge")
    if limit == "no limit":
        return None
    found = LIMIT.match(limit)
    if not found or not (found["low"] or found["high"]):
        raise MeasurementError(f"cannot read the limit {limit!r}")
    low = number(found["low"], "limit") if found["low"] else None
    high = number(found["high"], "limit") if found["high"] else None

    def beyond(value):
        return max(value - high if high is not None else float("-inf"),
                   low - value if low is not None else float("-inf"))

    return max(figures, key=beyond)


def descriptions(*config_texts):
    """Each row's description (its 'about', else its name) from configuration files."""
    described = {}
    for text in config_texts:
        for entry in tomllib.loads(text).get("spec", []):
            described[entry["name"]] = entry.get("about", entry["name"])
    return described


def figure_text(value):
    number_ = number(value, "figure")
    return f"{number_:.3g}" if abs(number_) >= 1e-3 or number_ == 0 else f"{number_:.2e}"


def shown(figures, limit, how=None):
    """One corner's cell: the figure, or the worst of several with their count, and how they were formed."""
    if len(figures) == 1:
        text = figure_text(figures[0])
    elif (picked := worst(figures, limit)) is None:
        text = f"{figure_text(min(figures))} to {figure_text(max(figures))} ({len(figures)} figures)"
    else:
        text = f"{figure_text(picked)} (worst of {len(figures)})"
    return f"{text}, {how}" if how else text


def table_lines(values, verdicts, described):
    """The datasheet's table: a line per row and rail with its figure at each corner."""
    lines = {}
    for row in values:
        corner, rail, how = split_where(row["where"])
        entry = lines.setdefault((row["row"], rail), {"unit": row["unit"], "labels": set(), "corners": {},
                                                       "how": {}})
        entry["how"].setdefault(corner, set()).add(how)
        entry["corners"].setdefault(corner, []).append(number(row["value"], f"{row['row']} at {row['where']}"))
        entry["labels"].add(row["netlist"])

    rails = {}
    for name, rail in lines:
        rails.setdefault(name, set()).add(rail)
    printed = ["| Row | Limit | Typical | Slow | Fast | Unit | Netlist | Status |",
               "|---|---|---|---|---|---|---|---|"]
    for (name, rail), entry in lines.items():
        about = described.get(name)
        if about is None:
            raise MeasurementError(f"values.csv: row {name} is in neither configuration")
        verdict = verdicts.get(about)
        if verdict is None:
            raise MeasurementError(f"table.md: no line for {about}")
        if len(entry["labels"]) != 1:
            raise MeasurementError(f"values.csv: row {name} on two netlists, {sorted(entry['labels'])}")
        source = source_of(name, entry["labels"].pop())
        title = about + (f" (VR = {rail} V)" if rail != DEFAULT_RAIL or len(rails[name]) > 1 else "")
        figures = []
        for corner in CORNERS:
            if corner not in entry["corners"]:
                figures.append("")
                continue
            how = entry["how"][corner]
            if len(how) != 1:
                raise MeasurementError(f"values.csv: row {name} at {corner} formed two ways, {sorted(map(str, how))}")
            figures.append(shown(entry["corners"][corner], verdict["Limit"], how.pop()))
        printed.append(f"| {title.replace('|', chr(92) + '|')} | {verdict['Limit']} | {' | '.join(figures)} | "
                       f"{entry['unit']} | {source} | {verdict['Status']} |")
    return printed
