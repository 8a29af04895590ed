#!/usr/bin/env python3
# Trim search flow run

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "trim_sar.sdc"
DESIGN = "trim_sar"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "== check_setup"
check_setup -verbose
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"
"""


class FlowError(Exception):
    pass


def drc_count(log_text, report_text):
    """Violations after the last detailed-route iteration, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the detailed-route log does not say that routing completed")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations but its report lists {listed}")
    return count


def floating_pin(netlist_text, pin_path):
    """True when an instance's pin has no net in the netlist."""
    instance, _, pin = pin_path.rpartition("/")
    match = re.search(r"^\s*\S+\s+\\?" + re.escape(instance) + r"\s*\((.*?)\);", netlist_text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"unannotated driver {pin_path} is not in the netlist")
    return f".{pin}(" not in match.group(1).replace(" ", "")


def sta_slacks(output, netlist_text):
    """Setup and hold slack from one corner's OpenSTA run, after its checks."""
    sections = {}
    name = None
    for line in output.splitlines():
        heading = re.match(r"^== (\S+)$", line)
        if heading:
            name = heading.group(1)
            sections[name] = []
        elif name:
            sections[name].append(line)
    for needed in ("check_setup", "annotation", "slack", "end"):
        if needed not in sections:
            raise FlowError(f"the timing report has no {needed} section")

    problems = [line for line in sections["check_setup"] if line.strip()]
    if problems:
        raise FlowError("check_setup is not clean: " + "; ".join(problems))

    annotation = "\n".join(sections["annotation"])
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n?)*)", annotation)
    partial = re.search(r"Found (\d+) partially unannotated drivers\.", annotation)
    if not unannotated or not partial:
        raise FlowError("the annotation report is not in the expected form")
    # Dummy loads of the clock tree drive nothing, so they have no parasitics
    drivers = unannotated.group(2).split()
    if len(drivers) != int(unannotated.group(1)):
        raise FlowError("the annotation report does not list every unannotated driver")
    wired = [pin for pin in drivers if not floating_pin(netlist_text, pin)]
    if wired or int(partial.group(1)):
        raise FlowError("nets without parasitics: " + " ".join(wired or ["(partial)"]))

    slacks = {}
    for line in sections["slack"]:
        match = re.match(r"^worst slack (max|min) (\S+)$", line.strip())
        if match:
            try:
                slacks[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"unreadable slack: {line.strip()}") from None
    if set(slacks) != {"max", "min"}:
        raise FlowError("the slack section lacks a setup or a hold slack")
    for side, value in slacks.items():
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"the {side} slack is unconstrained ({value})")
    return slacks["max"], slacks["min"]


def run(command, log, what):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{what} stopped with status {status}, see {log.relative_to(ROOT)}")


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")

    # Start from an empty folder, so every figure comes from this run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()

    # Synthesise, place, route and extract
    print("flow: running the stock flow on two threads", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         "NUM_CORES=2", "finish"], WORK / "flow.log", "the stock flow")
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    needed = [results / "6_final.v", results / "6_final.spef",
              logs / "5_2_route.log", reports / "5_route_drc.rpt"]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.relative_to(ROOT)}")

    # Count what detailed routing left
    violations = drc_count((logs / "5_2_route.log").read_text(errors="replace"),
                           (reports / "5_route_drc.rpt").read_text(errors="replace"))
    print(f"flow: {violations} violations after detailed routing", flush=True)

    # Time the routed netlist with one corner's Liberty at a time
    netlist_text = (results / "6_final.v").read_text()
    figures = {}
    for corner, liberty in CORNERS.items():
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(
            liberty=Path(flow_home, "platforms", PLATFORM, "lib", liberty),
            netlist=results / "6_final.v", design=DESIGN, sdc=SDC,
            spef=results / "6_final.spef"))
        log = WORK / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, f"OpenSTA at {corner}")
        setup, hold = sta_slacks(log.read_text(errors="replace"), netlist_text)
        print(f"flow: {corner} setup slack {setup} ns, hold slack {hold} ns", flush=True)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)
    print(f"drc_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}")
        sys.exit(1)
