import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import blockparams, measure, model, rig

RAILS = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0)

# the losses that the SSHI expression leaves out, taken away in turn at the same code
WITHOUT_DELAY = {"ad_off_delay_us": 0.0}
LOSSLESS = {"ad_off_delay_us": 0.0, "control_ua": 0.0, "nvc_drop_v": 0.0, "ad_threshold_v": 0.0}


def gap_without(params, folder, code, rail, removed):
    trimmed = {**params, **removed}
    net, _, efficiency = model.power(trimmed, folder, code)
    return model.difference_pct(net, model.expression_ratio(rail, trimmed["voc_v"], efficiency))


def main():
    corner = rig.Corner()
    folder = corner.folder
    sweep = []
    for rail in RAILS:
        tag = f"{rail:.1f}".replace(".", "v")
        params = {**model.CONSTANTS, "vr_v": rail, **blockparams.measure(corner, rail, folder / f"blocks_{tag}")}
        optimum = model.optimum_code(params, folder / f"optimum_{tag}")
        net, _, efficiency = model.power(params, folder / f"power_{tag}", optimum)
        expression = model.expression_ratio(rail, params["voc_v"], efficiency)
        sweep.append({"vr_v": rail, "code": optimum, "efficiency": efficiency, "net_ratio": net,
                      "expression_ratio": expression, "gap_pct": model.difference_pct(net, expression),
                      "gap_without_delay_pct": gap_without(params, folder / f"without_delay_{tag}", optimum, rail,
                                                           WITHOUT_DELAY),
                      "lossless_gap_pct": gap_without(params, folder / f"lossless_{tag}", optimum, rail, LOSSLESS),
                      "r_loop_ohm": params["r_loop_ohm"], "r_switch_ohm": params["r_switch_ohm"]})
        for name in ("net_ratio", "expression_ratio", "efficiency", "gap_pct", "gap_without_delay_pct",
                     "lossless_gap_pct", "r_switch_ohm"):
            rig.printed(f"{name}_{tag}", sweep[-1][name])

    with (folder / "sweep.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(sweep[0]))
        writer.writeheader()
        writer.writerows(sweep)
    rig.printed("expression_gap_pct", measure.worst_highest([point["gap_pct"] for point in sweep]))


if __name__ == "__main__":
    rig.bench_main(main, "model_vr")
