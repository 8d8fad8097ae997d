import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = "benches/crossings.toml"
CONFIGURATION = "signoff/enkflipbridge.toml"
STATUSES = ("met", "missed", "measured", "not measured")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?)")
ROW = re.compile(r"row (\S+), (not measured|\w+)( on the schematic)?: (.*)")
MORE = re.compile(r" and (\d+) more$")
CLOSING = "Not a sign-off."
JOBS = 2


class OutputError(Exception):
    """What signoff printed cannot be read as its figures and row verdicts."""


@dataclass
class Record:
    name: str
    bench: str
    corner: str
    at: str = ""
    samples: int = 0
    config: str = CONFIGURATION

    @property
    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        if self.at:
            words += ["--at", self.at]
        if self.samples:
            words += ["--samples", str(self.samples)]
        return words


@dataclass
class Outcome:
    record: Record
    groups: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    code: int = 0
    unread: str = ""
    skipped: str = ""

    @property
    def failed(self):
        return bool(self.unread or self.faults or self.code
                    or any(status in ("missed", "not measured") for _, status, _ in self.rows))

    @property
    def verdict(self):
        if self.skipped:
            return "not run"
        if self.unread:
            return "output unreadable"
        if self.failed:
            return "failed"
        return "met" if self.rows else "ran"


RECORDS = [
    Record("restart_slow_1v5", "restart", "slow", at="vdd=1.5"),
    Record("restart_slow_4v0", "restart", "slow", at="vdd=4.0"),
    Record("restart_fast_1v5", "restart", "fast", at="vdd=1.5"),
    Record("restart_fast_4v0", "restart", "fast", at="vdd=4.0"),
    Record("restart_long_slow_4v0", "restart_long", "slow", at="vdd=4.0"),
    Record("restart_weak_fast", "restart_weak", "fast"),
    Record("coldstart_margin_slow", "coldstart_margin", "slow"),
    Record("zc_sign_slow", "zc_sign", "slow", samples=20),
    Record("zc_sign_fast", "zc_sign", "fast", samples=20),
]

PURPOSES = [
    ("restart", "The restart bench starts the whole IP from reset with Cp discharged at Voc = 1.0 V. The restart_cycles "
                "row is set at the typical corner and VR = 3.0 V, so the ends of the rail at the slow and fast corners "
                "are recorded here, with missed_half_cycles and code_end from the same run."),
    ("restart_long", "The same start runs for 8 vibration cycles at VR = 4.0 V and the slow corner, while the code "
                     "calibrates from 24. Conduction must resume in every half cycle, so missed_half_cycles must be 0."),
    ("restart_weak", "The same start at the fast corner with a transducer of Cp = 150 nF, whose flip half period of "
                     "38.5 us lies far above the reset code, and a weak excitation, Voc = 0.7 V. It passes when the "
                     "active diode conducts within 5 vibration cycles and no two flips lie closer than a quarter of "
                     "the vibration period; the bench fails otherwise."),
    ("coldstart_margin", "The cold start of the cold_start row (slow corner, Cr = 1 uF, limit 60 ms) is repeated at "
                         "Voc = 1.9 V, 0.1 V below the row's 2.0 V, to show its margin."),
    ("zc_sign", "The sign decision of zc_comp at the whole-IP solver settings runs over 20 mismatch samples at the slow "
                "and fast corners."),
]


def parse(record, stdout, code, expected=None):
    """The figure lines and row verdicts that `signoff sim` printed for one record."""
    lines = [line.rstrip() for line in stdout.splitlines()]
    if not any(line.startswith(CLOSING) for line in lines):
        raise OutputError(f"{record.name}: signoff printed no closing line '{CLOSING} ...'")

    outcome = Outcome(record, code=code)
    for line in lines:
        if line.startswith(f"{record.bench} ") and ": " in line:
            label, text = line.split(": ", 1)
            figures, fault = figure_list(record.name, text)
            if fault:
                outcome.faults.append(f"{label}: {fault}")
            else:
                outcome.groups.append((label, figures))
        elif line.startswith("row "):
            match = ROW.fullmatch(line)
            if not match or match[2] not in STATUSES:
                raise OutputError(f"{record.name}: cannot read the row line {line!r}")
            outcome.rows.append((match[1], match[2], match[4]))
    if not outcome.groups and not outcome.faults:
        raise OutputError(f"{record.name}: signoff printed no line for the bench {record.bench}")

    names = [name for name, _, _ in outcome.rows]
    for name in expected or []:
        if names.count(name) != 1:
            raise OutputError(f"{record.name}: the row {name} was printed {names.count(name)} times, not once")
    if code not in (0, 1) or code == 0 and outcome.faults:
        raise OutputError(f"{record.name}: signoff exited with {code}, which its lines do not explain")
    return outcome


def figure_list(name, text):
    """Figures as printed (name, value) from a figure line, or the fault that stands in their place."""
    more = MORE.search(text)
    words = MORE.sub("", text).split(", ")
    matched = [FIGURE.fullmatch(word) for word in words]
    if not any(matched):
        return [], text
    if not all(matched):
        wrong = next(word for word, match in zip(words, matched) if not match)
        raise OutputError(f"{name}: cannot read the figure {wrong!r}")
    figures = [(match[1], match[2]) for match in matched]
    if more:
        figures.append(("more", f"{more[1]} figures left out by signoff"))
    return figures, ""


def expected_rows(config, bench):
    return [row["name"] for row in config.get("spec", []) if row.get("figure", "").split(".")[0] == bench]


def crossing_records(config, benches=None, corners=None):
    records = []
    for bench in [entry["name"] for entry in config.get("bench", [])]:
        for corner in [entry["name"] for entry in config.get("corner", [])]:
            if (not benches or bench in benches) and (not corners or corner in corners):
                records.append(Record(f"{bench}_{corner}", bench, corner, config=CROSSINGS))
    return records


def run(record, expected=None, runner=subprocess.run):
    result = runner(record.command, cwd=ROOT, capture_output=True, text=True)
    try:
        return parse(record, result.stdout, result.returncode, expected)
    except OutputError as error:
        tail = " ".join((result.stdout + result.stderr).split()[-40:])
        return Outcome(record, code=result.returncode, unread=f"{error}; signoff ended with: {tail}")


def run_all(records, expected, jobs=JOBS, runner=subprocess.run):
    """Each bench's records in turn, up to `jobs` benches at once.

    Runs of one bench share signoff's folder, which each run empties, so they never overlap.
    """
    benches = {}
    for record in records:
        benches.setdefault((record.config, record.bench), []).append(record)

    def one_bench(group):
        return [run(record, expected.get(record.bench), runner) for record in group]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = [outcome for group in pool.map(one_bench, benches.values()) for outcome in group]
    order = {record.name: index for index, record in enumerate(records)}
    return sorted(done, key=lambda outcome: order[outcome.record.name])


def cell(text):
    return text.replace("|", r"\|").replace("\n", " ")


def rows_text(outcome):
    if outcome.skipped or outcome.unread:
        return outcome.skipped or outcome.unread
    parts = [f"{name} {status}: {detail}" for name, status, detail in outcome.rows]
    parts += [f"run failed: {fault}" for fault in outcome.faults]
    return "; ".join(parts) or "no row"


def figures_text(outcome):
    texts = []
    for label, figures in outcome.groups:
        words = ", ".join(f"{name} = {value}" for name, value in figures)
        texts.append(words if len(outcome.groups) == 1 else f"{label}: {words}")
    return "; ".join(texts)


def heading(kind, stamp, command):
    return f"Generated by `{command}` (make {kind}) on {stamp:%Y-%m-%d}.\n"


def corner_text(corner):
    words = [corner["process"], f"{corner['temp']:g} C", f"VR = {corner['vdd']:.1f} V",
             f"logic rail {corner['params']['vlogic']:g} V"]
    if "res" in corner:
        words.append(f"resistors {corner['res']}, capacitors {corner['cap']}")
    return f"{corner['name']}: " + ", ".join(words)


def crossings_document(outcomes, stamp, command, corners):
    lines = [heading("crossings", stamp, command),
             "# Corner crossings",
             "",
             "The corners of the specification pair slow transistors with high resistors and capacitors at 0 C, and "
             "fast ones with low resistors and capacitors at 70 C, at VR = 3.0 V. The crossings below take the "
             "other ends of the specification's ranges (VR 1.5 to 4.0 V, logic rail 1.62 to 1.98 V, 0 to 70 C), "
             "and each block is run once at each of them on its shortest bench, without mismatch samples.",
             "",
             *[f"- {corner_text(corner)}" for corner in corners],
             "",
             f"The rows and their sources are in {CROSSINGS}. Each line of the table is one run of "
             f"`signoff sim {CROSSINGS} BENCH --corner CROSSING`, with the row verdicts and figures that it printed.",
             "",
             "| Bench | Crossing | Result | Rows | Figures |",
             "|---|---|---|---|---|"]
    for outcome in outcomes:
        record = outcome.record
        lines.append(f"| {record.bench} | {record.corner} | {outcome.verdict} | {cell(rows_text(outcome))} | "
                     f"{cell(figures_text(outcome))} |")
    return "\n".join(lines) + "\n"


def records_document(outcomes, stamp, command):
    lines = [heading("records", stamp, command),
             "# Recorded runs",
             "",
             "These runs of signoff/enkflipbridge.toml take longer than CI allows or sit outside the corners of "
             "its rows, and are recorded here with the command that made each of them.",
             ""]
    for bench, text in PURPOSES:
        lines += [f"- {bench}: {text}"]
    lines += ["",
              "| Record | Command | Result | Rows | Figures |",
              "|---|---|---|---|---|"]
    for outcome in outcomes:
        lines.append(f"| {outcome.record.name} | `{' '.join(outcome.record.command)}` | {outcome.verdict} | "
                     f"{cell(rows_text(outcome))} | {cell(figures_text(outcome))} |")
    return "\n".join(lines) + "\n"


def in_order(records, outcomes, reasons):
    """Every record in its place: its outcome where it ran, else the reason it did not."""
    ran = {outcome.record.name: outcome for outcome in outcomes}
    return [ran.get(record.name) or Outcome(record, skipped=reasons[record.name]) for record in records]


def crossings(arguments):
    config = tomllib.loads((ROOT / CROSSINGS).read_text())
    everything = crossing_records(config)
    chosen = crossing_records(config, arguments.bench, arguments.corner)
    if not chosen:
        raise SystemExit("no bench and crossing chosen")
    expected = {record.bench: expected_rows(config, record.bench) for record in chosen}
    outcomes = run_all(chosen, expected, arguments.jobs)
    reasons = {record.name: "left out of this invocation" for record in everything}
    return in_order(everything, outcomes, reasons), [], partial(crossings_document, corners=config["corner"])


def records(arguments):
    known = {entry["name"] for entry in tomllib.loads((ROOT / CONFIGURATION).read_text()).get("bench", [])}
    chosen, reasons, missing = [], {}, []
    for record in RECORDS:
        if arguments.record and record.name not in arguments.record:
            reasons[record.name] = "left out of this invocation"
        elif record.bench not in known:
            reasons[record.name] = f"failed: the bench {record.bench} is not in {CONFIGURATION} yet"
            missing.append(record.name)
        else:
            chosen.append(record)
    outcomes = run_all(chosen, {}, arguments.jobs)
    return in_order(RECORDS, outcomes, reasons), missing, records_document


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["crossings", "records"])
    parser.add_argument("--bench", action="append", help="crossings: only this bench")
    parser.add_argument("--corner", action="append", help="crossings: only this crossing")
    parser.add_argument("--record", action="append", help="records: only this record")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=[1, 2])
    parser.add_argument("--output", type=Path, help="default: doc/KIND.md")
    arguments = parser.parse_args()
    arguments.command = " ".join(["python3", "benches/records.py", *sys.argv[1:]])
    if arguments.record and set(arguments.record) - {record.name for record in RECORDS}:
        raise SystemExit(f"unknown record; there are: {', '.join(record.name for record in RECORDS)}")

    outcomes, missing, document = (crossings if arguments.kind == "crossings" else records)(arguments)
    output = arguments.output or ROOT / "doc" / f"{arguments.kind}.md"
    output.write_text(document(outcomes, datetime.date.today(), arguments.command))
    for outcome in outcomes:
        if not outcome.skipped or outcome.record.name in missing:
            print(f"{outcome.record.name}: {outcome.verdict}")
    print(f"wrote {output}")

    # a missed row is part of the record; output that cannot be read, or a run that cannot start, fails the target
    unread = [outcome.record.name for outcome in outcomes if outcome.unread]
    if unread or missing:
        print(f"not recorded: {', '.join(unread + missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
