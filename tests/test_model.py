import math
import subprocess

import pytest
from conftest import CASES

from enkflip import MeasurementError
from enkflip import model


@pytest.fixture(scope="module")
def nominal():
    subprocess.run(["make", "model"], cwd=model.ROOT, check=True, stdout=subprocess.DEVNULL)
    assert model.BINARY.is_file(), "make model did not build the model"
    return model.read_params(CASES / "model_nominal.txt")


def ring_efficiency(params):
    damping = params["r_loop_ohm"] / (2 * params["l_h"])
    half = math.pi / math.sqrt(1 / (params["l_h"] * params["cp_f"]) - damping ** 2)
    return math.exp(-damping * half)


# with no body-diode drop the tail after switch-off rings on to the current zero
@pytest.mark.parametrize("resistance", [12.0, 23.7, 40.0])
def test_flip_efficiency_known_answer(nominal, tmp_path, resistance):
    params = dict(nominal, r_loop_ohm=resistance, v_body_v=0.0)
    figures, _ = model.fixed(params, tmp_path, 31)
    assert figures["efficiency"] == pytest.approx(ring_efficiency(params), rel=0.01)


def test_net_power_matches_expression(nominal, tmp_path):
    params = dict(nominal, ad_off_delay_us=0.0, control_ua=0.0)
    ratio, rail, efficiency = model.power(params, tmp_path / "prompt", 31)
    assert ratio == pytest.approx(model.expression_ratio(3.0, 1.0, efficiency), rel=0.01)
    assert rail == pytest.approx(ratio * 100e-9 * 100 * 1.0 ** 2, rel=1e-6)

    # the late flip moves it below the expression, as in the circuit
    late, _, efficiency = model.power(dict(nominal, control_ua=0.0), tmp_path / "late", 31)
    assert 0.97 < late / model.expression_ratio(3.0, 1.0, efficiency) < 0.995


def test_nominal_calibration_settles(nominal, tmp_path):
    optimum = model.optimum_code(nominal, tmp_path / "optimum")
    assert 30 <= optimum <= 33
    table = model.calibrate(nominal, tmp_path / "calibrate", 32)
    assert [flip["code_before"] for flip in table[:3]] == [24, 25, 26]
    assert model.settle_flips([flip["code_after"] for flip in table], optimum, 32) <= 16


# a long flip half period (38.5 us) and a weak excitation: the second flip leaves Cp
# just short of the trip, where the clamp current lifts PZP across it and back
def test_weak_restart_meets_the_ringback_and_conducts(nominal, tmp_path):
    params = dict(nominal, cp_f=150e-9, voc_v=0.7)
    period = 1e6 / params["freq_hz"]
    _, table = model.run(params, tmp_path, "calibrate", flips=12, cycle_limit=8)
    assert 0.7 < table[1]["v_after"] < params["pzp_trip_v"]
    conducting = [flip for flip in table if abs(flip["v_before"]) > 0.95 * params["vr_v"]]
    assert conducting and conducting[0]["time_us"] < 5 * period
    gaps = [later["time_us"] - earlier["time_us"] for earlier, later in zip(table, table[1:])]
    assert min(gaps) > period / 4


def test_negative_kick_fails_in_the_model(nominal, tmp_path):
    with pytest.raises(MeasurementError):
        model.run(nominal, tmp_path, "fixed", code=31, cycles=2, pzp_kick_ohm=-1)


def test_turned_comparator_runs_to_a_limit(nominal, tmp_path):
    params = dict(nominal, zc_sign_positive=0, zc_sign_negative=1)
    table = model.calibrate(params, tmp_path, 64)
    codes = [flip["code_after"] for flip in table]
    assert codes[-1] in (16, 17)
    assert model.settle_flips(codes, 31, 64) == 65


def test_stuck_comparator_always_widens(nominal, tmp_path):
    params = dict(nominal, zc_sign_positive=1, zc_sign_negative=1)
    table = model.calibrate(params, tmp_path, 6)
    signs = [flip["sign"] for flip in table]
    assert signs == [1] * 6
    # SIGN high widens only after PZP-high flips
    steps = [flip["code_after"] - flip["code_before"] for flip in table]
    assert steps == [1 if flip["v_before"] > 0 else -1 for flip in table]


@pytest.mark.parametrize("codes, optimum, settled", [
    ([25, 26, 27, 28, 29, 30, 31, 32, 31, 32], 31, 6),
    ([37, 36, 35, 34, 33, 32, 31, 30, 31, 30], 31, 6),
    ([31, 32, 31, 30, 31, 32], 31, 1),
    ([25, 26, 27, 28, 29, 30, 31, 33], 31, 9),
    ([24, 30, 31, 32, 34, 32], 31, 6),
])
def test_settle_flips(codes, optimum, settled):
    assert model.settle_flips(codes, optimum, len(codes)) == settled


def test_settle_flips_needs_the_whole_run():
    with pytest.raises(MeasurementError):
        model.settle_flips([31, 32], 31, 3)
    with pytest.raises(MeasurementError):
        model.settle_flips([], 31, 0)


@pytest.mark.parametrize("efficiencies, code", [
    ({30: 0.68, 31: 0.69}, 31),
    ({31: 0.69, 30: 0.68}, 31),
    ({30: 0.69, 31: 0.68}, 30),
    ({31: 0.68, 30: 0.69}, 30),
    ({33: 0.69, 32: 0.69, 31: 0.5}, 32),
    ({32: 0.69, 33: 0.69, 31: 0.5}, 32),
])
def test_pick_optimum(efficiencies, code):
    assert model.pick_optimum(efficiencies) == code


@pytest.mark.parametrize("efficiencies", [{}, {15: 0.6}, {48: 0.6}, {31: float("nan")}])
def test_pick_optimum_rejects(efficiencies):
    with pytest.raises(MeasurementError):
        model.pick_optimum(efficiencies)


def test_expression_ratio():
    assert model.expression_ratio(3.0, 1.0, 0.65) == pytest.approx(5.7)
    assert model.expression_ratio(1.5, 1.0, 0.65) == pytest.approx(4.425)
    assert model.expression_ratio(3.0, 2.0, 0.65) == pytest.approx(2 * 3.0 * (4.0 - 1.05) / 4.0)
    with pytest.raises(MeasurementError):
        model.expression_ratio(3.0, 0.0, 0.65)
    with pytest.raises(MeasurementError):
        model.expression_ratio(3.0, 1.0, 1.2)


def test_missing_parameter_fails_in_the_model(nominal, tmp_path):
    params = dict(nominal)
    del params["zc_offset_v"]
    with pytest.raises(MeasurementError, match="zc_offset_v"):
        model.fixed(params, tmp_path, 31)


@pytest.mark.parametrize("name, value", [("zc_sign_positive", 0.5), ("cp_f", 0.0)])
def test_bad_parameter_fails_in_the_model(nominal, tmp_path, name, value):
    with pytest.raises(MeasurementError, match=name):
        model.fixed(dict(nominal, **{name: value}), tmp_path, 31)


def test_garbled_plusarg_fails_in_the_model(nominal, tmp_path):
    arguments = [f"+{name}={value!r}" for name, value in nominal.items() if name != "r_loop_ohm"]
    result = subprocess.run([str(model.BINARY), *arguments, "+r_loop_ohm=2x3", "+mode=fixed", "+code=31",
                             "+cycles=2"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "r_loop_ohm" in result.stdout + result.stderr


@pytest.mark.parametrize("text", [
    "vr_v = 3.0\nr_loop_ohm = 2x3\n",
    "vr_v = 3.0\nvr_v = 3.0\n",
    "vr_v 3.0\n",
    "vr_v = 3.0\nr_looop_ohm = 23.7\n",
    "vr_v = inf\n",
])
def test_garbled_parameter_file(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_params(path)


def test_parameter_file_round_trip(nominal, tmp_path):
    model.write_params(nominal, tmp_path / "params.txt")
    assert model.read_params(tmp_path / "params.txt") == nominal
    with pytest.raises(MeasurementError):
        model.read_params(tmp_path / "absent.txt")


GOOD = """flip 1 5199.000 31 32 -2.998193 2.060140 0.687127 -1.311405 0
flip 2 10199.000 31 32 2.998193 -2.060140 0.687127 1.311405 1
flips = 2
flips_measured = 2
efficiency = 0.687127138
rail_power_w = 6.26199905e-05
net_power_w = 6.20199905e-05
net_power_ratio = 6.20199905
- model/model_top.sv:136: Verilog $finish
"""


def test_parse_reads_figures_and_flips():
    figures, flips = model.parse(GOOD)
    assert figures["net_power_ratio"] == pytest.approx(6.20199905)
    assert [flip["code_after"] for flip in flips] == [32, 32]
    assert flips[1]["v_before"] == pytest.approx(2.998193)
    assert flips[0]["sign"] == 0 and flips[1]["sign"] == 1


@pytest.mark.parametrize("old, new", [
    ("flips = 2\n", "flips = 3\n"),
    ("flips = 2\n", ""),
    ("efficiency = 0.687127138", "efficiency = 0.68x"),
    ("efficiency = 0.687127138", "efficiency = -nan"),
    (" 1.311405 1\n", " 1.311405\n"),
    ("flip 2 ", "flip 3 "),
    ("31 32 2.998193", "31 32.5 2.998193"),
    ("net_power_w", "net power_w"),
    ("- model/model_top.sv:136: Verilog $finish", "%Warning: something"),
])
def test_parse_rejects_garbled_output(old, new):
    assert old in GOOD
    with pytest.raises(MeasurementError):
        model.parse(GOOD.replace(old, new))


def test_fixed_output_missing_a_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run", lambda *arguments, **settings: model.parse(GOOD.replace(
        "rail_power_w = 6.26199905e-05\n", "")))
    with pytest.raises(MeasurementError, match="rail_power_w"):
        model.fixed({}, tmp_path, 31)


def test_missing_binary_fails(nominal, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "absent" / "model_top")
    with pytest.raises(MeasurementError, match="make model"):
        model.fixed(nominal, tmp_path, 31)


def test_difference_both_sides():
    assert model.difference_pct(5.7, 6.0) == pytest.approx(5.0)
    assert model.difference_pct(6.3, 6.0) == pytest.approx(5.0)
    assert model.difference_pct(3.0, 6.0) == pytest.approx(50.0)


@pytest.mark.parametrize("net, expression", [(6.0, 0.0), (6.0, -1.0), (float("nan"), 6.0)])
def test_difference_rejects(net, expression):
    with pytest.raises(MeasurementError):
        model.difference_pct(net, expression)


@pytest.mark.parametrize("positive, negative, sign", [(1, 0, 1), (0, 1, -1), (1, 1, 0), (0, 0, 0)])
def test_polarity(positive, negative, sign):
    assert model.polarity({"zc_sign_positive": positive, "zc_sign_negative": negative}) == sign


@pytest.mark.parametrize("params", [{"zc_sign_positive": 1}, {"zc_sign_positive": 0.5, "zc_sign_negative": 0}])
def test_polarity_rejects(params):
    with pytest.raises(MeasurementError):
        model.polarity(params)
