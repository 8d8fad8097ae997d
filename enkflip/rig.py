import math
import sys
from pathlib import Path

from . import MeasurementError
from .ngspice import environment

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "rtl" / "flip_cal_cosim.vvp"
CP = 100e-9
FREQUENCY = 100.0


class Corner:
    """What signoff sets for a command bench: the corner, its rail and the files to include."""

    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.vlogic = float(environment("SIGNOFF_VLOGIC"))


def link_logic(folder):
    """ngspice lowers the case of sim_args, so the logic is linked under a lower-case name."""
    if not LOGIC.is_file():
        raise MeasurementError(f"{LOGIC} is missing: run make rtl first")
    link = Path(folder) / "flip_cal_cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    return link.name


def pass_probe(netlist):
    """The probe of the pass device's channel current, named as the netlist names it.

    Extraction renames devices, so the pass is found as the device of the
    ad_pass subcircuit whose gate is GATE and whose channel joins VNVC and VR.
    """
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise MeasurementError(f"{netlist}: no such netlist")
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ad_pass"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and len(words) > 5:
            drain, gate, source = (word.upper() for word in words[1:4])
            if gate == "GATE" and {drain, source} == {"VNVC", "VR"} and "pfet" in words[5]:
                found.append(words[0].lower())
    if len(found) != 1:
        raise MeasurementError(f"{netlist}: {len(found)} pass devices in ad_pass, where one was expected")
    return f"@m.xdut.xpass.{found[0]}.msky130_fd_pr__pfet_g5v0d10v5[id]"


def code_bits(code):
    if not 0 <= code <= 63:
        raise MeasurementError(f"code {code} is not 6 bits")
    return {f"code_bit{bit}": (code >> bit) & 1 for bit in range(6)}


def phase_for_end(end, polarity):
    """Source phase in degrees whose current reaches zero at `end` after a half cycle of that polarity."""
    degrees = -360.0 * FREQUENCY * end
    return degrees + 180.0 if polarity > 0 else degrees


def deck(corner, title, parameters, initial, control, options="abstol=1e-13"):
    """A whole-IP deck: header, cells, the top level, the bench circuit and a control block."""
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice' / 'enkflipbridge.spice'}",
             f'.model flip_cal_logic d_cosim simulation="ivlng" sim_args=["./{link_logic(corner.folder)}"]',
             ".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
             f".include {ROOT / 'benches' / 'rig' / 'ip_bench.cir'}"]
    lines.append(f".option {options}")
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *control, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_code(table, time):
    """The 6-bit code on CODE0..5 at a time, with each bit judged against half the logic rail."""
    code = 0
    for bit in range(6):
        level = table.at(f"v(code{bit})", time)
        high = table.at("v(vdd)", time)
        if abs(level - high / 2) < 0.2 * high:
            raise MeasurementError(f"CODE{bit} sits at {level:.3g} V, between the levels")
        code |= (level > high / 2) << bit
    return code


def printed(name, value, digits=6):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def bench_main(main, name):
    """Run a command bench; a measurement that cannot be made fails the bench."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
