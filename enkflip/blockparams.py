import math
import re
from pathlib import Path

import numpy as np

from . import MeasurementError
from .measure import falling_edges, rising_edges, worst_highest
from .ngspice import analysis_seconds, figure, run
from .solver import SETTINGS
from .waveform import integral, read_table

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"
INDUCTANCE = 1e-3

# flip deck timing: the switch is commanded on at 2 us; the held flip stops
# before its switch opens, the early one 2 us after both devices are open
SWITCH_ON = 2e-6
HOLD_WIDTH_US = 40
HOLD_STOP_US = 38
EARLY_WIDTH_US = 24
EARLY_STOP_US = EARLY_WIDTH_US + 7
STAGGER = 3e-6

# zc decision deck: FLIP falls at 7 us in each 10 us case, down and up steps
# with PZN at 0.7 VR, then down and up with PZN at VSS
CASES = (("down", 7e-6), ("up", 17e-6), ("down", 27e-6), ("up", 37e-6))
READ_AFTER = 1.5e-6

# the held voltage is averaged from 200 us on, long after the loop has
# settled from the run's start
AD_SETTLE = 200e-6

OPTION = re.compile(r"(?im)^\.options?\b.*$")


def deck_text(template, header, netlist, parameters, options=None):
    """A deck template with signoff's header and cells after its title line and its .param lines set."""
    title, _, body = template.partition("\n")
    for name, value in parameters.items():
        line = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$")
        if len(line.findall(body)) != 1:
            raise MeasurementError(f"the deck holds no single .param {name} line")
        body = line.sub(lambda match: f".param {name}={value:.9g}", body)
    if options is not None:
        found = len(OPTION.findall(body))
        if found != 1:
            raise MeasurementError(f"the deck holds {found} .option lines where one is replaced")
        body = OPTION.sub(lambda match: f".option {options}", body)
    # the decks include the well subcircuits from the project as signoff's own decks do
    body = body.replace("$ROOT", str(DECKS.parents[1]))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(corner, name, parameters, where, options=None):
    """Run benches/model/NAME.sp in the folder where; returns its log."""
    template = DECKS / f"{name}.sp"
    if not template.is_file():
        raise MeasurementError(f"{template} is missing")
    text = deck_text(template.read_text(), corner.header, corner.netlist, parameters, options)
    return run(text, where, name)


def run_flip(corner, parameters, where):
    """The flip deck under its own solver setting, and where the timestep collapsed, under the later whole-IP ones.

    Returns the log and the folder of the run that finished.
    """
    settings = (None, *SETTINGS[1:])
    for attempt, options in enumerate(settings):
        folder = Path(f"{where}_{attempt}") if attempt else Path(where)
        try:
            return run_deck(corner, "flip", parameters, folder, options), folder
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(settings) - 1:
                raise
            print(f"{folder.name}: the timestep collapsed, trying again with {settings[attempt + 1]}", flush=True)


def cpu_seconds(folder):
    """Analysis time of every ngspice run under folder."""
    logs = sorted(Path(folder).rglob("*.log"))
    if not logs:
        raise MeasurementError(f"no ngspice logs under {folder}")
    return sum(analysis_seconds(path.read_text(errors="replace")) for path in logs)


def crossings(time, values):
    """Interpolated times at which values changes sign, between nonzero samples."""
    live = np.nonzero(values != 0)[0]
    turns = [(k, m) for k, m in zip(live, live[1:]) if values[k] * values[m] < 0]
    return [float(time[k] - values[k] * (time[m] - time[k]) / (values[m] - values[k])) for k, m in turns]


def loop_resistance(efficiency, half_time, inductance=INDUCTANCE):
    """R of a series RLC whose half period half_time leaves efficiency of the voltage: eta = exp(-R t / 2L)."""
    if not 0 < efficiency < 1:
        raise MeasurementError(f"a flip efficiency of {efficiency:.4g} gives no loop resistance")
    if half_time <= 0 or inductance <= 0:
        raise MeasurementError("the loop resistance needs a positive half period and inductance")
    return -2 * inductance * math.log(efficiency) / half_time


def held_flip(time, voltage, current, across, switch_on, inductance=INDUCTANCE):
    """Figures of a flip whose switch stays closed past the current's zero.

    voltage is PZP - PZN, current the inductor's from PZP to LX and across
    the switch's LX - PZN. The current starts at V0 / L, so switch-on is the
    current's early rise extrapolated back to zero. Returns the half period
    from there to the current's zero, the efficiency at that zero, the loop
    resistance, and the switch's resistance over the samples within 1% of
    the current's peak.
    """
    if not time[0] < switch_on < time[-1]:
        raise MeasurementError(f"switch-on at {switch_on:g} s lies outside the run")
    before = float(np.interp(switch_on - 0.1e-6, time, voltage))
    if abs(before) < 0.1:
        raise MeasurementError(f"{before:.3g} V on Cp before the flip is too small to judge")
    after = time >= switch_on
    peak_index = np.nonzero(after)[0][np.argmax(np.abs(current[after]))]
    peak = float(current[peak_index])
    if peak * before <= 0:
        raise MeasurementError(f"the inductor current peaks at {peak:.3g} A against {before:.3g} V on Cp")
    sign = math.copysign(1.0, peak)

    rising = np.nonzero(after & (sign * current >= 0.02 * abs(peak)))[0][0]
    start = float(time[rising] - sign * current[rising] * inductance / abs(before))
    zeros = [zero for zero in crossings(time, current) if zero > time[peak_index]]
    if not zeros:
        raise MeasurementError("the inductor current does not return to zero while the switch is closed")
    zero = zeros[0]
    efficiency = -float(np.interp(zero, time, voltage)) / before
    if not 0 < efficiency < 1:
        raise MeasurementError(f"Cp went from {before:.3g} V to {-efficiency * before:.3g} V, which is no flip")

    near = np.abs(current) >= 0.99 * abs(peak)
    switch = float(np.mean(np.abs(across[near]) / np.abs(current[near])))
    half = zero - start
    return {"half_time": half, "efficiency": efficiency, "peak": abs(peak),
            "r_loop": loop_resistance(efficiency, half, inductance), "r_switch": switch}


def window_mean(time, values, start, stop, what, shortest=0.2e-6):
    if stop - start < shortest:
        raise MeasurementError(f"{what} lasts {1e6 * (stop - start):.3g} us, too short to read")
    return integral(time, values, start, stop) / (stop - start)


def early_flip(time, current, lx, pzn, vr, switch_on, width, settle=0.3e-6):
    """Drops of a PZP-high flip whose switch opens while current still flows.

    The PZN-side device opens at switch_on + width, and the residual current
    then runs through its body diode: LX - PZN is averaged from settle after
    that until the LX-side device opens or the current ends. Once both are
    open the current runs through the LX clamp into VR: LX - VR is averaged
    from settle after the second opening until the current ends.
    """
    first = switch_on + width
    second = first + STAGGER
    if not (time[0] < first and second + settle < time[-1]):
        raise MeasurementError("the early flip's openings lie outside the run")
    flowing = float(np.interp(first, time, current))
    if flowing <= 0:
        raise MeasurementError(f"{flowing:.3g} A flows from PZP to LX as the first device opens, where a residual was expected")
    ends = [zero for zero in crossings(time, current) if zero > first]
    end = ends[0] if ends else float(time[-1])
    if end >= time[-1]:
        raise MeasurementError("the residual current does not end inside the run")

    body = window_mean(time, lx - pzn, first + settle, min(second, end), "the body diode's conduction")
    clamp = window_mean(time, lx - vr, second + settle, end, "the clamp's conduction")
    if body <= 0 or clamp <= 0:
        raise MeasurementError(f"the body diode ({body:.3g} V) and the clamp ({clamp:.3g} V) must both conduct forward")
    return {"v_body": body, "v_clamp": clamp, "residual": flowing}


def sign_levels(time, sign, vlogic, moments):
    """SIGN at each moment as 0 or 1; a level near half the logic rail fails."""
    reads = []
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise MeasurementError(f"SIGN is read at {moment:g} s, outside the run")
        level = float(np.interp(moment, time, sign))
        if abs(level - vlogic / 2) < 0.3 * vlogic:
            raise MeasurementError(f"SIGN sits at {level:.3g} V at {moment:g} s, between the levels")
        reads.append(int(level > vlogic / 2))
    return reads


def polarity_bits(steps, reads):
    """zc_sign_positive and zc_sign_negative from the reads after up and down steps.

    Every up step must read alike, as must every down step, or no single
    pair of bits describes the comparator.
    """
    if len(steps) != len(reads):
        raise MeasurementError(f"{len(reads)} SIGN reads for {len(steps)} steps")
    found = {}
    for step, read in zip(steps, reads):
        if step not in ("up", "down"):
            raise MeasurementError(f"unknown step {step}")
        found.setdefault(step, set()).add(read)
    for step in ("up", "down"):
        if step not in found:
            raise MeasurementError(f"no {step} step was read")
        if len(found[step]) != 1:
            raise MeasurementError(f"SIGN reads both levels after {step} steps")
    return found["up"].pop(), found["down"].pop()


def decision_delay(time, flip, sign, vlogic, reads_after=READ_AFTER):
    """Latest time from FLIP falling to SIGN settling, over the flips after which SIGN moved.

    SIGN has settled when it passes 70% of the logic rail rising or 30%
    falling; a flip that leaves SIGN where it was gives no delay.
    """
    low, high = 0.3 * vlogic, 0.7 * vlogic
    falls = falling_edges(time, flip, low, high)
    if not falls:
        raise MeasurementError("FLIP never falls")
    moves = sorted(rising_edges(time, sign, low, high) + falling_edges(time, sign, low, high))
    delays = []
    for fall in falls:
        inside = [move - fall for move in moves if fall < move <= fall + reads_after]
        if inside:
            delays.append(inside[0])
    if not delays:
        raise MeasurementError("SIGN moved after no flip")
    return worst_highest(delays)


def worst_offset(trips):
    """The trip farthest from zero, with its sign."""
    if not trips:
        raise MeasurementError("no trip points to judge")
    return max(trips, key=abs)


def held_threshold(time, vnvc, vr, on, vrail, settle=AD_SETTLE):
    """Time-weighted mean of VNVC - VR while ON is high, after the loop has settled."""
    late = time >= settle
    high = (on > vrail / 2) & late
    weight = integral(time, high.astype(float), settle, float(time[-1]))
    if weight < 100e-6:
        raise MeasurementError(f"the active diode conducted for {1e6 * weight:.3g} us after {1e6 * settle:.3g} us")
    return integral(time, np.where(high, vnvc - vr, 0.0), settle, float(time[-1])) / weight


def off_delay(time, source, on, vrail):
    """Time from the source current's zero to ON's last fall (positive when ON falls after the zero)."""
    zeros = crossings(time, source)
    if len(zeros) != 1:
        raise MeasurementError(f"the source current crosses zero {len(zeros)} times where once was expected")
    falls = falling_edges(time, on, 0.3 * vrail, 0.7 * vrail)
    if not falls:
        raise MeasurementError("ON never falls")
    if on[-1] > 0.3 * vrail:
        raise MeasurementError("ON is still high at the end of the run")
    return falls[-1] - zeros[0]


def positive(value, what):
    if not value > 0:
        raise MeasurementError(f"{what} = {value:.4g} where a positive value was expected")
    return value


def measure_flip(corner, vrail, folder):
    parameters = {"vrail": vrail, "width": HOLD_WIDTH_US, "stop": HOLD_STOP_US}
    _, where = run_flip(corner, parameters, Path(folder) / "flip_held")
    table = read_table(where / "flip.txt")
    held = held_flip(table.time, table["v(pzp)"] - table["v(pzn)"], table["lind#branch"],
                     table["v(lx)"] - table["v(pzn)"], SWITCH_ON)

    parameters = {"vrail": vrail, "width": EARLY_WIDTH_US, "stop": EARLY_STOP_US}
    _, where = run_flip(corner, parameters, Path(folder) / "flip_early")
    table = read_table(where / "flip.txt")
    early = early_flip(table.time, table["lind#branch"], table["v(lx)"], table["v(pzn)"], table["v(vr)"],
                       SWITCH_ON, EARLY_WIDTH_US * 1e-6)
    return {"r_loop_ohm": held["r_loop"], "r_switch_ohm": held["r_switch"],
            "v_body_v": early["v_body"], "v_clamp_v": early["v_clamp"]}


def measure_zc(corner, vrail, folder):
    where = Path(folder) / "zc_decision"
    run_deck(corner, "zc_decision", {"vrail": vrail}, where)
    table = read_table(where / "zc.txt")
    steps = [step for step, _ in CASES]
    reads = sign_levels(table.time, table["v(sign)"], corner.vlogic, [fall + READ_AFTER for _, fall in CASES])
    rising, falling = polarity_bits(steps, reads)
    delay = decision_delay(table.time, table["v(flip)"], table["v(sign)"], corner.vlogic)

    log = run_deck(corner, "zc_offset", {"vrail": vrail}, Path(folder) / "zc_offset")
    offset = worst_offset([figure(log, "trip_pzn_low_v"), figure(log, "trip_pzn_high_v")])
    return {"zc_delay_ns": delay * 1e9, "zc_offset_v": offset, "zc_sign_positive": rising, "zc_sign_negative": falling}


def measure_ad(corner, vrail, folder):
    where = Path(folder) / "ad"
    run_deck(corner, "ad", {"vrail": vrail}, where)
    table = read_table(where / "ad.txt")
    threshold = held_threshold(table.time, table["v(vnvc)"], table["v(vr)"], table["v(on)"], vrail)
    delay = off_delay(table.time, table["i(vmeter_source)"], table["v(on)"], vrail)
    return {"ad_threshold_v": threshold, "ad_off_delay_us": delay * 1e6}


def measure(corner, vrail, folder):
    """Every block-bench parameter of the behavioural model at one corner and rail."""
    if not vrail > 0:
        raise MeasurementError(f"a rail of {vrail} V")
    folder = Path(folder)
    parameters = measure_flip(corner, vrail, folder)

    log = run_deck(corner, "nvc", {"vrail": vrail}, folder / "nvc")
    parameters["nvc_drop_v"] = positive(figure(log, "nvc_drop_v"), "nvc_drop_v")
    parameters["nvc_current_a"] = positive(figure(log, "nvc_current_a"), "nvc_current_a")

    parameters.update(measure_ad(corner, vrail, folder))

    log = run_deck(corner, "ls_down", {"vrail": vrail}, folder / "ls_down")
    parameters["pzp_trip_v"] = positive(figure(log, "pzp_trip_v"), "pzp_trip_v")

    parameters.update(measure_zc(corner, vrail, folder))

    log = run_deck(corner, "zc_idle", {"vrail": vrail}, folder / "zc_idle")
    leak = worst_highest([figure(log, "leak_lx_high_na"), figure(log, "leak_pzn_high_na")])
    parameters["idle_leak_na"] = positive(leak, "idle_leak_na")

    log = run_deck(corner, "supply", {"vrail": vrail}, folder / "supply")
    parameters["control_ua"] = positive(figure(log, "control_ua"), "control_ua")
    return parameters
