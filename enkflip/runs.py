import numpy as np

from . import MeasurementError
from . import measure, rig, trim
from .ngspice import analysis_seconds, reversals, run
from .solver import SETTINGS
from .waveform import integral, read_table

CONDUCTION_END = 30e-6
# ON falls once VNVC has sunk to within about 1 mV of VR, which the reversed
# source current takes 150 to 200 us after the current zero to bring about
FLIP_RUN = 300e-6
DROP = 0.010


def simulate(corner, title, parameters, initial, control, name, transducer=None):
    """Run a whole-IP deck, trying the next solver settings only where the timestep collapsed."""
    for attempt, options in enumerate(SETTINGS):
        try:
            text = rig.deck(corner, title, parameters, initial, control, options)
            if transducer:
                text = with_transducer(text, transducer)
            return run(text, corner.folder, name), attempt
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(SETTINGS) - 1:
                raise
            print(f"{name}: timestep collapsed with {options}, trying again", flush=True)


def one_flip(corner, code, polarity, vrail, name):
    """About 100 us of the whole IP around one conduction end, with `code` loaded after reset.

    Returns the code before and after the flip, the flip's efficiency and
    the charge drawn from the rail while the switch was on.
    """
    parameters = {"voc": 1.0, "phase": rig.phase_for_end(CONDUCTION_END, polarity), "vrail": vrail,
                  "rhold": 0.5, "logic_on": 1, "cr": 1e-6, "flip_on": 1, "code_load_on": 1, **rig.code_bits(code)}
    high = vrail + DROP
    initial = {"pzp": high, "pzn": 0.0} if polarity > 0 else {"pzp": 0.0, "pzn": high}
    table_name = f"{name}.txt"
    vectors = ("v(pzp) v(pzn) v(vdd) v(xdut.flip_a) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) "
               "i(vmeter_vr) i(vmeter_vcc)")
    control = [f"save {vectors}", f"tran 10n {FLIP_RUN + code * 1e-6:.6g} 0 50n", f"wrdata {table_name} {vectors}"]
    log, retries = simulate(corner, f"one flip at code {code}", parameters, initial, control, name)
    table = read_table(corner.folder / table_name)

    loaded = rig.read_code(table, 10e-6)
    if loaded != code:
        raise MeasurementError(f"{name}: code {code} was not loaded (read {loaded})")
    flips = measure.rising_edges(table.time, table["v(xdut.flip_a)"], 0.3 * corner.vlogic, 0.7 * corner.vlogic)
    if len(flips) != 1:
        raise MeasurementError(f"{name}: {len(flips)} flips where one was expected")
    start = flips[0]
    done = start + (code + 3) * 1e-6 + 5e-6
    if done > table.time[-1]:
        raise MeasurementError(f"{name}: the flip at code {code} does not finish inside the run")
    voltage = table["v(pzp)"] - table["v(pzn)"]
    efficiency = measure.flip_efficiency(table.time, voltage, start - 0.2e-6, done)
    # the VR pin current is positive into the rail, so the rail's draw is its negative part
    delivered, drawn = measure.split_charge(table.time, table["i(vmeter_vr)"], start, done)
    after = rig.read_code(table, table.time[-1] - 1e-6)
    return {"code": code, "after": after, "step": trim.step_from_codes(code, after), "efficiency": efficiency,
            "start": start, "rail_charge": drawn, "reversals": reversals(log), "retries": retries, "table": table}


def calibrate(corner, vrail, name, runs=12):
    """The trim search: one-flip runs from code 28, alternating polarity, until the sign turns."""
    results = []

    def step_after(code):
        polarity = 1 if len(results) % 2 == 0 else -1
        result = one_flip(corner, code, polarity, vrail, f"{name}_{len(results):02d}")
        results.append(result)
        print(f"trim: code {code} polarity {polarity:+d} steps {result['step']:+d} "
              f"efficiency {result['efficiency']:.4f}", flush=True)
        return result["step"]

    code, _ = trim.walk(step_after, start=trim.SEARCH_START, runs=runs)
    return code, results


PERIOD = 1.0 / rig.FREQUENCY
MEASURED = (PERIOD + 0.2e-3, 2 * PERIOD + 0.2e-3)


def whole_cycles(corner, code, vrail, name, pass_current, eta=0.65):
    """A pre-charged settling cycle and a measured cycle of the whole IP at Voc = 1.0 V.

    The run starts at a current zero just after a flip, with Cp holding
    eta vrail, and the measured cycle starts after the second flip.
    """
    parameters = {"voc": 1.0, "phase": 0.0, "vrail": vrail, "rhold": 0.5, "logic_on": 1, "cr": 1e-6, "flip_on": 1, "code_load_on": 1,
                  **rig.code_bits(code)}
    initial = {"pzp": eta * vrail, "pzn": 0.0}
    table_name = f"{name}.txt"
    # room for the flip that closes the measured cycle, up to 500 us after its current zero
    stop = MEASURED[1] + 0.3e-3
    vectors = (f"v(rail) v(vdd) v(xdut.on) i(vmeter_vr) i(vmeter_vcc) i(vmeter_vdd) {pass_current} "
               "v(xdut.vnvc) v(vr) v(pzp) v(pzn) i(vmeter_source) lind#branch v(xdut.flipx_a) v(xdut.flipn_a) v(xdut.gx) v(xdut.gn) v(lx) "
               "v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)")
    control = [f"save {vectors}", f"tran 20n {stop} 0 2u", f"wrdata {table_name} {vectors}"]
    log, retries = simulate(corner, f"whole IP at code {code}", parameters, initial, control, name)
    table = read_table(corner.folder / table_name)

    start, stop = MEASURED
    time = table.time
    rail = table["v(rail)"]
    # meters read positive from the IP into the rail (VR) and from the rail into the IP (VCC, VDD)
    delivered = table["i(vmeter_vr)"]
    control_current = table["i(vmeter_vcc)"]
    net = measure.net_power(time, rail, delivered, control_current, start, stop)
    available = measure.available_power(rig.CP, rig.FREQUENCY, 1.0)
    # half cycles run from one flip to the next, since ON falls well after the current zero
    starts, offs = flip_times(table, corner.vlogic)
    halves = [(begin, end) for begin, end in zip(starts, starts[1:]) if start - PERIOD / 4 <= begin <= stop - PERIOD / 4]
    if len(halves) < 2:
        raise MeasurementError(f"{name}: {len(halves)} half cycles between flips in the measured cycle, where two were expected")
    counts = measure.pulses_per_window(time, table["v(xdut.on)"], 0.3 * vrail, 0.7 * vrail, halves)
    intervals = measured_intervals(table, starts, offs, start, stop)

    # the probe reads the channel current's magnitude, so the voltage across the pass signs it
    pass_signed = measure.signed_by_voltage(table[pass_current], table["v(xdut.vnvc)"] - table["v(vr)"])
    forward, _ = measure.split_charge(time, pass_signed, start, stop)
    rail_charge = integral(time, delivered, start, stop)
    if not 0.8 * rail_charge < forward < 1.2 * rail_charge:
        raise MeasurementError(f"{name}: the pass carried {forward:.3g} C forward against {rail_charge:.3g} C into the rail")

    # the flip's first edge kicks the floating transducer's common mode; each
    # flip window runs to 5 us after both devices are off, past the diode tail
    flips = [(begin, off + 5e-6) for begin, off in zip(starts, offs) if start <= begin <= stop]
    if not flips:
        raise MeasurementError(f"{name}: no flip in the measured cycle")

    return {
        "net_power_ratio": net / available,
        "pz_min_v": measure.least(time, [table["v(pzp)"], table["v(pzn)"]], start, stop),
        "vr_flip_peak_ma": 1e3 * measure.peak_in_windows(time, delivered, flips),
        "reverse_charge_pct": measure.reverse_charge_pct(time, pass_signed, start, stop),
        "control_ua": measure.mean(time, control_current, start, stop) * 1e6,
        "ad_pulses": measure.worst_count(counts),
        "logic_power_uw": measure.mean(time, table["v(vdd)"] * table["i(vmeter_vdd)"], start, stop) * 1e6,
        "charge_lost_pct": charge_lost(table, intervals),
        **sshi_terms(table, intervals, vrail),
        "code_end": rig.read_code(table, time[-1]),
        "cpu_s": analysis_seconds(log),
        "reversals": reversals(log),
        "retries": retries,
    }


def flip_times(table, vlogic):
    """Starts of the flips, and for each the time at which both switch devices are commanded off."""
    time = table.time
    low, high = 0.3 * vlogic, 0.7 * vlogic
    # both devices turn on together and off one after the other
    command = np.maximum(table["v(xdut.flipx_a)"], table["v(xdut.flipn_a)"])
    starts = measure.rising_edges(time, command, low, high)
    offs = measure.falling_edges(time, command, low, high)
    return starts, [min((off for off in offs if off > flip), default=time[-1]) for flip in starts]


def measured_intervals(table, starts, offs, start, stop):
    """The intervals between flips that begin in the measured cycle.

    Each interval runs from the end of a flip's diode tail to the next flip,
    so Cp's inversion never falls inside one.
    """
    windows = measure.quiet_windows(table.time, starts, offs, table["lind#branch"])
    inside = [(begin, end) for begin, end in windows if start - PERIOD / 4 <= begin <= stop - PERIOD / 4]
    if len(inside) < 2:
        raise MeasurementError(f"{len(inside)} intervals between flips in the measured cycle, where two were expected")
    return inside


def sshi_terms(table, intervals, vrail):
    """What the SSHI expression assumes, read from the run.

    The expression on the run's own voltages (the voltage each flip leaves and
    the voltage at which the next flip starts), the conduction drop at the
    flip's start over VR, the voltage a flip leaves as a share of VR, the
    source's charge between flips as a share of 2 Cp Voc, and how long after
    the source current's zero each flip starts.
    """
    voltage = table["v(pzp)"] - table["v(pzn)"]
    pairs = measure.interval_ends(table.time, voltage, intervals)
    source = table["i(vmeter_source)"]
    return {"sshi_run_ratio": measure.sshi_ratio(pairs, vrail, 1.0),
            "conduction_drop_mv": 1e3 * (float(np.mean([last for _, last in pairs])) - vrail),
            "after_flip_share": float(np.mean([first for first, _ in pairs])) / vrail,
            "source_share_pct": 100 * measure.source_share(table.time, source, intervals, rig.CP, 1.0),
            "flip_delay_us": 1e6 * float(np.mean(measure.delays_after_zero(table.time, source, [end for _, end in intervals])))}


def charge_lost(table, inside):
    """Worst charge balance of the intervals between flips of the measured cycle."""
    time = table.time
    voltage = table["v(pzp)"] - table["v(pzn)"]
    scale = 2 * rig.CP * 1.0
    return measure.worst_highest([measure.charge_lost_pct(time, table["i(vmeter_source)"], voltage, table["i(vmeter_vr)"],
                                                          rig.CP, begin, end, scale) for begin, end in inside])


# transducer parameters of the bench circuit, which gives each a default
TRANSDUCER = ("cp", "freq", "lind")
BENCH_CIRCUIT = "ip_bench.cir"


def check_transducer(transducer):
    unknown = sorted(set(transducer) - set(TRANSDUCER))
    if unknown:
        raise MeasurementError(f"unknown transducer parameters: {', '.join(unknown)}")
    for name, value in transducer.items():
        if not value > 0:
            raise MeasurementError(f"transducer parameter {name} must be positive, not {value}")
    return transducer


def with_transducer(text, transducer):
    """A whole-IP deck with the transducer's parameters set after the bench circuit's own defaults.

    ngspice keeps the last value given to a parameter, so the line must
    follow the circuit's include.
    """
    check_transducer(transducer)
    lines = text.split("\n")
    places = [index for index, line in enumerate(lines) if line.startswith(".include") and line.endswith(BENCH_CIRCUIT)]
    if len(places) != 1:
        raise MeasurementError(f"the deck includes {BENCH_CIRCUIT} {len(places)} times, not once")
    line = ".param " + " ".join(f"{name}={value:.9g}" for name, value in transducer.items())
    return "\n".join(lines[:places[0] + 1] + [line] + lines[places[0] + 1:])


def restart(corner, vrail, name, cycles=4, voc=1.0, transducer=None):
    """The whole IP from reset with Cp discharged.

    Gives the vibration cycles until the active diode first conducts, the
    flips before it, the least interval between two flips over the vibration
    period, the half cycles after the first conduction in which it did not
    conduct, and the code at the end.
    """
    transducer = check_transducer(transducer or {})
    period = 1.0 / transducer.get("freq", rig.FREQUENCY)
    parameters = {"voc": voc, "phase": 0.0, "vrail": vrail, "rhold": 0.5, "logic_on": 1, "cr": 1e-6, "flip_on": 1,
                  "code_load_on": 0, **rig.code_bits(0)}
    table_name = f"{name}.txt"
    vectors = ("v(rail) v(vdd) v(xdut.on) v(xdut.flip_a) "
               "v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)")
    control = [f"save {vectors}", f"tran 20n {cycles * period} 0 2u", f"wrdata {table_name} {vectors}"]
    log, retries = simulate(corner, "restart from reset", parameters, {"pzp": 0.0, "pzn": 0.0}, control, name,
                            transducer)
    table = read_table(corner.folder / table_name)
    conducts = measure.rising_edges(table.time, table["v(xdut.on)"], 0.3 * vrail, 0.7 * vrail)
    flips = measure.rising_edges(table.time, table["v(xdut.flip_a)"], 0.3 * corner.vlogic, 0.7 * corner.vlogic)
    least = least_interval(flips, period) if len(flips) > 1 else None
    if not conducts:
        spacing = f", the least {least:.3f} periods apart" if least is not None else ""
        raise MeasurementError(f"{name}: no conduction within {cycles} cycles, after {len(flips)} flips{spacing}")
    return {"cycles": conducts[0] / period, "flips": sum(flip < conducts[0] for flip in flips),
            "least_interval": least_interval(flips, period),
            "missed": missed_half_cycles(conducts, table.time[-1], period),
            "code_end": rig.read_code(table, table.time[-1]), "reversals": reversals(log), "retries": retries}


def restart_misses(figures, max_cycles=None, min_interval=None):
    """What a restart run missed: conduction later than max_cycles, or two flips closer than min_interval periods."""
    missed = []
    if max_cycles is not None and not figures["cycles"] <= max_cycles:
        missed.append(f"conduction after {figures['cycles']:.3g} cycles, later than {max_cycles:g}")
    if min_interval is not None and not figures["least_interval"] >= min_interval:
        missed.append(f"two flips {figures['least_interval']:.3g} periods apart, closer than {min_interval:g}")
    return missed


def least_interval(flips, period):
    """The shortest time between two successive flip starts, over the vibration period."""
    if len(flips) < 2:
        raise MeasurementError(f"{len(flips)} flips hold no interval")
    if not period > 0:
        raise MeasurementError(f"the vibration period must be positive, not {period}")
    gaps = np.diff(np.asarray(flips, dtype=float))
    if not np.all(np.isfinite(gaps)) or np.any(gaps <= 0):
        raise MeasurementError("flip times must be finite and rising")
    return float(gaps.min()) / period


def missed_half_cycles(conducts, stop, period=PERIOD):
    """Half cycles after the first conduction that hold no conduction start.

    The half cycles are centred on the first conduction start, and only
    those that end before the run does are counted.
    """
    if not conducts:
        raise MeasurementError("no conduction to count from")
    half = period / 2
    begin = conducts[0] - half / 2
    whole = int((stop - begin) // half)
    return sum(not any(begin + k * half <= edge < begin + (k + 1) * half for edge in conducts) for k in range(whole))
