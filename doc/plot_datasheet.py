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
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from enkflip import MeasurementError  # noqa: E402
from enkflip.datasheet import CORNERS, descriptions, judged, rows, table_lines, transistor_points  # noqa: E402
from enkflip.waveform import read_table  # noqa: E402

COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
STYLES = {"typical": "-", "slow": "--", "fast": ":"}
WIDTHS = {"typical": 3.0, "slow": 2.0, "fast": 1.5}
SIZE = (6.4, 3.6)
DPI = 100


def power_against_rail(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    measured = transistor_points(rows(spec / "values.csv"))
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
        # the corners can give the same codes, so each has its own line style and width
        axes.step([int(row["flip"]) for row in flips], [int(row["code"]) for row in flips], where="post",
                  color=COLOURS[corner], linestyle=STYLES[corner], linewidth=WIDTHS[corner],
                  label=f"{corner}, optimum {flips[0]['optimum']}")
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
    upper.plot(shown, (table["v(pzp)"] - table["v(pzn)"])[inside], color="tab:blue", label="PZP - PZN")
    upper.set_ylabel("PZP - PZN (V)", color="tab:blue")
    upper.grid(True, alpha=0.3)
    # the rig's inductor element runs from PZP to LX, so its branch current is positive from PZP into LX
    current = upper.twinx()
    current.plot(shown, 1e3 * table["lind#branch"][inside], color="tab:orange")
    current.set_ylabel("inductor current, PZP to LX (mA)", color="tab:orange")
    lower.plot(shown, table["v(xdut.gx)"][inside], label="GX")
    lower.plot(shown, table["v(xdut.gn)"][inside], label="GN")
    lower.plot(shown, table["v(lx)"][inside], label="LX")
    lower.set_xlabel("time from the flip's start (us)")
    lower.set_ylabel("V")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    upper.set_title("One flip, typical, VR = 3.0 V, calibrated code")
    save(figure, out / "flip.png")


def table(spec, config):
    """Prints the datasheet's table of rows from the run's values.csv and table.md."""
    path = spec / "table.md"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    limits = config.with_name(config.stem + ".limits.toml")
    described = descriptions(config.read_text(), limits.read_text())
    for line in table_lines(rows(spec / "values.csv"), judged(path.read_text(), str(path)), described):
        print(line)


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
