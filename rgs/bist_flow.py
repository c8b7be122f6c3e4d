"""The controller through the kit's stock OpenROAD flow: routing violations and worst slack at both library corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from verilog_to_spice import NetlistError, convert  # noqa: E402

from rgs.access import print_cost  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"
NETLIST_SCRIPT = ROOT / "flow/netlist.tcl"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 30
STA_MINUTES = 5
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def worst_slack(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(rf"worst slack (max|min) {NUMBER}", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        if match.group(1) in found:
            raise FlowError(f"slack {match.group(1)} reported twice")
        found[match.group(1)] = float(match.group(2))
    missing = {"max", "min"} - found.keys()
    if missing:
        raise FlowError(f"no worst slack {' or '.join(sorted(missing))}")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Lowest setup and lowest hold slack over the corners, from {corner: (setup, hold)}."""
    missing = set(CORNERS) - slacks.keys()
    if missing:
        raise FlowError(f"no slack at {', '.join(sorted(missing))}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count in {path}: {error}") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count {count!r} in {path}")
    return count


def flow_variable(folder, name, environment):
    result = subprocess.run(["make", "-s", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                             f"RGS_ROOT={ROOT}", f"print-{name}"],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, flags=re.M)
    if result.returncode or not match:
        raise FlowError(f"flow gives no {name}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return match.group(1)


def run_flow(folder, environment):
    log = folder / "flow.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                                     f"RGS_ROOT={ROOT}"],
                                    cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow ran past {FLOW_MINUTES} minutes, see {log}") from None
    if result.returncode:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("flow failed:\n" + "\n".join(tail))


def corner_slack(folder, results, library, environment):
    corner_environment = dict(environment, RESULTS_DIR=str(results.resolve()), CORNER_LIB=library)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)],
                                cwd=folder, env=corner_environment, capture_output=True, text=True,
                                timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing of {library} ran past {STA_MINUTES} minutes") from None
    (folder / f"slack_{Path(library).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"\[ERROR|^Error", result.stdout + result.stderr, flags=re.M):
        raise FlowError(f"timing with {library} failed: {(result.stdout + result.stderr)[-800:]}")
    return worst_slack(result.stdout)


def spice_netlist(folder, results, environment):
    """The routed netlist with its physical cells as a SPICE subcircuit, written beside the flow's results."""
    verilog = (folder / "rgs_bist_pg.v").resolve()
    netlist_environment = dict(environment, RESULTS_DIR=str(results.resolve()), NETLIST=str(verilog))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(NETLIST_SCRIPT)], cwd=folder,
                                env=netlist_environment, capture_output=True, text=True, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError("writing the netlist ran past its time") from None
    if result.returncode or not verilog.is_file():
        raise FlowError(f"no netlist with power pins: {(result.stdout + result.stderr)[-800:]}")
    kit = Path(environment["PDK_ROOT"]) / KIT_CELLS
    try:
        text, dropped = convert(verilog.read_text(), kit.read_text())
    except NetlistError as error:
        raise FlowError(f"netlist: {error}") from None
    (folder / "rgs_bist.spice").write_text(text)
    return text.count("\nx"), dropped


def main():
    environment = dict(os.environ, TMPDIR="/tmp")
    if not environment.get("FLOW_HOME") or not environment.get("PDK_ROOT"):
        sys.exit("bist_flow: needs FLOW_HOME and PDK_ROOT")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            sys.exit(f"bist_flow: {tool} is not on PATH")
    base = Path(environment["SIGNOFF_DIR"]) if environment.get("SIGNOFF_DIR") else ROOT / "build/bist_flow"
    folder = base / "flow"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    try:
        run_flow(folder, environment)
        results = folder / "results/sky130hd/rgs_bist/base"
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
            if not (results / name).is_file():
                raise FlowError(f"flow left no {name}")
        violations = route_violations(folder / "logs/sky130hd/rgs_bist/base/5_2_route.json")
        slacks = {corner: corner_slack(folder, results, flow_variable(folder, f"{corner.upper()}_LIB_FILES",
                                                                      environment), environment)
                  for corner in CORNERS}
        setup, hold = worst_over_corners(slacks)
        placed, dropped = spice_netlist(folder, results, environment)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"bist_flow: {error}")

    print(f"violations = {violations}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"spice_cells = {placed}")
    print(f"dropped_cells = {dropped}")
    print_cost()


if __name__ == "__main__":
    main()
