import numpy as np

from . import MeasurementError
from .waveform import integral, mean, window


def available_power(cp, frequency, voc):
    """Pavs = Cp f Voc^2, the most a plain bridge can deliver."""
    if cp <= 0 or frequency <= 0 or voc <= 0:
        raise MeasurementError("Pavs needs positive Cp, f and Voc")
    return cp * frequency * voc**2


def net_power(time, rail, delivered, control, start, stop):
    """Power into the rail less the control current drawn from it, averaged over [start, stop]."""
    return mean(time, rail * (delivered - control), start, stop)


def split_charge(time, current, start, stop):
    """Forward (positive) and reverse (negative) charge, with zero crossings interpolated in."""
    t, i = window(time, current, start, stop)
    crossing = np.nonzero(i[:-1] * i[1:] < 0)[0]
    share = i[crossing] / (i[crossing] - i[crossing + 1])
    t = np.insert(t, crossing + 1, t[crossing] + share * (t[crossing + 1] - t[crossing]))
    i = np.insert(i, crossing + 1, 0.0)
    forward = integral(t, np.clip(i, 0, None), t[0], t[-1])
    reverse = integral(t, np.clip(-i, 0, None), t[0], t[-1])
    return forward, reverse


def reverse_charge_pct(time, current, start, stop):
    forward, reverse = split_charge(time, current, start, stop)
    if forward <= 0:
        raise MeasurementError("no forward charge in the window")
    return 100.0 * reverse / forward


def rising_edges(time, values, low, high):
    """Times at which the signal passes high after last being below low (hysteresis)."""
    if not low < high:
        raise MeasurementError("edge thresholds must have low below high")
    edges, armed = [], values[0] < low
    for index in range(1, len(values)):
        if armed and values[index] >= high:
            previous = values[index - 1]
            share = (high - previous) / (values[index] - previous)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
        elif values[index] < low:
            armed = True
    return edges


def pulses_per_window(time, values, low, high, windows):
    """Number of pulses that start in each window; a pulse already high at a window's start counts there."""
    edges = rising_edges(time, values, low, high)
    counts = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the run")
        already = np.interp(start, time, values) >= high
        counts.append(int(already) + sum(start < edge <= stop for edge in edges))
    return counts


def worst_count(counts, target=1):
    """The count farthest from target; of two equally far, the larger."""
    if not counts:
        raise MeasurementError("no windows to judge")
    return max(counts, key=lambda count: (abs(count - target), count))


def flip_efficiency(time, voltage, before, after, least=0.1):
    """|V after| / |V before| of one flip of the transducer voltage."""
    if not before < after:
        raise MeasurementError("the flip must end after it starts")
    if not (time[0] <= before and after <= time[-1]):
        raise MeasurementError("the flip lies outside the run")
    start = float(np.interp(before, time, voltage))
    end = float(np.interp(after, time, voltage))
    if abs(start) < least:
        raise MeasurementError(f"{start:.3g} V before the flip is too small to judge")
    if start * end >= 0:
        raise MeasurementError(f"the flip did not invert the voltage ({start:.3g} V to {end:.3g} V)")
    return abs(end) / abs(start)


def worst_lowest(figures):
    """The lowest figure, for rows with a minimum."""
    if not figures:
        raise MeasurementError("no figures to judge")
    return min(figures)


def signed_by_voltage(magnitude, across):
    """A channel current that a device probe reads as a magnitude, signed by the voltage across the channel."""
    magnitude, across = np.asarray(magnitude, dtype=float), np.asarray(across, dtype=float)
    if magnitude.shape != across.shape:
        raise MeasurementError("current and voltage differ in length")
    return np.abs(magnitude) * np.sign(across)


def falling_edges(time, values, low, high):
    return rising_edges(time, -np.asarray(values), -high, -low)


def quiet_windows(time, starts, offs, inductor, share=1e-3):
    """From the end of each flip's diode tail to the start of the next flip.

    starts are the flip starts, offs the times at which both switch devices
    are commanded off; the tail is over once the inductor current stays below
    share of that flip's peak until the next flip.
    """
    if len(starts) != len(offs) or len(starts) < 2:
        raise MeasurementError(f"{len(starts)} flip starts and {len(offs)} switch-offs give no interval between flips")
    windows = []
    for start, off, following in zip(starts, offs, starts[1:]):
        if not start < off < following:
            raise MeasurementError(f"the flip at {start:g} s is not off ({off:g} s) before the next at {following:g} s")
        during = (time >= start) & (time <= off)
        peak = np.max(np.abs(inductor[during])) if np.any(during) else 0.0
        if peak <= 0:
            raise MeasurementError(f"no inductor current in the flip at {start:g} s")
        after = np.nonzero((time >= off) & (time <= following))[0]
        loud = after[np.abs(inductor[after]) >= share * peak]
        if len(loud) and loud[-1] == after[-1]:
            raise MeasurementError(f"the diode tail of the flip at {start:g} s lasts until the next flip")
        begin = time[loud[-1] + 1] if len(loud) else off
        windows.append((float(begin), float(following)))
    return windows


def charge_lost_pct(time, source, voltage, rail, cp, start, stop, scale):
    """Charge of the source that reaches neither Cp nor the rail over [start, stop], as a share of scale.

    source is positive into PZP, voltage is PZP - PZN and rail is positive
    into VR; the rectifier delivers either polarity of the source as a
    positive rail current, so the source's share is signed by its polarity.
    """
    if cp <= 0 or scale <= 0:
        raise MeasurementError("the charge balance needs a positive Cp and scale")
    from_source = integral(time, source, start, stop)
    if abs(from_source) < 1e-3 * scale:
        raise MeasurementError(f"the source moved only {from_source:.3g} C from {start:g} to {stop:g} s")
    into_cp = cp * (np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    into_rail = integral(time, rail, start, stop)
    lost = np.sign(from_source) * (from_source - into_cp) - into_rail
    return 100.0 * float(lost) / scale


def worst_highest(figures):
    """The highest figure, for rows with a maximum."""
    if not figures:
        raise MeasurementError("no figures to judge")
    return max(figures)


def interval_ends(time, voltage, windows):
    """|PZP - PZN| at the start and at the end of each interval between flips.

    The start is the voltage that the last flip left, the end the voltage at
    which the transducer stood when conduction ended; both must have one sign.
    """
    if not windows:
        raise MeasurementError("no interval between flips")
    pairs = []
    for begin, end in windows:
        first, last = float(np.interp(begin, time, voltage)), float(np.interp(end, time, voltage))
        if first * last <= 0:
            raise MeasurementError(f"the interval from {begin:g} to {end:g} s runs from {first:.3g} V to {last:.3g} V, "
                                   "across zero, so no flip left it")
        pairs.append((abs(first), abs(last)))
    return pairs


def sshi_ratio(pairs, vrail, voc):
    """P / Pavs of the SSHI expression with the run's own voltages.

    Each half cycle the source moves 2 Cp Voc; Cp takes Cp (V_end - V_start)
    of it, and the rest reaches the rail at vrail, so
    P / Pavs = 2 vrail (2 Voc - (V_end - V_start)) / Voc^2, averaged over the
    intervals. With V_end = vrail and V_start = eta vrail it is the SSHI
    expression 2 vrail (2 Voc - (1 - eta) vrail) / Voc^2.
    """
    if not pairs or vrail <= 0 or voc <= 0:
        raise MeasurementError("the SSHI expression needs intervals, a positive rail and a positive Voc")
    return float(np.mean([2 * vrail * (2 * voc - (last - first)) / voc ** 2 for first, last in pairs]))


def source_share(time, source, windows, cp, voc):
    """Mean |charge| that the source moves in each window, as a share of 2 Cp Voc, its charge in a half cycle."""
    if not windows or cp <= 0 or voc <= 0:
        raise MeasurementError("the source's share needs windows, a positive Cp and a positive Voc")
    return float(np.mean([abs(integral(time, source, begin, end)) for begin, end in windows])) / (2 * cp * voc)


def delays_after_zero(time, source, events):
    """For each event, the time since the source current last crossed zero."""
    # sign changes between neighbouring nonzero samples, so that a sample lying
    # exactly on zero neither hides a crossing nor counts as one
    live = np.nonzero(source != 0)[0]
    turns = [(k, m) for k, m in zip(live, live[1:]) if source[k] * source[m] < 0]
    # the crossing instant, interpolated between the samples around it
    zeros = [time[k] - source[k] * (time[m] - time[k]) / (source[m] - source[k]) for k, m in turns]
    delays = []
    for event in events:
        before = [zero for zero in zeros if zero <= event]
        if not before:
            raise MeasurementError(f"no current zero of the source before {event:g} s")
        delays.append(float(event - before[-1]))
    return delays



def least(time, signals, start, stop):
    """The lowest value that any of the signals takes over [start, stop]."""
    if not signals:
        raise MeasurementError("no signal to read")
    return float(min(np.min(window(time, values, start, stop)[1]) for values in signals))


def peak_in_windows(time, current, windows):
    """The sample of largest magnitude over the windows, with its sign."""
    if not windows:
        raise MeasurementError("no window to read a peak in")
    peaks = []
    for start, stop in windows:
        _, values = window(time, current, start, stop)
        peaks.append(values[np.argmax(np.abs(values))])
    return float(max(peaks, key=abs))
