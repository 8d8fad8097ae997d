import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import rig
from enkflip.runs import calibrate, one_flip


def main():
    corner = rig.Corner()
    code, trims = calibrate(corner, corner.vdd, "trim")
    trimmed = one_flip(corner, code, 1, corner.vdd, "flip_trimmed")
    reset = one_flip(corner, 24, 1, corner.vdd, "flip_code24")
    rig.printed("efficiency", trimmed["efficiency"])
    rig.printed("efficiency_code24", reset["efficiency"])
    rig.printed("code", code)
    rig.printed("rail_charge_flip_nc", trimmed["rail_charge"] * 1e9)
    rig.printed("cosim_reversals", trimmed["reversals"] + reset["reversals"])
    rig.printed("solver_retries", trimmed["retries"] + reset["retries"] + sum(run["retries"] for run in trims))


if __name__ == "__main__":
    rig.bench_main(main, "flip")
