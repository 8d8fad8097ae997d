"""Reads the datasheet's figures from the folder of one sign-off run.

The run's spec/values.csv holds one line a row, corner and rail (columns row,
where, value, unit, netlist, where "where" is CORNER or CORNER_vdd_RAIL), and
its spec/table.md gives each row's limit and status by the row's description.
doc/plot_datasheet.py draws and prints from what these functions return.
"""

import csv
import tomllib

from enkflip import MeasurementError

CORNERS = ("typical", "slow", "fast")
# the power rows whose net power over Pavs the plot of power against VR shows
POWER_ROWS = ("net_power", "function_corners")
DEFAULT_RAIL = 3.0


def rows(path):
    """The lines of a CSV file as dictionaries; a missing or empty file fails."""
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with path.open() as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise MeasurementError(f"{path}: no rows")
    return found


def number(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: {text!r} is not a number") from None


def split_where(where):
    """CORNER_vdd_RAIL into (CORNER, RAIL text); RAIL is empty where no rail is named."""
    corner, _, rail = where.partition("_vdd_")
    return corner, rail


def transistor_points(values):
    """Net power over Pavs of the power rows, by corner and then by VR in volts.

    A line without a rail is at VR = 3.0 V; two lines at the same corner and
    rail that disagree fail, since the plot could show only one of them.
    """
    points = {corner: {} for corner in CORNERS}
    for row in values:
        if row.get("row") not in POWER_ROWS:
            continue
        corner, rail = split_where(row.get("where", ""))
        if corner not in points:
            continue
        volts = number(rail, f"rail of {row['where']}") if rail else DEFAULT_RAIL
        value = number(row.get("value"), f"{row['row']} at {row['where']}")
        known = points[corner].get(volts)
        if known is not None and known != value:
            raise MeasurementError(f"{row['where']}: two figures, {known} and {value}")
        points[corner][volts] = value
    if not any(points.values()):
        raise MeasurementError("values.csv: no net power at any corner")
    return points


def judged(text, source="table.md"):
    """Limit and status of each row, by its description, from a run's table.md."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    if not lines:
        raise MeasurementError(f"{source}: no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    wanted = ("Row", "Limit", "Status")
    if any(name not in header for name in wanted):
        raise MeasurementError(f"{source}: no {', '.join(wanted)} columns")
    found = {}
    for line in lines[1:]:
        if set(line.replace("|", "").strip()) <= set("-: "):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{source}: a line of {len(cells)} cells: {line}")
        found[cells[header.index("Row")]] = {name: cells[header.index(name)] for name in wanted}
    return found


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


def table_lines(values, verdicts, described):
    """The datasheet's table: a line per row and rail with its figure at each corner."""
    lines = {}
    for row in values:
        corner, rail = split_where(row["where"])
        if corner not in CORNERS:
            raise MeasurementError(f"values.csv: unknown corner in {row['where']}")
        entry = lines.setdefault((row["row"], rail), {"unit": row["unit"], "netlist": set(), "corners": {}})
        if corner in entry["corners"]:
            raise MeasurementError(f"values.csv: {row['row']} twice at {row['where']}")
        entry["corners"][corner] = figure_text(row["value"])
        entry["netlist"].add(row["netlist"])

    printed = ["| Row | Limit | Typical | Slow | Fast | Unit | Netlist | Status |",
               "|---|---|---|---|---|---|---|---|"]
    for (name, rail), entry in lines.items():
        about = described.get(name)
        if about is None:
            raise MeasurementError(f"values.csv: row {name} is in neither configuration")
        verdict = verdicts.get(about)
        if verdict is None:
            raise MeasurementError(f"table.md: no line for {about}")
        shown = about + (f" (VR = {rail} V)" if rail else "")
        cells = [entry["corners"].get(corner, "") for corner in CORNERS]
        printed.append(f"| {shown} | {verdict['Limit']} | {' | '.join(cells)} | {entry['unit']} | "
                       f"{', '.join(sorted(entry['netlist']))} | {verdict['Status']} |")
    return printed
