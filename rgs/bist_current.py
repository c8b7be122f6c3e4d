"""Supply current of the routed controller's kit cells, without net capacitance, with TM low, in the macro
bench's active window and in sleep."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from rgs.spiceout import SimulationError, require, values

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BITS = 16
PERIOD = 10.0       # ns
EDGE = 0.1
FIRST_RISE = 5.0
Q_DELAY = 2.0       # ns after the clk rise, about the macro's q settling time
SETTLE_CYCLES = 2
WINDOW_CYCLES = 8
STEP = 0.05         # ns
PORTS = (["VDD", "VSS", "CLK", "TM"] + [f"Q{bit}" for bit in range(BITS)] + [f"TA{bit}" for bit in range(4)]
         + ["TD", "TWE", "BIST_DONE", "BIST_PASS"])


def windows():
    """Start and end of the sleep and active windows in ns, each a whole number of periods."""
    sleep_start = FIRST_RISE + SETTLE_CYCLES * PERIOD - 1.0
    sleep = (sleep_start, sleep_start + WINDOW_CYCLES * PERIOD)
    active_start = sleep[1] + SETTLE_CYCLES * PERIOD
    return sleep, (active_start, active_start + WINDOW_CYCLES * PERIOD)


def pwl(points):
    return " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points)


def stimulus():
    sleep, active = windows()
    stop = active[1] + 1.0
    clock = [(0.0, 0)]
    rise = FIRST_RISE
    while rise < stop:
        clock += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
        rise += PERIOD

    # q toggles every bit after every other clk rise, from the settling cycles ahead of the active window on
    q_points = {bit: [(0.0, bit % 2)] for bit in range(BITS)}
    toggle = FIRST_RISE + PERIOD * round((sleep[1] - FIRST_RISE) / PERIOD) + Q_DELAY
    while toggle < stop:
        for bit, points in q_points.items():
            level = points[-1][1]
            points += [(toggle, level), (toggle + EDGE, 1 - level)]
        toggle += 2 * PERIOD

    out = [f"vclk clk_drive 0 pwl({pwl(clock)})", "rclk clk_drive clk 50", "vtm tm_drive 0 0", "rtm tm_drive tm 50"]
    for bit, points in q_points.items():
        out += [f"vq{bit} q{bit}_drive 0 pwl({pwl(points)})", f"rq{bit} q{bit}_drive q{bit} 50"]
    return out, stop


def deck(header, cells_path, netlist_path):
    sleep, active = windows()
    lines, stop = stimulus()
    out = ["rgs_bist supply current with tm low", f".include {header}", f".include {cells_path}",
           f".include {netlist_path}", "", ".option klu", "", "vvdd vdd 0 {vdd}"]
    out += lines
    nodes = ["vdd", "0", "clk", "tm"] + [f"q{bit}" for bit in range(BITS)] + [f"ta{bit}" for bit in range(4)]
    out.append("xbist " + " ".join(nodes + ["td", "twe", "bist_done", "bist_pass", "rgs_bist"]))
    out += ["", ".control", "set num_threads=1", f"tran {STEP}n {stop:.4f}n",
            f"meas tran i_sleep avg i(vvdd) from={sleep[0]:.4f}n to={sleep[1]:.4f}n",
            f"meas tran i_active avg i(vvdd) from={active[0]:.4f}n to={active[1]:.4f}n",
            "let sleep_ua = -i_sleep * 1e6", "let active_ua = -i_active * 1e6", "print sleep_ua active_ua",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def kit_cells(names, kit_text):
    """The kit's subcircuits of the named cells."""
    out = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", kit_text)
        if not match:
            raise SimulationError(f"the kit holds no {name}")
        out.append(match[0])
    return "\n".join(out) + "\n"


def kit_subcircuits(netlist_text, kit_text):
    """The kit's subcircuits of every cell that the netlist places."""
    names = sorted({line.split()[-1] for line in netlist_text.splitlines() if line[:1].lower() == "x"})
    if not names:
        raise SimulationError("the controller's netlist places no cell")
    return kit_cells(names, kit_text)


def check_ports(netlist_text):
    match = re.search(r"(?im)^\.subckt\s+rgs_bist\s+(.*)$", netlist_text)
    if not match or match.group(1).split() != PORTS:
        raise SimulationError("the netlist has no rgs_bist with the controller's ports")


def currents_from_log(text):
    sleep, active = require(values(text), ["sleep_ua", "active_ua"])
    return {"active": active, "sleep": sleep}


def controller_current_ua(environment, netlist, folder):
    """Mean supply current of the controller in uA, {"active": ..., "sleep": ...}, at the header's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    check_ports(netlist_text)
    kit = Path(environment["PDK_ROOT"]) / KIT_CELLS
    cells = folder / "bist_cells.spice"
    cells.write_text(kit_subcircuits(netlist_text, kit.read_text()))

    path = folder / "bist_current.sp"
    path.write_text(deck(environment["SIGNOFF_HEADER"], cells.resolve(), Path(netlist).resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError("the controller's current ran past 600 s") from None
    (folder / "bist_current.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationError(f"ngspice exited {done.returncode}; see {folder / 'bist_current.log'}")
    return currents_from_log(done.stdout)


def main():
    environment = os.environ
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/cosim/rgs_bist.spice"
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        environment["SIGNOFF_HEADER"], environment["PDK_ROOT"]
    except KeyError as error:
        sys.exit(f"bist_current: needs {error}")
    try:
        current = controller_current_ua(environment, netlist, folder)
    except (SimulationError, OSError) as error:
        sys.exit(f"bist_current: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"controller_active_ua = {current['active']:.4f}")
    print(f"controller_sleep_ua = {current['sleep']:.5f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    print(f"peak_mem_mb = {usage.ru_maxrss / 1024:.0f}")


if __name__ == "__main__":
    main()
