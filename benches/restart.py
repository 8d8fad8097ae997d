import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import MeasurementError, rig
from enkflip.runs import restart, restart_misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=4, help="vibration cycles simulated")
    parser.add_argument("--cp", type=float, help="transducer capacitance (F)")
    parser.add_argument("--freq", type=float, help="vibration frequency (Hz)")
    parser.add_argument("--lind", type=float, help="flip inductor (H)")
    parser.add_argument("--voc", type=float, default=1.0, help="open-circuit amplitude (V)")
    parser.add_argument("--max-cycles", type=float, help="fail when conduction starts later than this")
    parser.add_argument("--min-interval", type=float, help="fail when two flips lie closer than this share of the period")
    arguments = parser.parse_args()
    transducer = {name: getattr(arguments, name) for name in ("cp", "freq", "lind") if getattr(arguments, name)}

    corner = rig.Corner()
    figures = restart(corner, corner.vdd, "restart", arguments.cycles, arguments.voc, transducer)
    rig.printed("cycles", figures["cycles"])
    rig.printed("flips_before", figures["flips"])
    rig.printed("least_flip_interval", figures["least_interval"])
    rig.printed("missed_half_cycles", figures["missed"])
    rig.printed("code_end", figures["code_end"])
    rig.printed("cosim_reversals", figures["reversals"])
    rig.printed("solver_retries", figures["retries"])

    missed = restart_misses(figures, arguments.max_cycles, arguments.min_interval)
    if missed:
        raise MeasurementError("; ".join(missed))


if __name__ == "__main__":
    rig.bench_main(main, "restart")
