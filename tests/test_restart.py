import pytest

from enkflip import MeasurementError
from enkflip.runs import least_interval, missed_half_cycles, restart_misses, with_transducer

DECK = """restart from reset
.include /kit/header.spice
.param voc=0.8 phase=0
.include /project/benches/rig/ip_bench.cir
.option abstol=1e-13
.end
"""


def test_least_interval_known_answer():
    flips = [0.010, 0.015, 0.0175, 0.025]
    assert least_interval(flips, 0.010) == pytest.approx(0.25)
    assert least_interval(flips, 0.020) == pytest.approx(0.125)


@pytest.mark.parametrize("flips, least", [
    ([0.0, 0.005, 0.006, 0.011], 0.1),
    ([0.0, 0.001, 0.006, 0.011], 0.1),
    ([0.0, 0.005, 0.010, 0.011], 0.1),
])
def test_least_interval_finds_the_short_one_anywhere(flips, least):
    assert least_interval(flips, 0.010) == pytest.approx(least)


@pytest.mark.parametrize("flips, period", [
    ([], 0.01),
    ([0.01], 0.01),
    ([0.01, 0.005], 0.01),
    ([0.01, 0.01], 0.01),
    ([0.01, float("nan")], 0.01),
    ([0.01, 0.02], 0.0),
])
def test_least_interval_refuses_bad_input(flips, period):
    with pytest.raises(MeasurementError):
        least_interval(flips, period)


def test_missed_half_cycles_at_another_period():
    period = 0.02
    steady = [0.03 + k * period / 2 for k in range(6)]
    assert missed_half_cycles(steady, steady[-1] + period / 4, period) == 0
    assert missed_half_cycles(steady[:2] + steady[3:], steady[-1] + period / 4, period) == 1
    # at the default period of 10 ms the same starts leave every other half cycle empty
    assert missed_half_cycles(steady, steady[-1] + period / 4) == 5


def test_transducer_follows_the_bench_circuit():
    lines = with_transducer(DECK, {"cp": 150e-9, "freq": 60.0}).splitlines()
    place = lines.index(".param cp=1.5e-07 freq=60")
    assert lines[place - 1].endswith("ip_bench.cir")
    assert lines[place + 1] == ".option abstol=1e-13"


@pytest.mark.parametrize("transducer", [{"rp": 1e3}, {"cp": 0.0}, {"freq": -100.0}, {"lind": float("nan")}])
def test_transducer_refuses_unknown_or_bad_values(transducer):
    with pytest.raises(MeasurementError):
        with_transducer(DECK, transducer)


@pytest.mark.parametrize("deck", [DECK.replace("ip_bench.cir", "coldstart.cir"),
                                  DECK.replace(".option", ".include /project/benches/rig/ip_bench.cir\n.option")])
def test_transducer_needs_exactly_one_bench_circuit(deck):
    with pytest.raises(MeasurementError):
        with_transducer(deck, {"cp": 150e-9})


def test_restart_misses_each_check_alone():
    good = {"cycles": 3.4, "least_interval": 0.48}
    assert restart_misses(good, 5, 0.25) == []
    assert restart_misses(good) == []
    late = restart_misses({**good, "cycles": 5.2}, 5, 0.25)
    assert len(late) == 1 and "5.2 cycles" in late[0]
    close = restart_misses({**good, "least_interval": 0.07}, 5, 0.25)
    assert len(close) == 1 and "0.07 periods" in close[0]
    assert len(restart_misses({"cycles": 5.2, "least_interval": 0.07}, 5, 0.25)) == 2


def test_restart_misses_a_figure_that_is_not_a_number():
    assert restart_misses({"cycles": float("nan"), "least_interval": float("nan")}, 5, 0.25) != []
    with pytest.raises(KeyError):
        restart_misses({"cycles": 3.4}, 5, 0.25)
