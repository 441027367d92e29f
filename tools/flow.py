#!/usr/bin/env python3
# Ankora control logic flow

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ankora_ctrl"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
STA_SCRIPT = ROOT / "tools" / "flow.tcl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ORFS_FOLDERS = ("logs", "objects", "reports", "results")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
SEL_END = re.compile(
    rf"^sel\[\d+\] \(output\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((?:MET|VIOLATED)\)$", re.M)


class FlowError(Exception):
    pass


def to_number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what} reads '{text}', not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} reads '{text}'")
    return value


def route_violations(route_log, drc_report):
    """Violations left by the last detailed-routing pass, from its log and its DRC report."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the routing log gives no number of violations")
    logged = to_number(counts[-1], "the routing log's violation count")
    if logged != int(logged) or logged < 0:
        raise FlowError(f"the routing log gives {counts[-1]} violations")

    # Count the report's entries, each a header line and its indented detail lines
    listed = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not (listed and line[0].isspace()):
            raise FlowError(f"the DRC report has an unexpected line: {line.strip()}")
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the routing log {int(logged)}")
    return listed


def corner_figures(sta_log):
    """Worst setup and hold slack and the longest COMP to SEL delay of one corner's log."""
    slacks = {}
    for kind, text in WORST_SLACK.findall(sta_log):
        if kind in slacks:
            raise FlowError(f"the timing log gives the worst {kind} slack twice")
        slacks[kind] = to_number(text, f"the worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log gives no worst {kind} slack")

    sel_delays = [to_number(actual, "the COMP to SEL delay") for _, actual, _ in SEL_END.findall(sta_log)]
    if not sel_delays:
        raise FlowError("the timing log has no COMP to SEL path")
    return {"setup": slacks["max"], "hold": slacks["min"], "comp_sel": max(sel_delays)}


def worst_of(corners):
    """Figures over the corners: the least slack of any corner, COMP to SEL at the slow one."""
    if set(corners) != set(CORNERS):
        raise FlowError(f"timing needs the corners {', '.join(CORNERS)}, not {', '.join(corners)}")
    return {
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
        "comp_sel_ns": corners["slow"]["comp_sel"],
    }


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, **options):
    try:
        return subprocess.run(command, stderr=subprocess.STDOUT, **options).returncode
    except OSError as error:
        raise FlowError(f"{command[0]} cannot be started: {error}")


def run_orfs(work, flow_home, cores):
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "orfs.log"
    print(f"flow: ORFS from synthesis to the final report, log in {log}", flush=True)

    # Run make from the work folder, so that ORFS finds no settings.mk of its own
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    with log.open("w") as handle:
        status = run(command, cwd=work, stdout=handle)
    if status:
        raise FlowError(f"ORFS stopped with status {status}, see {log}")


def run_sta(corner, results, sta_folder, kit_lib):
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("OpenSTA (sta) is not on the PATH")
    env = dict(os.environ,
               FLOW_LIBERTY=str(kit_lib / CORNERS[corner]),
               FLOW_NETLIST=str(results / "6_final.v"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(SDC),
               FLOW_PATHS=str(sta_folder / f"{corner}_paths.rpt"))
    log = sta_folder / f"{corner}.log"
    print(f"flow: timing at the {corner} corner, log in {log}", flush=True)
    with log.open("w") as handle:
        status = run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                     cwd=sta_folder, env=env, stdout=handle)
    if status:
        raise FlowError(f"OpenSTA stopped with status {status} at the {corner} corner, see {log}")
    return read_text(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take ankora_ctrl through ORFS and time it routed")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    work = args.work.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM
    kit_lib = kit / "libs.ref" / "sg13g2_stdcell" / "lib"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    sta_folder = work / "sta"

    try:
        run_orfs(work, flow_home, args.cores)
        violations = route_violations(read_text(logs / "5_2_route.log"),
                                      read_text(reports / "5_route_drc.rpt"))

        shutil.rmtree(sta_folder, ignore_errors=True)
        sta_folder.mkdir(parents=True)
        corners = {}
        for corner in CORNERS:
            corners[corner] = corner_figures(run_sta(corner, results, sta_folder, kit_lib))
            print(f"flow: {corner} corner, setup slack {corners[corner]['setup']:.4f} ns, "
                  f"hold slack {corners[corner]['hold']:.4f} ns, "
                  f"COMP to SEL {corners[corner]['comp_sel']:.4f} ns", flush=True)
        figures = worst_of(corners)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"comp_sel_ns = {figures['comp_sel_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
