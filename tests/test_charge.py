import numpy as np
import pytest

from enkflip import MeasurementError
from enkflip import measure

CP = 100e-9
IPEAK = 2 * np.pi * 100 * CP * 1.0


def half_cycle(polarity=1, leak=490e3, rail=3.0, steps=20001):
    """One half cycle of the source into Cp, a leak resistance across it and a clamp at the rail.

    Returns the waveforms and the charge that the leak took.
    """
    time = np.linspace(0, 5e-3, steps)
    step = time[1] - time[0]
    source = polarity * IPEAK * np.sin(2 * np.pi * 100 * time)
    voltage = np.empty_like(time)
    into_rail = np.zeros_like(time)
    voltage[0] = polarity * 0.7 * rail
    lost = 0.0
    for k in range(1, len(time)):
        leak_current = voltage[k - 1] / leak
        lost += abs(leak_current) * step
        value = voltage[k - 1] + (source[k - 1] - leak_current) * step / CP
        if abs(value) > rail:
            into_rail[k - 1] = (abs(value) - rail) * CP / step
            value = np.sign(value) * rail
        voltage[k] = value
    return time, source, voltage, into_rail, lost


@pytest.mark.parametrize("polarity", [1, -1])
def test_leak_is_found_in_either_polarity(polarity):
    time, source, voltage, rail, lost = half_cycle(polarity)
    share = measure.charge_lost_pct(time, source, voltage, rail, CP, time[0], time[-1], 2 * CP)
    assert share == pytest.approx(100 * lost / (2 * CP), rel=0.03)
    assert 2 < share < 20


def test_no_leak_reads_near_zero():
    time, source, voltage, rail, lost = half_cycle(leak=1e15)
    share = measure.charge_lost_pct(time, source, voltage, rail, CP, time[0], time[-1], 2 * CP)
    assert abs(share) < 0.1


def test_half_the_leak_reads_half_the_loss():
    time, source, voltage, rail, _ = half_cycle(leak=490e3)
    strong = measure.charge_lost_pct(time, source, voltage, rail, CP, time[0], time[-1], 2 * CP)
    time, source, voltage, rail, _ = half_cycle(leak=980e3)
    weak = measure.charge_lost_pct(time, source, voltage, rail, CP, time[0], time[-1], 2 * CP)
    assert strong / weak == pytest.approx(2, rel=0.1)


def test_rail_current_of_the_wrong_sign_shows():
    time, source, voltage, rail, _ = half_cycle()
    assert measure.charge_lost_pct(time, source, voltage, -rail, CP, time[0], time[-1], 2 * CP) > 50


def test_a_window_holding_a_flip_reads_the_inversion_as_loss():
    time, source, voltage, rail, _ = half_cycle(leak=1e15)
    flipped = np.concatenate((voltage[:1] * -1, voltage[1:]))
    share = measure.charge_lost_pct(time, source, flipped, rail, CP, time[0], time[-1], 2 * CP)
    assert abs(share) > 100


def test_no_source_charge_fails():
    time = np.linspace(0, 1e-3, 101)
    zero = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure.charge_lost_pct(time, zero, zero, zero, CP, 0, 1e-3, 2 * CP)


def flips(starts, offs, tail=5e-6, stop=20e-3):
    """Inductor current of flips that start and switch off at the given times, with a diode tail."""
    time = np.linspace(0, stop, 200001)
    current = np.zeros_like(time)
    for start, off in zip(starts, offs):
        on = (time >= start) & (time < off)
        current[on] += 30e-3 * np.sin(np.pi * (time[on] - start) / (off - start + tail))
        fading = (time >= off) & (time < off + tail)
        current[fading] += 30e-3 * np.sin(np.pi * (time[fading] - start) / (off - start + tail))
    return time, current


def test_quiet_windows_start_after_the_tail():
    starts, offs = [1e-3, 6e-3, 11e-3], [1.03e-3, 6.03e-3, 11.03e-3]
    time, current = flips(starts, offs)
    windows = measure.quiet_windows(time, starts, offs, current)
    assert len(windows) == 2
    for (begin, end), off, following in zip(windows, offs, starts[1:]):
        assert off + 4e-6 < begin < off + 6e-6
        assert end == following


def test_quiet_windows_refuse_a_tail_into_the_next_flip():
    starts, offs = [1e-3, 1.05e-3], [1.03e-3, 1.08e-3]
    time, current = flips(starts, offs, tail=40e-6)
    with pytest.raises(MeasurementError, match="tail"):
        measure.quiet_windows(time, starts, offs, current)


def test_quiet_windows_refuse_an_off_before_the_start():
    starts, offs = [1e-3, 6e-3], [0.9e-3, 6.03e-3]
    time, current = flips(starts, [1.03e-3, 6.03e-3])
    with pytest.raises(MeasurementError):
        measure.quiet_windows(time, starts, offs, current)


def test_quiet_windows_need_two_flips():
    time, current = flips([1e-3], [1.03e-3])
    with pytest.raises(MeasurementError):
        measure.quiet_windows(time, [1e-3], [1.03e-3], current)


def test_signed_probe_gives_the_known_reverse_share():
    time = np.linspace(0, 4e-3, 4001)
    pin = np.where(time < 3e-3, 1e-3, -2e-5)
    across = np.where(time < 3e-3, 2e-3, -0.1)
    probe = np.abs(pin)
    signed = measure.signed_by_voltage(probe, across)
    assert measure.reverse_charge_pct(time, signed, 0, 4e-3) == pytest.approx(100 * 2e-8 / 3e-6, rel=0.01)
    assert measure.reverse_charge_pct(time, probe, 0, 4e-3) == 0


def test_signed_probe_ignores_a_probe_that_is_already_signed():
    across = np.array([0.1, -0.1, 0.2])
    assert list(measure.signed_by_voltage(np.array([-1.0, -2.0, 3.0]), across)) == [1.0, -2.0, 3.0]


def test_signed_probe_needs_equal_lengths():
    with pytest.raises(MeasurementError):
        measure.signed_by_voltage(np.ones(3), np.ones(4))


@pytest.mark.parametrize("figures, worst", [([1.5, 0.2], 1.5), ([0.2, 1.5], 1.5), ([-0.3, 0.1], 0.1)])
def test_worst_highest_both_orders(figures, worst):
    assert measure.worst_highest(figures) == worst


def test_worst_highest_needs_figures():
    with pytest.raises(MeasurementError):
        measure.worst_highest([])


def test_falling_edges():
    time = np.linspace(0, 1, 1001)
    assert measure.falling_edges(time, 3 - 3 * time, 0.5, 1.5) == pytest.approx([2.5 / 3], abs=1e-6)
    assert measure.falling_edges(time, 3 * time, 0.5, 1.5) == []


def test_missed_half_cycles_counts_gaps():
    from enkflip.runs import PERIOD, missed_half_cycles
    half = PERIOD / 2
    steady = [0.015 + k * half for k in range(6)]
    assert missed_half_cycles(steady, steady[-1] + half / 2) == 0
    gap = steady[:2] + steady[3:]
    assert missed_half_cycles(gap, steady[-1] + half / 2) == 1
    assert missed_half_cycles(steady[:2], steady[-1] + half / 2) == 4


def test_missed_half_cycles_needs_a_conduction():
    from enkflip.runs import missed_half_cycles
    with pytest.raises(MeasurementError):
        missed_half_cycles([], 0.04)


def test_sshi_ratio_known_answers():
    # eta = 0.7 at VR = 3.0 V, Voc = 1.0 V: 2 * 3 * (2 - 0.3 * 3) = 6.6
    assert measure.sshi_ratio([(2.1, 3.0)], 3.0, 1.0) == pytest.approx(6.6, rel=1e-9)
    # a conduction drop of 30 mV takes 2 * 3 * 0.03 = 0.18 from it
    assert measure.sshi_ratio([(2.1, 3.03)], 3.0, 1.0) == pytest.approx(6.42, rel=1e-9)
    # two intervals are averaged
    assert measure.sshi_ratio([(2.1, 3.0), (2.1, 3.03)], 3.0, 1.0) == pytest.approx(6.51, rel=1e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_sshi_ratio_matches_the_rail_charge_of_a_half_cycle(polarity):
    time, source, voltage, rail, _ = half_cycle(polarity, leak=1e15)
    pairs = measure.interval_ends(time, voltage, [(time[0], time[-1])])
    assert pairs[0][0] == pytest.approx(2.1, rel=1e-6)
    assert pairs[0][1] == pytest.approx(3.0, rel=1e-3)
    # P / Pavs from the charge into the rail: 2 f VR Q / (Cp f Voc^2)
    from_rail = 2 * 3.0 * measure.integral(time, rail, time[0], time[-1]) / CP
    assert measure.sshi_ratio(pairs, 3.0, 1.0) == pytest.approx(from_rail, rel=0.01)


def test_interval_ends_refuse_an_interval_across_zero():
    time = np.linspace(0, 1e-3, 11)
    voltage = np.linspace(-1.0, 1.0, 11)
    with pytest.raises(MeasurementError):
        measure.interval_ends(time, voltage, [(0.0, 1e-3)])


def test_sshi_ratio_refuses_missing_input():
    with pytest.raises(MeasurementError):
        measure.interval_ends(np.linspace(0, 1, 3), np.ones(3), [])
    with pytest.raises(MeasurementError):
        measure.sshi_ratio([], 3.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.sshi_ratio([(2.1, 3.0)], 0.0, 1.0)


def test_source_share_of_whole_and_late_half_cycles():
    time = np.linspace(0, 20e-3, 200001)
    source = IPEAK * np.sin(2 * np.pi * 100 * time)
    # a whole half cycle moves 2 Cp Voc
    assert measure.source_share(time, source, [(0.0, 5e-3), (5e-3, 10e-3)], CP, 1.0) == pytest.approx(1.0, rel=1e-4)
    # a half cycle's window 200 us late moves cos(2 pi 100 * 200 us) of it
    late = [(0.2e-3, 5.2e-3), (5.2e-3, 10.2e-3)]
    assert measure.source_share(time, source, late, CP, 1.0) == pytest.approx(np.cos(2 * np.pi * 100 * 0.2e-3), rel=1e-4)


@pytest.mark.parametrize("polarity", [1, -1])
def test_delays_after_zero_in_either_polarity(polarity):
    time = np.linspace(0, 20e-3, 20001)
    source = polarity * IPEAK * np.sin(2 * np.pi * 100 * (time - 0.3e-3))
    delays = measure.delays_after_zero(time, source, [5.5e-3, 10.5e-3])
    # zeros at 5.3 and 10.3 ms
    assert delays == pytest.approx([0.2e-3, 0.2e-3], abs=2e-6)


def test_delays_after_zero_and_source_share_refuse_missing_input():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        measure.delays_after_zero(time, np.ones(101), [0.5e-3])
    with pytest.raises(MeasurementError):
        measure.source_share(time, np.ones(101), [], CP, 1.0)


def test_delays_after_zero_see_a_crossing_through_an_exact_zero_sample():
    time = np.linspace(0, 20e-3, 201)
    source = IPEAK * np.sin(2 * np.pi * 100 * time)
    source[50] = 0.0  # the zero at 5 ms lands on a sample
    delays = measure.delays_after_zero(time, source, [5.2e-3, 10.2e-3])
    assert delays == pytest.approx([0.2e-3, 0.2e-3], abs=2e-6)
