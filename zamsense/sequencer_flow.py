"""Wake-up sequencer through the stock OpenROAD flow."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DEFAULT_FOLDER = ROOT / "build" / "logic" / "sequencer_flow"
DESIGN = "zam_wake_seq"
PLATFORM = "sky130hd"

# Hang guards only: the whole flow takes under two minutes on this block.
FLOW_SECONDS = 1800
STA_SECONDS = 300


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed (the stock flow needs make, yosys and openroad)")
    return path


def environment_folder(name, default=None):
    value = os.environ.get(name) or default
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not a folder ('{value or ''}')")
    return Path(value)


def flow_command(work, flow_home):
    return [tool("make"), "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"ZAM_ROOT={ROOT}",
            f"WORK_HOME={work}", f"FLOW_HOME={flow_home}"]


def flow_corners(work, flow_home):
    """Each of the flow's CORNERS with its Liberty files, as the flow's own make variables give them."""
    result = subprocess.run(flow_command(work, flow_home) + ["print-CORNERS"], cwd=work, capture_output=True,
                            text=True, timeout=STA_SECONDS)
    match = re.search(r"^CORNERS: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow configuration gives no CORNERS:\n{result.stdout}{result.stderr}")
    corners = {}
    for corner in match[1].split():
        variable = f"{corner.upper()}_LIB_FILES"
        result = subprocess.run(flow_command(work, flow_home) + [f"print-{variable}"], cwd=work, capture_output=True,
                                text=True, timeout=STA_SECONDS)
        found = re.search(rf"^{variable}: (.+)$", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not found:
            raise FlowError(f"the flow configuration gives no {variable}")
        corners[corner] = [Path(path) for path in found[1].split()]
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow's CORNERS are {' '.join(corners)}, not slow and fast")
    return corners


def run_flow(work, flow_home, jobs):
    """Take the sequencer to a routed, filled layout with the stock flow."""
    for name in ("make", "yosys", "openroad", "klayout"):
        tool(name)
    if not CONFIG.is_file():
        raise FlowError(f"no flow configuration at {CONFIG}")
    # Each run starts clean, so that no earlier run's results stand in.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = flow_command(work, flow_home) + [f"NUM_CORES={jobs}"]
    print(f"flow: {' '.join(command)}", flush=True)
    with open(work / "make.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow did not end in {FLOW_SECONDS} s; see {work / 'make.log'}")
    if result.returncode != 0:
        tail = "\n".join((work / "make.log").read_text().splitlines()[-20:])
        raise FlowError(f"the flow failed (exit {result.returncode}); end of {work / 'make.log'}:\n{tail}")
    print("flow: done", flush=True)


def route_violations(work):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not report.is_file():
        raise FlowError(f"no routing DRC report at {report}")
    if not metrics.is_file():
        raise FlowError(f"no routing metrics at {metrics}")
    # The router writes one "violation type:" line for each violation, and an empty file for none.
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{metrics}: no DRC count ({error})")
    if not isinstance(counted, int) or counted != listed:
        raise FlowError(f"the router's metrics give {counted} violations and its report lists {listed}")
    return listed


def corner_slack(work, corner, liberty):
    """Worst setup and hold slack of the routed block, with one corner's Liberty loaded."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    files = {"ZAM_ODB": results / "6_final.odb", "ZAM_SDC": results / "6_final.sdc",
             "ZAM_SPEF": results / "6_final.spef"}
    for path in [*files.values(), *liberty]:
        if not path.is_file():
            raise FlowError(f"no {path.name} at {path}")
    environment = dict(os.environ, **{name: str(path) for name, path in files.items()})
    environment["ZAM_LIBERTY"] = " ".join(map(str, liberty))
    command = [tool("openroad"), "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)]
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{corner}: timing did not end in {STA_SECONDS} s")
    output = result.stdout + result.stderr
    (work / f"slack_{corner}.log").write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0 or re.search(r"^\[?ERROR", output, re.MULTILINE):
        raise FlowError(f"{corner}: timing failed (exit {result.returncode}); see {work / f'slack_{corner}.log'}")
    # check_setup lists untimed endpoints and unclocked registers, which would hide paths
    problems = re.findall(r"^Warning: There (?:are|is) \d+ .*$", output, re.MULTILINE)
    if problems:
        raise FlowError(f"{corner}: {'; '.join(problems)}")
    slacks = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^worst {check} slack: (-?\d+(?:\.\d+)?)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{corner}: expected one worst {check} slack, found {len(values)}")
        slacks[check] = float(values[0])
    return slacks


def main():
    parser = argparse.ArgumentParser(description="Route the wake-up sequencer with the stock flow and time it.")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic/sequencer_flow)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for the flow")
    options = parser.parse_args()
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    try:
        flow_home = environment_folder("FLOW_HOME")
        environment_folder("PDK_ROOT")
        work = folder.resolve() / "orfs"
        run_flow(work, flow_home, options.jobs)
        violations = route_violations(work)
        print(f"routing: {violations} DRC violations after detailed routing")
        worst = []
        for corner, liberty in flow_corners(work, flow_home).items():
            slacks = corner_slack(work, corner, liberty)
            print(f"{corner} corner ({' '.join(path.name for path in liberty)}): worst setup slack "
                  f"{slacks['setup']:.4f} ns, worst hold slack {slacks['hold']:.4f} ns")
            worst += slacks.values()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"slack_ns = {min(worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
