"""The logic bench: flip_cal's self-checking bench around the model (Verilator) and its reset test (Icarus).

Both run on the committed nominal parameter set, so no corner bears on them. The
bench prints the failure count with the events that each check saw, and the
reset test's count of output bits that are not 0 or 1.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import logic, reset, rig
from enkflip.ngspice import environment


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    failures, events = logic.run(folder / "bench")
    rig.printed("failures", failures)
    for name in logic.CHECKS:
        rig.printed(f"events_{name}", events[name])
    rig.printed("reset_unknown", reset.run(folder / "reset"))


if __name__ == "__main__":
    rig.bench_main(main, "logic")
