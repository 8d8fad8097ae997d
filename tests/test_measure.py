import numpy as np
import pytest

from enkflip import MeasurementError
from enkflip import measure


def synthetic_flip(v0, eta, start=10e-6, settle=60e-6):
    """A damped LC half period from v0, leaving -eta v0, held before and after."""
    omega = 2 * np.pi * 15.9e3
    half = np.pi / omega
    alpha = -np.log(eta) / half
    time = np.linspace(0, start + half + settle, 4001)
    local = np.clip(time - start, 0, half)
    voltage = v0 * np.exp(-alpha * local) * np.cos(omega * local)
    return time, voltage, start - 1e-6, start + half + 10e-6


@pytest.mark.parametrize("v0", [3.05, -3.05])
def test_flip_efficiency_recovered(v0):
    time, voltage, before, after = synthetic_flip(v0, 0.65)
    assert measure.flip_efficiency(time, voltage, before, after) == pytest.approx(0.65, rel=0.01)


def test_flip_efficiency_tells_apart_factor_of_two():
    time, voltage, before, after = synthetic_flip(3.0, 0.40)
    assert measure.flip_efficiency(time, voltage, before, after) == pytest.approx(0.40, rel=0.01)


def test_flip_without_inversion_fails():
    time, voltage, before, after = synthetic_flip(3.0, 0.65)
    swapped = np.where(time > before + 1e-6, -voltage, voltage)
    with pytest.raises(MeasurementError, match="did not invert"):
        measure.flip_efficiency(time, swapped, before, after)


def test_flip_from_nothing_fails():
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasurementError):
        measure.flip_efficiency(time, np.zeros_like(time), 1e-5, 9e-5)


def test_flip_times_reversed_fail():
    time, voltage, before, after = synthetic_flip(3.0, 0.65)
    with pytest.raises(MeasurementError):
        measure.flip_efficiency(time, voltage, after, before)


def test_available_power():
    assert measure.available_power(100e-9, 100, 1.0) == pytest.approx(10e-6)
    with pytest.raises(MeasurementError):
        measure.available_power(100e-9, 100, 0)


def test_net_power_subtracts_control():
    time = np.linspace(0, 1e-2, 101)
    rail = np.full_like(time, 3.0)
    delivered = np.full_like(time, 10e-6)
    control = np.full_like(time, 1e-6)
    assert measure.net_power(time, rail, delivered, control, 0, 1e-2) == pytest.approx(27e-6)
    assert measure.net_power(time, rail, control, delivered, 0, 1e-2) == pytest.approx(-27e-6)


def test_reverse_charge_share():
    time = np.linspace(0, 4e-3, 4001)
    current = np.where(time < 3e-3, 1e-3, -2e-5)
    share = measure.reverse_charge_pct(time, current, 0, 4e-3)
    assert share == pytest.approx(100 * 2e-8 / 3e-6, rel=0.01)
    assert measure.reverse_charge_pct(time, -current, 0, 4e-3) > 1000


def test_split_charge_of_sine():
    time = np.linspace(0, 1e-2, 1001)
    current = 1e-3 * np.sin(2 * np.pi * 100 * time)
    forward, reverse = measure.split_charge(time, current, 0, 1e-2)
    expected = 2 * 1e-3 / (2 * np.pi * 100)
    assert forward == pytest.approx(expected, rel=1e-3)
    assert reverse == pytest.approx(expected, rel=1e-3)


def test_no_forward_charge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        measure.reverse_charge_pct(time, -np.ones_like(time), 0, 1)


def pulses(starts, width=0.05, stop=1.0):
    time = np.linspace(0, stop, 10001)
    values = np.zeros_like(time)
    for start in starts:
        values[(time >= start) & (time < start + width)] = 3.0
    return time, values


def test_rising_edge_times():
    time = np.linspace(0, 1, 1001)
    edges = measure.rising_edges(time, 3 * time, 0.5, 1.5)
    assert edges == pytest.approx([0.5], abs=1e-6)
    assert measure.rising_edges(time, 3 - 3 * time, 0.5, 1.5) == []


def test_pulses_per_window_both_orders():
    time, values = pulses([0.1, 0.6, 0.8])
    assert measure.pulses_per_window(time, values, 1, 2, [(0, 0.5), (0.5, 1.0)]) == [1, 2]
    time, values = pulses([0.1, 0.3, 0.6])
    assert measure.pulses_per_window(time, values, 1, 2, [(0, 0.5), (0.5, 1.0)]) == [2, 1]


def test_pulse_high_at_window_start_counts():
    time, values = pulses([0.45], width=0.1)
    assert measure.pulses_per_window(time, values, 1, 2, [(0, 0.5), (0.5, 1.0)]) == [1, 1]


def test_window_outside_fails():
    time, values = pulses([0.1])
    with pytest.raises(MeasurementError):
        measure.pulses_per_window(time, values, 1, 2, [(0.5, 1.5)])


@pytest.mark.parametrize("counts, worst", [([1, 2], 2), ([2, 1], 2), ([0, 1], 0), ([1, 0], 0),
                                           ([0, 2], 2), ([2, 0], 2), ([1, 1], 1), ([3, 1, 2], 3)])
def test_worst_count(counts, worst):
    assert measure.worst_count(counts) == worst


def test_worst_count_needs_counts():
    with pytest.raises(MeasurementError):
        measure.worst_count([])


def test_worst_lowest_both_orders():
    assert measure.worst_lowest([0.62, 0.58]) == 0.58
    assert measure.worst_lowest([0.58, 0.62]) == 0.58


def test_least_voltage_reads_the_dip_of_either_terminal():
    time = np.linspace(0, 10e-6, 1001)
    pzp = np.where((time > 2e-6) & (time < 2.5e-6), -0.4, 0.0)
    pzn = np.where((time > 6e-6) & (time < 6.5e-6), -0.2, 3.0)
    assert measure.least(time, [pzp, pzn], 0, 10e-6) == pytest.approx(-0.4)
    assert measure.least(time, [pzn, pzp], 0, 10e-6) == pytest.approx(-0.4)
    # the window leaves the deeper dip out
    assert measure.least(time, [pzp, pzn], 3e-6, 10e-6) == pytest.approx(-0.2)


def test_least_voltage_needs_a_signal_inside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.least(time, [], 0, 1e-6)
    with pytest.raises(MeasurementError):
        measure.least(time, [np.zeros(11)], 0, 2e-6)


def test_peak_in_windows_keeps_the_sign_of_the_largest():
    time = np.linspace(0, 10e-6, 1001)
    current = np.zeros_like(time)
    current[(time > 1e-6) & (time < 1.1e-6)] = 2e-3
    current[(time > 5e-6) & (time < 5.1e-6)] = -15e-3
    windows = [(0.5e-6, 2e-6), (4.5e-6, 6e-6)]
    assert measure.peak_in_windows(time, current, windows) == pytest.approx(-15e-3)
    assert measure.peak_in_windows(time, current, windows[::-1]) == pytest.approx(-15e-3)
    assert measure.peak_in_windows(time, -current, windows) == pytest.approx(15e-3)
    assert measure.peak_in_windows(time, current, windows[:1]) == pytest.approx(2e-3)


def test_peak_in_windows_needs_windows_inside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.peak_in_windows(time, np.ones(11), [])
    with pytest.raises(MeasurementError):
        measure.peak_in_windows(time, np.ones(11), [(0.5e-6, 3e-6)])
