import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import MeasurementError, flowreport, rig

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
ACTIVITY_BENCH = ROOT / "rtl" / "tb" / "flip_cal_activity_tb.sv"
SCOPE = "flip_cal_activity_tb/dut"
DESIGN = "flip_cal"

# slow timing with maximum RC, fast with minimum
RC_RULES = {"slow": "max", "fast": "min"}
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def run(command, log, cwd=ROOT, env=None):
    """Run a tool with its output in log; a non-zero exit fails the flow."""
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


class Flow:
    def __init__(self, work):
        self.work = Path(work).resolve()
        self.home = Path(environment("FLOW_HOME"))
        self.pdk = Path(environment("PDK_ROOT"))
        for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise MeasurementError(f"{tool} is not on PATH")
        self.results = self.work / "results" / "sky130hd" / DESIGN / "base"
        self.logs = self.work / "logs" / "sky130hd" / DESIGN / "base"
        self.reports = self.work / "reports" / "sky130hd" / DESIGN / "base"

    def make(self, *targets, log):
        command = ["make", "--no-print-directory", "-C", str(self.home), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={self.work}", "NUM_CORES=2", *targets]
        return run(command, log)

    def setting(self, name):
        printed = self.make(f"print-{name}", log=self.work / f"print_{name}.log")
        found = re.findall(rf"(?m)^{name}: (\S+)\s*$", printed)
        if len(found) != 1 or not Path(found[0]).is_file():
            raise MeasurementError(f"the flow's {name} is not one readable file")
        return found[0]

    def build(self):
        """The stock flow from RTL to the final layout; returns its CPU and wall seconds."""
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(self.work / folder, ignore_errors=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        self.make("finish", log=self.work / "flow.log")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return cpu, time.monotonic() - start

    def openroad(self, script, name, lib, rules, extra=None):
        env = os.environ | {
            "FLIP_CAL_LIB": lib,
            "FLIP_CAL_ODB": str(self.results / "6_final.odb"),
            "FLIP_CAL_RULES": str(self.pdk / "sky130A" / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rules}.calibre"),
            "FLIP_CAL_SPEF": str(self.work / f"{name}.spef"),
            "FLIP_CAL_SDC": str(SDC),
        } | (extra or {})
        return run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / script)],
                   self.work / f"{name}.log", cwd=self.work, env=env)

    def slacks(self):
        """Setup and hold slack of the routed design, one corner loaded at a time."""
        slacks = {}
        for corner, rules in RC_RULES.items():
            lib = self.setting(f"{corner.upper()}_LIB_FILES")
            log = self.openroad("timing.tcl", f"timing_{corner}", lib, rules)
            slacks[f"setup_slack_{corner}_ns"] = flowreport.worst_slack(log, "max")
            slacks[f"hold_slack_{corner}_ns"] = flowreport.worst_slack(log, "min")
        return slacks

    def activity(self):
        """A VCD of the final netlist over one vibration cycle."""
        cells = self.pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        image = self.work / "activity.vvp"
        dump = self.work / "activity.vcd"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
             str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(self.results / "6_final.v"),
             str(ACTIVITY_BENCH)], self.work / "activity_compile.log")
        log = run(["vvp", "-n", str(image), f"+dump={dump}"], self.work / "activity.log", cwd=self.work)

        # two conduction ends, each with its flip and one code step
        found = re.findall(r"(?m)^flips = (\d+), code = (\d+)$", log)
        if found != [("2", "24")]:
            raise MeasurementError(f"the activity run did not flip twice and return to code 24: {found}")
        return dump

    def power(self, dump):
        lib = self.pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / TYPICAL_LIB
        log = self.openroad("power.tcl", "power_typical", str(lib), "nom",
                            {"FLIP_CAL_SCOPE": SCOPE, "FLIP_CAL_VCD": str(dump)})
        flowreport.annotated_pins(log)
        return flowreport.total_power(log)


def main():
    parser = argparse.ArgumentParser(description="flip_cal through the kit's stock OpenROAD flow")
    parser.add_argument("--out", help="work folder, when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    work = os.environ.get("SIGNOFF_DIR") or arguments.out
    if not work:
        raise MeasurementError("give --out or set SIGNOFF_DIR")
    Path(work).mkdir(parents=True, exist_ok=True)
    flow = Flow(work)

    cpu, wall = flow.build()
    violations = flowreport.route_violations(flow.logs / "5_2_route.json", flow.reports / "5_route_drc.rpt")
    slacks = flow.slacks()
    power = flow.power(flow.activity())

    # cells without well taps and fillers
    metrics = flow.logs / "6_report.json"
    cells = (flowreport.metric(metrics, "finish__design__instance__count")
             - flowreport.metric(metrics, "finish__design__instance__count__class:tap_cell"))
    core_area = flowreport.metric(metrics, "finish__design__core__area")

    print(f"route_violations = {violations}", flush=True)
    for name, value in slacks.items():
        rig.printed(name, value)
    name, value = flowreport.worst(slacks)
    print(f"worst slack: {name}")
    rig.printed("worst_slack_ns", value)
    print(f"power estimate: typical corner ({TYPICAL_LIB}, nominal RC) on the routed netlist 6_final.v, "
          "with the activity of its own Icarus run over one 10 ms vibration cycle")
    rig.printed("logic_power_uw", power * 1e6)
    print(f"cells = {int(cells)}")
    rig.printed("core_area_um2", core_area)
    rig.printed("flow_cpu_s", cpu, 4)
    rig.printed("flow_wall_s", wall, 4)


if __name__ == "__main__":
    rig.bench_main(main, "flow")
