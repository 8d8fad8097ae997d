import pytest

from enkflip import MeasurementError
from enkflip import trim


def plant(optimum):
    calls = []

    def step_after(code):
        calls.append(code)
        return 1 if code < optimum else -1
    return step_after, calls


def test_walks_up_to_the_turn():
    step_after, calls = plant(31)
    code, tried = trim.walk(step_after)
    assert code == 31
    assert calls == list(range(24, 32))


def test_walks_down_to_the_turn():
    step_after, calls = plant(20)
    code, tried = trim.walk(step_after)
    assert code == 19
    assert calls == [24, 23, 22, 21, 20, 19]


def test_stops_at_the_top_code():
    code, tried = trim.walk(lambda code: 1, start=45)
    assert code == 47
    assert [entry[0] for entry in tried] == [45, 46, 47]


def test_stops_at_the_bottom_code():
    code, tried = trim.walk(lambda code: -1, start=18)
    assert code == 16


def test_bounded_by_count():
    step_after, calls = plant(47)
    with pytest.raises(MeasurementError, match="did not turn"):
        trim.walk(step_after, runs=4)
    assert len(calls) == 4


def test_bad_step_fails():
    with pytest.raises(MeasurementError):
        trim.walk(lambda code: 0)


@pytest.mark.parametrize("before, after, step", [(24, 25, 1), (25, 24, -1), (47, 47, 1), (16, 16, -1)])
def test_step_from_codes(before, after, step):
    assert trim.step_from_codes(before, after) == step


@pytest.mark.parametrize("before, after", [(24, 24), (24, 26), (30, 22)])
def test_impossible_code_change_fails(before, after):
    with pytest.raises(MeasurementError):
        trim.step_from_codes(before, after)
