#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = "dldo_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# The logic's handshake is self-timed, so its shortest commit period follows the settling delay of
# the corner. The stock flow times both corners with the slow corner's period; the routed block is
# timed again at the fast corner with the fast settling delays, rising and falling (ns).
SETTLE_FAST_NS = (2.9, 2.7)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if not path:
        fail(f"{name} is not on PATH")
    return path


def run_flow(work, cores):
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = [
        "make", f"--file={FLOW_HOME / 'Makefile'}",
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={cores}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"YOSYS_EXE={tool('yosys')}",
        "finish",
    ]

    # make runs in the work folder because the final report writes into the current directory
    log_path = work / "make.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        print("\n".join(log_path.read_text(errors="replace").splitlines()[-30:]), file=sys.stderr)
        fail(f"the stock flow stopped with status {status} (see {log_path})")


def read_slacks(reports):
    path = reports / "6_slack.txt"
    if not path.exists():
        fail(f"{path} is missing")
    slacks = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold") or fields[1] not in CORNERS:
            fail(f"unexpected line in {path}: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            fail(f"unexpected line in {path}: {line!r}")
        if not math.isfinite(value):
            fail(f"no {fields[0]} slack at the {fields[1]} corner in {path}")
        slacks[fields[0], fields[1]] = value
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                fail(f"no {check} slack at the {corner} corner in {path}")
    return slacks


def read_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        fail(f"no detailedroute__route__drc_errors in {metrics}")

    # the metric and the router's own report must agree
    report = reports / "5_route_drc.rpt"
    listed = report.read_text().count("violation type:") if report.exists() else 0
    if listed != value:
        fail(f"{metrics} gives {value} violations but {report} lists {listed}")
    return value


def fast_loop_slack(results, work):
    """Setup slack of the routed block at the fast corner with the fast corner's commit period."""
    script = work / "fast_loop.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBRARY / 'sky130_fd_sc_hd__ff_100C_1v95.lib'}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_sdc {ROOT / 'flow' / f'{DESIGN}.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        "report_checks -path_delay max -digits 3",
        'puts "worst_setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"',
        "",
    ]))
    environment = dict(os.environ, SETTLE_RISE_NS=str(SETTLE_FAST_NS[0]), SETTLE_FALL_NS=str(SETTLE_FAST_NS[1]))
    result = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            env=environment, timeout=600)
    (work / "fast_loop.log").write_text(result.stdout + result.stderr)
    values = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("worst_setup ")]
    if result.returncode != 0 or len(values) != 1:
        fail(f"the fast-corner timing did not finish (see {work / 'fast_loop.log'})")
    try:
        value = float(values[0])
    except ValueError:
        fail(f"unexpected slack {values[0]!r} in {work / 'fast_loop.log'}")
    if not math.isfinite(value):
        fail(f"no setup slack in {work / 'fast_loop.log'}")
    return value


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of the control logic at the slow and fast corners")
    if "SIGNOFF_DIR" in os.environ:
        default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        default_work = ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work)
    parser.add_argument("--cores", type=int, default=1)
    arguments = parser.parse_args()

    netlist = ROOT / "build" / "logic" / f"{DESIGN}.v"
    if not netlist.exists():
        fail(f"{netlist} is missing: run make gates")
    if not (FLOW_HOME / "Makefile").exists():
        fail(f"no stock flow at {FLOW_HOME}")

    work = arguments.work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    start = time.monotonic()
    run_flow(work, arguments.cores)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).exists():
            fail(f"{results / name} is missing after the flow")
    slacks = read_slacks(reports)
    violations = read_violations(logs, reports)
    loop = fast_loop_slack(results, work)

    # slack: the final report's session on its OpenRCX extraction, both corners loaded (6_slack.txt)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks['setup', corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold', corner]:.4f}")
    # the fast corner again, at its own commit period (OpenSTA on the routed netlist and extraction)
    print(f"setup_slack_fast_loop_ns = {loop:.4f}")
    print(f"setup_slack_ns = {min([loop] + [slacks['setup', corner] for corner in CORNERS]):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.4f}")

    # violations left by the detailed router after its last iteration (5_2_route.json)
    print(f"route_violations = {violations}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
