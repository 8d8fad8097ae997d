"""Draws the datasheet's curves into doc/ from the folder of one sign-off run.

    python3 doc/plot_datasheet.py build/signoff/enkflipbridge
    python3 doc/plot_datasheet.py build/signoff/enkflipbridge --table

Needs matplotlib (doc/requirements.txt). Each plot's caption in the
datasheet names the run whose folder it was drawn from. With --table it
prints the datasheet's table of rows instead, one line a row and rail, with
the figure at each corner as that run's values.csv holds it and the limit and
status as its table.md gives them.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from enkflip import MeasurementError  # noqa: E402
from enkflip.waveform import read_table  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 100


def rows(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with path.open() as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise MeasurementError(f"{path}: no rows")
    return found


def transistor_points(spec):
    """Net power over Pavs of the power bench at VR = 1.5, 3.0 and 4.0 V, by corner."""
    points = {corner: {} for corner in CORNERS}
    for row in rows(spec / "values.csv"):
        if row["row"] not in ("net_power", "function_corners"):
            continue
        corner, _, rail = row["where"].partition("_vdd_")
        if corner in points:
            points[corner][float(rail) if rail else 3.0] = float(row["value"])
    return points


def power_against_rail(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    measured = transistor_points(spec)
    for corner in CORNERS:
        sweep = rows(spec / "model_vr" / corner / "sweep.csv")
        rail = [float(row["vr_v"]) for row in sweep]
        axes.plot(rail, [float(row["net_ratio"]) for row in sweep], "-", color=COLOURS[corner], label=f"model, {corner}")
        axes.plot(rail, [float(row["expression_ratio"]) for row in sweep], ":", color=COLOURS[corner],
                  label=f"SSHI expression, {corner}")
        points = sorted(measured[corner].items())
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", color=COLOURS[corner],
                  label=f"transistors, {corner}")
    axes.set_xlabel("VR (V)")
    axes.set_ylabel("net power / Pavs")
    axes.set_title("Net power against VR, Voc = 1.0 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, out / "power_vs_vr.png")


def calibration(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        flips = rows(spec / "model" / corner / "calibration.csv")
        axes.step([int(row["flip"]) for row in flips], [int(row["code"]) for row in flips], where="post",
                  color=COLOURS[corner], label=f"{corner}, optimum {flips[0]['optimum']}")
        axes.axhline(int(flips[0]["optimum"]), color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("flip from reset")
    axes.set_ylabel("width code")
    axes.set_title("Calibration from reset, model, VR = 3.0 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "calibration.png")


def cold_start(spec, out):
    table = read_table(spec / "coldstart" / "slow" / "coldstart.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table.time * 1e3, table["v(rail)"], color="tab:blue", label="VR")
    axes.plot(table.time * 1e3, table["v(xdut.ibad)"], color="tab:orange", label="IBAD (bias)")
    axes.axhline(1.5, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.set_title("Cold start, slow corner, 0 C, Voc = 2.0 V, Cr = 1 uF")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "coldstart.png")


def one_flip(spec, out):
    table = read_table(spec / "power" / "typical" / "cycles.txt")
    time = table.time
    command = np.maximum(table["v(xdut.flipx_a)"], table["v(xdut.flipn_a)"])
    rising = np.flatnonzero((command[1:] > 0.9) & (command[:-1] <= 0.9))
    later = [index for index in rising if time[index] > 10e-3]
    if not later:
        raise MeasurementError("cycles.txt: no flip after 10 ms")
    start = time[later[0]]
    inside = (time > start - 5e-6) & (time < start + 45e-6)
    shown = (time[inside] - start) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(shown, (table["v(pzp)"] - table["v(pzn)"])[inside], label="PZP - PZN")
    upper.plot(shown, 1e3 * table["lind#branch"][inside] / 100, label="inductor current (100 mA/V)")
    upper.set_ylabel("V")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=7)
    lower.plot(shown, table["v(xdut.gx)"][inside], label="GX")
    lower.plot(shown, table["v(xdut.gn)"][inside], label="GN")
    lower.plot(shown, table["v(lx)"][inside], label="LX")
    lower.set_xlabel("time from the flip's start (us)")
    lower.set_ylabel("V")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    upper.set_title("One flip, typical, VR = 3.0 V, calibrated code")
    save(figure, out / "flip.png")


def judged(spec):
    """Limit and status of each row, by its description, from the run's own table."""
    path = spec / "table.md"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("| ")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ("Row", "Limit", "Status")
    if any(name not in header for name in wanted):
        raise MeasurementError(f"{path}: no {', '.join(wanted)} columns")
    found = []
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}: a line of {len(cells)} cells: {line}")
        found.append({name: cells[header.index(name)] for name in wanted})
    return found


def figure_text(value):
    number = float(value)
    return f"{number:.3g}" if abs(number) >= 1e-3 or number == 0 else f"{number:.2e}"


def table(spec, config):
    """The datasheet's rows: each row and rail with its figure at each corner."""
    import tomllib

    described = {}
    for path in (config, config.with_name(config.stem + ".limits.toml")):
        for entry in tomllib.loads(path.read_text()).get("spec", []):
            described[entry["name"]] = entry.get("about", entry["name"])
    verdicts = {line["Row"]: line for line in judged(spec)}

    lines = {}
    for row in rows(spec / "values.csv"):
        corner, _, rail = row["where"].partition("_vdd_")
        key = (row["row"], rail)
        entry = lines.setdefault(key, {"unit": row["unit"], "netlist": set(), "corners": {}})
        entry["corners"][corner] = figure_text(row["value"])
        entry["netlist"].add(row["netlist"])

    print("| Row | Limit | Typical | Slow | Fast | Unit | Netlist | Status |")
    print("|---|---|---|---|---|---|---|---|")
    for (name, rail), entry in lines.items():
        about = described.get(name)
        if about is None:
            raise MeasurementError(f"values.csv: row {name} is in neither configuration")
        verdict = verdicts.get(about, {"Limit": "", "Status": ""})
        shown = about + (f" (VR = {rail} V)" if rail else "")
        cells = [entry["corners"].get(corner, "") for corner in CORNERS]
        print(f"| {shown} | {verdict['Limit']} | {' | '.join(cells)} | {entry['unit']} | "
              f"{', '.join(sorted(entry['netlist']))} | {verdict['Status']} |")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="build/signoff/enkflipbridge of a whole sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--table", action="store_true", help="print the table of rows instead of drawing")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "enkflipbridge.toml")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    if arguments.table:
        table(spec, arguments.config)
        return
    for draw in (power_against_rail, calibration, cold_start, one_flip):
        draw(spec, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"plot_datasheet: {error}")
