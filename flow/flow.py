"""CREBS control logic flow."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
DESIGN = Path("asap7") / "crebs_ctrl" / "base"
WORK_FOLDERS = ("logs", "objects", "reports", "results")
SLACK_TOLERANCE_NS = 0.01

# Report each corner's worst slack, run by the final stage after its own reports
CORNER_TCL = """\
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack -corner $corner -max]"
  puts $report "$corner hold [worst_slack -corner $corner -min]"
}
close $report
"""

# Dump the logic's nets from the first lock on, so that the VCD holds the locked state alone
DUMP_MODULE = """\
module crebs_power_dump;
  initial begin
    wait (crebs_ctrl.lock === 1'b1);
    $dumpfile("{vcd}");
    $dumpvars(0, crebs_ctrl);
  end
endmodule
"""

# Report the routed logic's power at each corner with the simulated activity
POWER_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
read_vcd -scope crebs_ctrl {vcd}

# Clock fdiv at the reference rate, as it runs in lock
create_clock -name fdiv -period 4000 [get_ports fdiv]
set_propagated_clock [get_clocks fdiv]
sta::redirect_file_begin {report}
puts "locked report_activity_annotation"
puts "--------------------------------------------------------------------------"
report_activity_annotation
puts "=========================================================================="
puts "locked report_power"
puts "--------------------------------------------------------------------------"
foreach corner $::env(CORNERS) {{
  puts "Corner: $corner"
  report_power -corner $corner
}}
puts "=========================================================================="
sta::redirect_file_end
"""

# Cell functions for the gate-level simulation, from the platform's typical libraries
CELL_LIBRARIES = ("asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                  "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
                  "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")
LOCKED_CASE = "new_n16"
LOCKED_CYCLES = 500

FILES = {
    "metrics": Path("logs") / DESIGN / "6_report.json",
    "final": Path("reports") / DESIGN / "6_finish.rpt",
    "corners": Path("reports") / DESIGN / "6_corners.rpt",
    "drc": Path("reports") / DESIGN / "5_route_drc.rpt",
    "route": Path("logs") / DESIGN / "5_2_route.log",
    "sdc": Path("results") / DESIGN / "6_final.sdc",
    "locked": Path("reports") / DESIGN / "7_locked_power.rpt",
}


class FlowError(RuntimeError):
    pass


# Flow

def run_flow(folder, cores):
    """Run every stage of the stock flow in the folder, one make call a stage."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME must name the OpenROAD flow's flow folder (now '{flow_home or ''}')")

    # Start from an empty work area, so that make rebuilds every stage
    folder.mkdir(parents=True, exist_ok=True)
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    hook = folder / "corners.tcl"
    hook.write_text(CORNER_TCL)

    settings = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={cores}",
                f"POST_FINAL_REPORT_TCL={hook}"]
    for stage in STAGES:
        print(f"-- {stage}", flush=True)
        make_flow(flow_home, settings, stage, folder / f"make_{stage}.log")


def make_flow(flow_home, settings, target, log):
    with open(log, "w") as stream:
        result = subprocess.run(["make", "-C", flow_home, *settings, target], stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"stage {target} failed with exit {result.returncode}, log in {log}:\n" + "\n".join(tail))


def run_locked_power(folder):
    """Simulate the routed netlist through reset, calibration and lock, and report its power in lock."""
    flow_home = os.environ["FLOW_HOME"]
    results = folder / "results" / DESIGN
    work = folder / "locked"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    netlist = results / "6_final.v"
    for path in (netlist, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"missing flow result {path}")

    # Write the cells' functions as Verilog
    print("-- locked power: cell models", flush=True)
    library = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    script = "".join(f"read_liberty -ignore_miss_func {library / name}\n" for name in CELL_LIBRARIES)
    (work / "cells.ys").write_text(script + f"write_verilog -noattr {work / 'cells.v'}\n")
    result = subprocess.run(["yosys", "-q", "-l", str(work / "cells.log"), "-s", str(work / "cells.ys")],
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (work / "cells.v").is_file():
        raise FlowError(f"yosys could not write the cell models, log in {work / 'cells.log'}")

    # Run the logic bench's case on the routed netlist
    print(f"-- locked power: {LOCKED_CASE} on the routed netlist, {LOCKED_CYCLES} cycles in lock", flush=True)
    sys.path.insert(0, str(ROOT))
    from benches import rtl

    vcd = work / "locked.vcd"
    dump = work / "dump.v"
    dump.write_text(DUMP_MODULE.format(vcd=vcd))
    # Ask vvp for VCD after the runner's own -none, because Icarus takes the last dump format it is given
    os.environ["SIM_CMD_SUFFIX"] = "-vcd"
    try:
        simulator = rtl.Simulator(work, sources=[work / "cells.v", netlist, dump],
                                  build_args=["-s", "crebs_power_dump"])
        case = next(item for item in rtl.bench_cases() if item["name"] == LOCKED_CASE)
        case.update(fit=str(rtl.fit_path(case["corner"])), held_cycles=LOCKED_CYCLES)
        outcome = simulator.run([case], name="case")[0]
    except rtl.BenchError as error:
        raise FlowError(f"gate-level simulation: {error}")
    if outcome["outcome"] != "pass" or outcome["lock_time_s"] is None:
        raise FlowError(f"gate-level simulation of {LOCKED_CASE} did not lock: {'; '.join(outcome['failures'])}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the simulation wrote no VCD {vcd}")

    # Read the activity into OpenSTA on the routed database
    print("-- locked power: report_power with the VCD", flush=True)
    report = folder / FILES["locked"]
    report.unlink(missing_ok=True)
    tcl = work / "power.tcl"
    tcl.write_text(POWER_TCL.format(vcd=vcd, report=report))
    settings = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"RUN_SCRIPT={tcl}",
                "RUN_LOG_NAME_STEM=7_locked_power"]
    make_flow(flow_home, settings, "run", folder / "make_locked.log")


# Reports

def read(files, name):
    path = files[name]
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, title, stage="finish"):
    """Lines of one section of a report, between its rules."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == f"{stage} {title}":
            body = []
            for line in lines[index + 2:]:
                if line.startswith("====="):
                    break
                body.append(line)
            return body
    raise FlowError(f"{stage} report has no section '{title}'")


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return float(value)


def corner_slacks(text):
    """Worst setup and hold slack of each corner in ns, from the flow's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) (setup|hold) (-?[\d.]+(?:e[-+]?\d+)?)\s*", line)
        if not match:
            raise FlowError(f"corner report: unparsed line '{line}'")
        slacks[(match[1], match[2])] = float(match[3]) / 1000
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"corner report has no {check} slack at {corner}")
    return slacks


def derate_pct(text):
    """Derate as the flow wrote it out, the smaller of its early and late parts in percent."""
    if not re.search(r"^create_clock ", text, re.MULTILINE):
        raise FlowError("final SDC has no create_clock")
    factors = {"early": 1.0, "late": 1.0}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late) ([\d.]+)\s*", line)
        if not match:
            raise FlowError(f"final SDC: unparsed line '{line}'")
        factors[match[1]] = float(match[2])
    return round(min(1 - factors["early"], factors["late"] - 1) * 100, 3)


def route_violations(drc_text, route_text):
    """Violations in the routed database's DRC report, checked against the router's own count."""
    count = 0
    for line in drc_text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox\s*=|comment:|congestion information:)", stripped):
            raise FlowError(f"DRC report: unparsed line '{line}'")
    counts = re.findall(r"Number of violations = (\d+)\.", route_text)
    if not counts:
        raise FlowError("route log has no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"route log counts {counts[-1]} violations, DRC report {count}")
    return count


def power_mw(text, stage="finish"):
    """Total power of each corner in mW, from a report's power section."""
    powers = {}
    corner = None
    for line in section(text, "report_power", stage):
        words = line.split()
        if not words:
            continue
        if words[0] == "Corner:":
            corner = words[1]
        elif words[0] == "Total":
            if corner is None or len(words) < 5:
                raise FlowError(f"power report: unparsed line '{line}'")
            powers[corner] = float(words[4]) * 1e3
    for corner in CORNERS:
        if corner not in powers:
            raise FlowError(f"power report has no total at {corner}")
    return powers


def annotated_pins(text):
    """Pins that took their activity from the VCD; any pin left unannotated fails."""
    counts = {}
    for line in section(text, "report_activity_annotation", "locked"):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(vcd|unannotated|[\w ]+?)\s+(\d+)\s*", line)
        if not match:
            raise FlowError(f"activity annotation: unparsed line '{line}'")
        counts[match[1]] = int(match[2])
    if not counts.get("vcd"):
        raise FlowError("no pin took its activity from the VCD")
    unset = sum(count for source, count in counts.items() if source != "vcd")
    if unset:
        raise FlowError(f"{unset} pins have no activity from the VCD")
    return counts["vcd"]


def figures(files):
    """Every figure of the run, each read from the flow's own reports."""
    try:
        metrics = json.loads(read(files, "metrics"))
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are not JSON: {error}")
    final = read(files, "final")
    slacks = corner_slacks(read(files, "corners"))

    # Check the worst slack of both corners against the final report's metrics
    result = {}
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = metric(metrics, key) / 1000
        lowest = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(worst - lowest) > SLACK_TOLERANCE_NS:
            raise FlowError(f"{check} slack {worst:.3f} ns in the metrics, {lowest:.3f} ns over the corners")
        result[f"{check}_slack_ns"] = round(worst, 4)
    section(final, "report_worst_slack")

    result["derate_pct"] = derate_pct(read(files, "sdc"))
    result["route_violations"] = route_violations(read(files, "drc"), read(files, "route"))
    powers = power_mw(final)
    result["power_mw"] = round(powers[POWER_CORNER], 4)
    result["power_slow_mw"] = round(powers["slow"], 4)
    locked = read(files, "locked")
    result["locked_vcd_pins"] = annotated_pins(locked)
    powers = power_mw(locked, "locked")
    result["power_locked_mw"] = round(powers[POWER_CORNER], 4)
    result["power_locked_slow_mw"] = round(powers["slow"], 4)
    result["cells"] = int(metric(metrics, "finish__design__instance__count__stdcell"))
    result["area_um2"] = round(metric(metrics, "finish__design__instance__area__stdcell"), 2)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = round(slacks[(corner, check)], 4)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--reports", type=Path, help="read the reports in this folder, named as the flow names them, "
                        "and run no flow")
    args = parser.parse_args(argv)

    try:
        if args.reports:
            files = {name: args.reports / path.name for name, path in FILES.items()}
        else:
            folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
            folder = folder.resolve()
            print(f"-- running the flow of crebs_ctrl in {folder} on {args.cores} cores", flush=True)
            start = time.monotonic()
            run_flow(folder, args.cores)
            run_locked_power(folder)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"-- flow took {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes, "
                  f"{(time.monotonic() - start) / 60:.1f} minutes wall, load {os.getloadavg()[0]:.1f}", flush=True)
            files = {name: folder / path for name, path in FILES.items()}
        result = figures(files)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
