import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import rig
from enkflip.runs import calibrate, whole_cycles


def main():
    corner = rig.Corner()
    code, trims = calibrate(corner, corner.vdd, "trim")
    figures = whole_cycles(corner, code, corner.vdd, "cycles", rig.pass_probe(corner.netlist))
    for name in ("net_power_ratio", "reverse_charge_pct", "control_ua", "ad_pulses", "logic_power_uw", "charge_lost_pct",
                 "sshi_run_ratio", "conduction_drop_mv", "after_flip_share", "source_share_pct", "flip_delay_us",
                 "pz_min_v", "vr_flip_peak_ma"):
        rig.printed(name, figures[name])
    rig.printed("code", code)
    rig.printed("cycles_cpu_s", figures["cpu_s"])
    rig.printed("cosim_reversals", figures["reversals"])
    rig.printed("solver_retries", figures["retries"] + sum(run["retries"] for run in trims))


if __name__ == "__main__":
    rig.bench_main(main, "power")
