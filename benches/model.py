import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import blockparams, model, rig
from enkflip.runs import whole_cycles

RUN_LENGTH = 64


def main():
    corner = rig.Corner()
    folder = corner.folder
    params = {**model.CONSTANTS, "vr_v": corner.vdd, **blockparams.measure(corner, corner.vdd, folder / "blocks")}
    model.write_params(params, folder / "params.txt")

    # optimum: the code of highest model efficiency with CODE_LOAD held
    optimum = model.optimum_code(params, folder / "optimum")

    # from reset; a run cut short by the cycle limit never settled
    _, flips = model.run(params, folder / "calibrate", "calibrate", flips=RUN_LENGTH)
    codes = [flip["code_after"] for flip in flips]
    settled = model.settle_flips(codes, optimum, RUN_LENGTH) if len(codes) == RUN_LENGTH else RUN_LENGTH + 1
    with (folder / "calibration.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flip", "code", "optimum"])
        writer.writerow([0, 24, optimum])
        writer.writerows([index, code, optimum] for index, code in enumerate(codes, start=1))

    net, rail, efficiency = model.power(params, folder / "power", optimum)
    rig.printed("settle_flips", settled)
    rig.printed("flips_run", len(codes))
    rig.printed("optimum_code", optimum)
    rig.printed("zc_polarity", model.polarity(params))
    rig.printed("model_efficiency", efficiency)
    rig.printed("model_net_power_ratio", net)
    rig.printed("model_rail_power_uw", rail * 1e6)
    for name in ("r_loop_ohm", "r_switch_ohm", "ad_off_delay_us", "zc_delay_ns", "zc_offset_v", "control_ua"):
        rig.printed(name, params[name])

    # the transistors at the model's optimum, for the agreement at the typical corner
    if corner.name == "typical":
        transistor = whole_cycles(corner, optimum, corner.vdd, "cycles", rig.pass_probe(corner.netlist))
        rig.printed("transistor_net_power_ratio", transistor["net_power_ratio"])
        rig.printed("agreement_pct", model.difference_pct(net, transistor["net_power_ratio"]))
        rig.printed("solver_retries", transistor["retries"])


if __name__ == "__main__":
    rig.bench_main(main, "model")
