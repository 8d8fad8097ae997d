import math
import re
import subprocess
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "model_top"

CODE_MIN = 16
CODE_MAX = 47

# bench constants and their defaults; the model requires every other name
CONSTANTS = {"voc_v": 1.0, "cp_f": 100e-9, "freq_hz": 100.0, "l_h": 1e-3, "clock_hz": 1e6}
NAMES = ("vr_v", "voc_v", "cp_f", "freq_hz", "l_h", "clock_hz", "r_loop_ohm", "r_switch_ohm", "v_body_v",
         "v_clamp_v", "nvc_drop_v", "nvc_current_a", "ad_threshold_v", "ad_off_delay_us", "pzp_trip_v",
         "zc_delay_ns", "zc_offset_v", "zc_sign_positive", "zc_sign_negative", "control_ua", "idle_leak_na")

FLIP_FIELDS = ("index", "time_us", "code_before", "code_after", "v_before", "v_after", "efficiency",
               "residual_ma", "sign")
WHOLE_FIELDS = ("index", "code_before", "code_after", "sign")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
PARAMETER = re.compile(r"^([a-z_]+)\s*=\s*(\S+)$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text!r} is not finite")
    return value


def read_params(path):
    """A parameter set written as `name = value` lines, with # comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    params = {}
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        found = PARAMETER.match(line)
        if not found:
            raise MeasurementError(f"{path}: line {count} is not `name = value`: {line!r}")
        name, text = found.groups()
        if name in params:
            raise MeasurementError(f"{path}: {name} is given twice")
        params[name] = number(text, f"{path}: {name}")
    return check_params(params)


def check_params(params):
    """Known names with finite values; the required names are checked by the model itself."""
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise MeasurementError(f"unknown model parameters: {', '.join(unknown)}")
    return {name: number(value, name) for name, value in params.items()}


def write_params(params, path):
    params = check_params(params)
    Path(path).write_text("".join(f"{name} = {params[name]!r}\n" for name in NAMES if name in params))


def execute(binary, params, folder, target, settings=()):
    """One run of a Verilator binary of model/ in folder on params, with params.txt and TARGET.log kept there.

    target names the make target that builds the binary; settings are more
    plusargs. Returns the run's standard output and its whole output.
    """
    binary = Path(binary)
    if not binary.is_file():
        raise MeasurementError(f"{binary} is missing: run make {target}")
    params = check_params(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(params, folder / "params.txt")

    arguments = [f"+{name}={value!r}" for name, value in params.items()] + list(settings)
    result = subprocess.run([str(binary), *arguments, "+verilator+quiet"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{target}.log").write_text(output)
    if result.returncode != 0:
        fatal = [line for line in output.splitlines() if "%Fatal" in line or "%Error" in line]
        raise MeasurementError(f"the {target} run failed in {folder}: {'; '.join(fatal[:2]) or f'exit {result.returncode}'}")
    return result.stdout, output


def run(params, folder, mode, **settings):
    """One run of the model binary in folder, with params.txt and model.log kept there."""
    plusargs = [f"+mode={mode}"] + [f"+{name}={value}" for name, value in settings.items()]
    stdout, _ = execute(BINARY, params, folder, "model", plusargs)
    return parse(stdout, str(Path(folder) / "model.log"))


def parse(text, source="model output"):
    """The figures and the per-flip table of one run; any other line fails."""
    figures, flips = {}, []
    for count, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        words = line.split()
        if words[0] == "flip":
            if len(words) != len(FLIP_FIELDS) + 1:
                raise MeasurementError(f"{source}: line {count} has {len(words) - 1} flip fields, not {len(FLIP_FIELDS)}")
            flip = {name: number(word, f"{source}: line {count} {name}") for name, word in zip(FLIP_FIELDS, words[1:])}
            for name in WHOLE_FIELDS:
                if flip[name] != int(flip[name]):
                    raise MeasurementError(f"{source}: line {count} {name} is not a whole number")
                flip[name] = int(flip[name])
            if flip["index"] != len(flips) + 1:
                raise MeasurementError(f"{source}: line {count} is flip {flip['index']}, not {len(flips) + 1}")
            flips.append(flip)
            continue
        found = FIGURE.match(line)
        if not found:
            raise MeasurementError(f"{source}: line {count} is neither a figure nor a flip: {line!r}")
        name, word = found.groups()
        if name in figures:
            raise MeasurementError(f"{source}: {name} is printed twice")
        figures[name] = number(word, f"{source}: {name}")

    if "flips" not in figures:
        raise MeasurementError(f"{source}: no figure flips")
    if figures["flips"] != len(flips):
        raise MeasurementError(f"{source}: flips = {figures['flips']:g} but {len(flips)} flip lines")
    return figures, flips


def figure(figures, name, source="model output"):
    if name not in figures:
        raise MeasurementError(f"{source}: no figure {name}")
    return figures[name]


def calibrate(params, folder, flips=64):
    """Flips from reset with Cp discharged, counted from the first restart flip."""
    figures, table = run(params, folder, "calibrate", flips=flips)
    figure(figures, "code_end")
    if len(table) != flips:
        raise MeasurementError(f"{folder}: {len(table)} of {flips} flips happened within the cycle limit")
    return table


def fixed(params, folder, code, cycles=3):
    """The run with the code held: figures of its last cycle and every flip."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise MeasurementError(f"code {code} lies outside {CODE_MIN} to {CODE_MAX}")
    figures, table = run(params, folder, "fixed", code=code, cycles=cycles)
    for name in ("efficiency", "rail_power_w", "net_power_w", "net_power_ratio", "flips_measured"):
        figure(figures, name, str(folder))
    if figures["flips_measured"] < 1:
        raise MeasurementError(f"{folder}: no flip in the measured cycle at code {code}")
    return figures, table


def power(params, folder, code, cycles=3):
    """Net power over Pavs, rail power (W) and mean flip efficiency of the measured cycle."""
    figures, _ = fixed(params, folder, code, cycles)
    return figures["net_power_ratio"], figures["rail_power_w"], figures["efficiency"]


def efficiency_by_code(params, folder, cycles=3):
    folder = Path(folder)
    return {code: fixed(params, folder / f"code_{code}", code, cycles)[0]["efficiency"]
            for code in range(CODE_MIN, CODE_MAX + 1)}


def pick_optimum(efficiencies):
    """The code of highest efficiency; of two equal, the lower code."""
    if not efficiencies:
        raise MeasurementError("no efficiencies to pick from")
    for code, efficiency in efficiencies.items():
        if not CODE_MIN <= code <= CODE_MAX:
            raise MeasurementError(f"code {code} lies outside {CODE_MIN} to {CODE_MAX}")
        number(efficiency, f"efficiency at code {code}")
    return min(efficiencies, key=lambda code: (-efficiencies[code], code))


def optimum_code(params, folder, cycles=3):
    return pick_optimum(efficiency_by_code(params, folder, cycles))


def settle_flips(codes, optimum, run_length):
    """Flips from reset after which the code stays within 1 of optimum to the end of the run.

    codes holds the code after each flip. A run whose last code lies
    outside gives run_length + 1.
    """
    if len(codes) != run_length or run_length < 1:
        raise MeasurementError(f"{len(codes)} codes for a run of {run_length} flips")
    settled = run_length + 1
    for index in range(len(codes), 0, -1):
        if abs(codes[index - 1] - optimum) > 1:
            break
        settled = index
    return settled


def expression_ratio(vr, voc, eta):
    """The SSHI expression 2 Cp f VR (2 Voc - (1 - eta) VR) over Pavs = Cp f Voc^2."""
    if vr <= 0 or voc <= 0 or not 0 <= eta <= 1:
        raise MeasurementError(f"the SSHI expression needs a positive VR and Voc and eta within 0 to 1 "
                               f"(VR {vr}, Voc {voc}, eta {eta})")
    return 2 * vr * (2 * voc - (1 - eta) * vr) / voc ** 2


def difference_pct(value, reference):
    """|value - reference| as a share of the reference, such as model power against the expression."""
    if not reference > 0:
        raise MeasurementError(f"the reference is {reference:g}, so no share of it can be taken")
    return 100 * abs(number(value, "compared value") - reference) / reference


def polarity(params):
    """What SIGN reads after a positive LX step less what it reads after a negative one."""
    for name in ("zc_sign_positive", "zc_sign_negative"):
        if params.get(name) not in (0, 1):
            raise MeasurementError(f"{name} is {params.get(name)!r}, not 0 or 1")
    return int(params["zc_sign_positive"]) - int(params["zc_sign_negative"])
