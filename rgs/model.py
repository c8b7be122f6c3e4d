"""Read access, write time and bit-failure probability of riegroundsram, from block benches at one corner."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from rgs.bist_current import KIT_CELLS, kit_cells
from rgs.snm_post import CurveError, lobe_squares, read_curve
from rgs.spiceout import SimulationError, require, values

ROOT = Path(__file__).resolve().parents[1]
BITS = 16
OFFSET_BOUND_MV = 50.0
SENSE_SPLITS_MV = (40.0, 80.0, 160.0, 320.0)
SHIFT_STEP_MV = 30.0
SENSE_STEP_MV = 40.0
SENSE_STEPS = 6

# VG at which the assisted write limit is searched, a level that the row reaches at every corner in its all-bit write
ASSIST_PROBE_MV = 100.0
CELL_DEVICES = ("xmpgq", "xmpgqb", "xmpdq", "xmpdqb", "xmpuq", "xmpuqb")

# A cell's write shift is a threshold shift applied to both of its access devices, positive making them weaker.
# These are the devices with leverage on the write; the pull-down of the node that is low before the write has
# almost none.
ACCESS_DEVICES = ("xmpgq", "xmpgqb")

# the written cell takes a 0 into q, so q's access device and pull-up fight; the opposite write is the mirror
MIRROR = {"xmpgq": "xmpgqb", "xmpgqb": "xmpgq", "xmpdq": "xmpdqb", "xmpdqb": "xmpdq", "xmpuq": "xmpuqb",
          "xmpuqb": "xmpuq"}

# the devices of the cell that carry its read current when q holds 0
READ_DEVICES = ("xmpgq", "xmpdq")

# The precharge devices and the tail of the sense amplifier are left out of its offset, because they are off or
# shared while the latch resolves, and so are the latch pull-ups, which moved it by 0.04 mV per mV at tt.
SENSE_DEVICES = ("xm1", "xm2", "xm3", "xm4")

# limit search for the write, in mV of shift on both access devices, and the distances of the timed points below it
WRITE_BRACKET_MV = (-300.0, 1000.0)
WRITE_STEPS = 11
LADDER_MV = (4.0, 12.0, 36.0, 108.0)
SENSITIVITY_HALF_MV = 90.0
SENSITIVITY_STEPS = 8

# threshold mismatch in mV um over sqrt(W L); the nfet also takes the geometry factor of its delvto
# The pull-up figure is the architecture's for pfet_01v8_hvt. The kit's _mm sections give 5.86 for pfet_01v8 and
# nothing for the hvt device, and 5.5 is within the 10% that the lobes' spread can resolve.
PELGROM_MV_UM = {"sky130_fd_pr__nfet_01v8": 3.36, "sky130_fd_pr__pfet_01v8_hvt": 5.5,
                 "sky130_fd_pr__pfet_01v8": 5.86}


def locked_corners(path=ROOT / "signoff/riegroundsram.limits.toml"):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: (corner["process"], float(corner["vdd"]), float(corner["temp"])) for corner in corners}


CORNERS = locked_corners()


# decks

def own_lines(path):
    """A project deck less its title and .end, with the project's includes made absolute."""
    out = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        out.append(line)
    return out


def with_params(lines, **params):
    out = []
    for line in lines:
        for name, value in params.items():
            line = re.sub(rf"(?i)^\.param\s+{name}\s*=.*", f".param {name} = {value}", line)
        out.append(line)
    return out


def run_deck(text, folder, name, timeout=1200):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {name}; see {folder / name}.log")
    return values(done.stdout)


@dataclass
class Kit:
    """What a deck includes ahead of its circuit: models, temperature and supply, then the cells."""
    lines: list
    vdd: float
    netlist_text: str = ""

    def deck(self, title, body, control):
        return "\n".join([title, *self.lines, *body, ".control", "set num_threads=1", *control, ".endc",
                          ".end"]) + "\n"


def signoff_kit(environment):
    netlist = environment["SIGNOFF_NETLIST"]
    return Kit([f".include {environment['SIGNOFF_HEADER']}", f".include {netlist}"],
               float(environment["SIGNOFF_VDD"]), Path(netlist).read_text())


def standard_cells(names):
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    return kit_cells(names, library.read_text()).rstrip("\n")


def own_kit(corner, folder, vdd=None, temp=None):
    """The kit's .lib section of the corner and the project's netlists, for runs outside signoff."""
    process, corner_vdd, corner_temp = CORNERS[corner]
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no kit library at {library}")

    # the drawn blocks come from their merged extraction, as in signoff's runs
    parts = []
    drawn = {"rgs_column": ROOT / "build/merged/rgs_column.spice", "rgs_footer": ROOT / "build/merged/rgs_footer.spice"}
    leaves = sorted(path for path in (ROOT / "build/xschem").glob("rgs_*.spice") if path.stem not in drawn)
    for path in [*leaves, *drawn.values()]:
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}; run make netlists merged")
        parts.append(path.read_text())
    parts.append(standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]))
    netlist = Path(folder).resolve() / "cells.spice"
    netlist.write_text("\n".join(parts) + "\n")
    header = Path(folder).resolve() / "header.spice"
    header.write_text(library_section(library, process))
    lines = [f".include {header}", f".temp {temp}", f".param vdd = {vdd}", f".include {netlist}"]
    return Kit(lines, vdd, netlist.read_text())


def library_section(library, section):
    """The kit's .lib section as plain lines with absolute includes.

    ngspice took about 4.7 s longer to set up a deck through .lib than through the same section's includes.
    """
    match = re.search(rf"(?ms)^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\b", Path(library).read_text())
    if not match:
        raise SimulationError(f"{library} holds no section {section}")
    out = []
    for line in match[1].splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        out.append(f".include {Path(library).parent / include[1]}" if include else line)
    return "\n".join(out) + "\n"


# parameter benches

def delvto(device, instance="xcell"):
    kind = "pfet_01v8_hvt" if "xmpu" in device else "nfet_01v8"
    return f"@m.{instance}.{device}.msky130_fd_pr__{kind}[delvto]"


def chain_run(mode):
    """Measures of one transient of the chain deck, as times after the CLK edge in ns."""
    events = {"wl": "v(wl_15)=half_supply rise=1", "wl_end": "v(wl_15)=half_supply fall=1",
              "se": "v(se)=half_supply rise=1", "dlat": "v(dlat)=half_supply rise=1",
              "foot_end": "v(wfoot)=half_supply fall=1"}
    names = {"read": ("wl", "se", "dlat"), "write": ("wl", "wl_end", "foot_end"), "tm": ("wl", "wl_end", "foot_end")}
    ramps = {"read": (("se", "se"), ("dlat", "dlat")), "write": (("wl_15", "write_wl"),), "tm": ()}
    stops = {"read": "4n", "write": "5n", "tm": "4.5n"}
    lines = [f"tran 10p {stops[mode]}", "meas tran t_clk when v(clk)=half_supply rise=1"]
    for name in names[mode]:
        lines += [f"meas tran t_{name} when {events[name]}", f"let {mode}_{name}_ns = (t_{name} - t_clk) * 1e9",
                  f"print {mode}_{name}_ns"]
    for node, label in ramps[mode]:
        lines += [f"meas tran t_{label}_low when v({node})=low_level rise=1",
                  f"meas tran t_{label}_high when v({node})=high_level rise=1",
                  f"let {label}_ramp_ns = (t_{label}_high - t_{label}_low) * 1e9 / 0.6", f"print {label}_ramp_ns"]
    return lines


def chain_deck(kit, modes=("read",)):
    body = own_lines(ROOT / "benches/model_chain.sp")
    from rgs.preset import preset_switches
    held = []
    for bit in range(4):
        held += [(f"xreg_a{bit}.s1", "vdd"), (f"ar{bit}", "0")]
    body += preset_switches(held)
    body += [".csparam half_supply = {vdd/2}", ".csparam low_level = {0.2*vdd}", ".csparam high_level = {0.8*vdd}"]
    control = []
    settings = {"read": (0, 0), "write": (1, 0), "tm": (1, 1)}
    for index, mode in enumerate(modes):
        we, tm = settings[mode]
        if index:
            control += [f"alterparam we = {we}", f"alterparam tm = {tm}", "reset"]
        else:
            body = with_params(body, we=we, tm=tm)
        control += chain_run(mode)
        control.append("destroy all")
    if "read" not in modes:
        # SE and DLAT stay low through a write, so the amplifiers and output latches only cost time there
        body = [line for line in body if not line.lower().startswith(("xsense", "xdout"))]
    return kit.deck("model: timing chain", body, control)


def column_cell_names(netlist_text):
    """Cell node names inside rgs_column, as the schematic or the flat extraction writes them."""
    match = re.search(r"(?ims)^\.subckt\s+rgs_column\s.*?^\.ends", netlist_text)
    if match and re.search(r"(?i)\bx15_q\b", match[0]):
        return lambda row, side: f"xcolumn.x{row}_{side}"
    return lambda row, side: f"xcolumn.x{row}.{side}"


def bitline_deck(kit, sensitivities=False):
    body = own_lines(ROOT / "benches/model_bitline.sp")
    node = column_cell_names(kit.netlist_text)
    body.append(".nodeset " + " ".join(f"v({node(row, 'q')})=0 v({node(row, 'qb')})={{vdd}}" for row in range(16)))
    control = []
    if sensitivities:
        # read current against each discharging device's threshold, at the operating point with the wordline high
        control += [f"let base_{cell}_{device} = {delvto(device, cell)}" for cell in ("xtop", "xlow")
                    for device in READ_DEVICES]
        for device in (None, *READ_DEVICES):
            label = device or "nominal"
            for cell in ("xtop", "xlow"):
                for name in READ_DEVICES:
                    step = f" + {SHIFT_STEP_MV / 1000}" if name == device else ""
                    control.append(f"alter {delvto(name, cell)} = base_{cell}_{name}{step}")
            control += ["op", f"let current_{label}_ua = -(i(vbltop) + i(vbllow)) * 0.5e6",
                        f"print current_{label}_ua", "destroy all"]
        for cell in ("xtop", "xlow"):
            control += [f"alter {delvto(name, cell)} = base_{cell}_{name}" for name in READ_DEVICES]
    control += ["tran 10p 1.5n",
                "meas tran t_start when v(bl)=bitline_start fall=1",
                "meas tran t_stop when v(bl)=bitline_stop fall=1",
                "meas tran blb_start find v(blb) at=t_start",
                "meas tran blb_stop find v(blb) at=t_stop",
                "let bitline_ff = 20e-6 * (t_stop - t_start) / (0.2 - (blb_start - blb_stop)) * 1e15",
                "print bitline_ff",
                "meas tran i_top find i(vbltop) at=1.4n",
                "meas tran i_low find i(vbllow) at=1.4n",
                "let read_top_ua = -i_top * 1e6", "let read_low_ua = -i_low * 1e6",
                "print read_top_ua", "print read_low_ua"]
    body += [".csparam bitline_start = {vdd - 0.05}", ".csparam bitline_stop = {vdd - 0.25}"]
    return kit.deck("model: bitline capacitance and cell read current", body, control)


def sense_path(device):
    return f"@m.xsa_one.{device}.msky130_fd_pr__nfet_01v8[delvto]"


def offset_search(lo, hi, steps, device=None):
    """Bisection on the split of the one pair for the input at which the amplifier's decision turns; reset rebuilds
    the circuit, so a device's shift is applied after it."""
    shift = [f"  alter {sense_path(device)} = base_{device} + {SENSE_STEP_MV / 1000}"] if device else []
    return [f"set lo = {lo}", f"set hi = {hi}", f"repeat {steps}", "  let mid = ($lo + $hi) / 2", "  set mid = $&mid",
            "  alterparam split_one = $mid", "  reset", *shift, "  tran 10p 3.4n", "  let last = length(time) - 1",
            "  let decision = v(rst_b_one)[last] - v(set_b_one)[last]", "  if decision > 0", "    set hi = $mid",
            "  else", "    set lo = $mid", "  end", "  destroy all", "end"]


def sense_deck(kit, se_ramp_ns, dlat_ramp_ns, sensitivities=False):
    body = with_params(own_lines(ROOT / "benches/model_sense.sp"), se_ramp=f"{se_ramp_ns:.4f}n",
                       dlat_ramp=f"{dlat_ramp_ns:.4f}n")
    body.append(".csparam half_supply = {vdd/2}")

    # the amplifier's own offset first, by bisection as on the sense bench, so that the table is taken at inputs
    # past it, as the access bench's calibrated shift leaves the far amplifier
    control = [f"let base_{device} = {sense_path(device)}" for device in SENSE_DEVICES] if sensitivities else []
    control += offset_search(-0.256, 0.256, 9)
    control += ["let own_offset = ($lo + $hi) / 2", "let sense_offset_mv = 1000 * own_offset", "print sense_offset_mv",
                "set own_offset = $&own_offset"]
    if sensitivities:
        half = 1.5 * SENSE_STEP_MV / 1000
        control += [f"let lo_start = $own_offset - {half}", f"let hi_start = $own_offset + {half}",
                    "set lo_start = $&lo_start", "set hi_start = $&hi_start"]
        for device in SENSE_DEVICES:
            control += offset_search("$lo_start", "$hi_start", SENSE_STEPS, device)
            control += [f"let offset_{device}_mv = 1000 * ($lo + $hi) / 2", f"print offset_{device}_mv"]
    for index, split in enumerate(SENSE_SPLITS_MV):
        control += [f"let split_one = {split / 1000:.4f} + $own_offset", "set split_one = $&split_one",
                    f"let split_zero = {split / 1000:.4f} - $own_offset", "set split_zero = $&split_zero",
                    "alterparam split_one = $split_one", "alterparam split_zero = $split_zero", "reset",
                    "tran 10p 5n",
                    "meas tran t_se when v(se)=half_supply rise=1",
                    "meas tran t_set when v(set_b_one)=half_supply fall=1",
                    "meas tran t_rst when v(rst_b_zero)=half_supply fall=1",
                    "meas tran t_dlat when v(dlat)=half_supply rise=1",
                    "meas tran t_rise when v(q_one)=half_supply rise=1",
                    "meas tran t_fall when v(q_zero)=half_supply fall=1",
                    f"let sense_one_{index}_ns = (t_set - t_se) * 1e9", f"print sense_one_{index}_ns",
                    f"let sense_zero_{index}_ns = (t_rst - t_se) * 1e9", f"print sense_zero_{index}_ns",
                    f"let out_rise_{index}_ns = (t_rise - t_dlat) * 1e9", f"print out_rise_{index}_ns",
                    f"let out_fall_{index}_ns = (t_fall - t_dlat) * 1e9", f"print out_fall_{index}_ns",
                    "destroy all"]
    return kit.deck("model: sense and output delay", body, control)


def cell_bases(instance="xcell"):
    return [f"let base_{instance}_{device} = {delvto(device, instance)}" for device in CELL_DEVICES]


def cell_state(access, device=None, step_mv=0.0, instance="xcell"):
    """Every device of the cell set from its own threshold: the access pair shifted by access (in V, or a $variable),
    one device by step_mv more."""
    out = []
    for name in CELL_DEVICES:
        value = f"base_{instance}_{name}"
        if name in ACCESS_DEVICES:
            value += f" + {access}"
        if name == device:
            value += f" + {step_mv / 1000:.4f}"
        out.append(f"alter {delvto(name, instance)} = {value}")
    return out


def written_lines():
    return ["let last = length(time) - 1", "let written = v(xcell.qb)[last] - v(xcell.q)[last]"]


def limit_search(label, lo, hi, steps, device=None, step_mv=0.0):
    """Bisection for the access shift at which the cell no longer flips within the long wordline."""
    out = [f"set lo = {lo}", f"set hi = {hi}", f"repeat {steps}", "  let mid = ($lo + $hi) / 2", "  set mid = $&mid"]
    out += ["  " + line for line in cell_state("$mid", device, step_mv)]
    out += ["  tran 10p 4.5n", *("  " + line for line in written_lines()), "  if written > 0", "    set lo = $mid",
            "  else", "    set hi = $mid", "  end", "  destroy all", "end",
            f"let limit_{label}_mv = 1000 * ($lo + $hi) / 2", f"print limit_{label}_mv"]
    return out


def timed_write(label, access):
    """One write at an access shift, its time from the wordline at half supply to the crossing, -1 if no flip."""
    out = cell_state(access)
    out += ["tran 10p 4.5n", "meas tran t_wl when v(wl)=half_supply rise=1", *written_lines(), "if written > 0",
            "  meas tran t_cross when v(xcell.q)=v(xcell.qb) cross=1",
            f"  let write_{label}_ns = (t_cross - t_wl) * 1e9", "else", f"  let write_{label}_ns = -1", "end", f"print write_{label}_ns", "destroy all"]
    return out


def cell_write_deck(kit, wl_ramp_ns, sensitivities=True):
    body = with_params(own_lines(ROOT / "benches/model_cell.sp"), wl_ramp=f"{wl_ramp_ns:.4f}n")
    body.append(".csparam half_supply = {vdd/2}")
    low, high = (value / 1000 for value in WRITE_BRACKET_MV)
    control = [*cell_bases(), "alterparam vg_level = 0", "alterparam wl_width = 3n", "reset"]
    control += limit_search("plain", low, high, WRITE_STEPS)
    control += ["set limit = $&limit_plain_mv"]
    control += timed_write("nominal", "0")
    for index, distance in enumerate(LADDER_MV):
        control += [f"let shift = ($limit - {distance}) / 1000", "set shift = $&shift",
                    f"let ladder_{index}_mv = $shift * 1000", f"print ladder_{index}_mv"]
        control += timed_write(f"ladder_{index}", "$shift")
    if sensitivities:
        half = SENSITIVITY_HALF_MV
        for device in CELL_DEVICES:
            control += [f"let lo_start = ($limit - {half}) / 1000", f"let hi_start = ($limit + {half}) / 1000",
                        "set lo_start = $&lo_start", "set hi_start = $&hi_start"]
            control += limit_search(device, "$lo_start", "$hi_start", SENSITIVITY_STEPS, device, SHIFT_STEP_MV)
    control += [f"alterparam vg_level = {ASSIST_PROBE_MV / 1000:.4f}", "reset"]
    control += limit_search("assisted", low, high, WRITE_STEPS)
    return kit.deck("model: cell written against its pull-up", body, control)


def butterfly(label, vdd, vg_level, wl_level, device=None, step_mv=0.0):
    out = [f"alterparam vg_level = {vg_level / 1000:.4f}", f"alterparam wl_level = {wl_level}", "reset"]
    out += cell_state("0", device, step_mv, "xbutterfly")
    out += ["alter rforceq resistance = 1m", f"dc vforceq 0 {vdd} 10m", f"wrdata {label}_q.txt v(xbutterfly.qb)",
            "alter rforceq resistance = 1e12", "alter rforceqb resistance = 1m", f"dc vforceqb 0 {vdd} 10m",
            f"wrdata {label}_qb.txt v(xbutterfly.q)", "alter rforceqb resistance = 1e12", "destroy all"]
    return out


def butterfly_deck(kit, vg_sleep_mv, sensitivities=True):
    body = own_lines(ROOT / "benches/model_cell.sp")
    control = ["set wr_singlescale", "unset wr_vecnames", *cell_bases("xbutterfly")]
    control += butterfly("read", kit.vdd, 0.0, 1)
    control += butterfly("hold", kit.vdd, vg_sleep_mv, 0)
    if sensitivities:
        for device in CELL_DEVICES:
            control += butterfly(f"read_{device}", kit.vdd, 0.0, 1, device, SHIFT_STEP_MV)
            control += butterfly(f"hold_{device}", kit.vdd, vg_sleep_mv, 0, device, SHIFT_STEP_MV)
    return kit.deck("model: cell butterflies in read and in sleep", body, control)


def row_deck(kit, weak_mv, window_ns):
    """VG of the written row with cell 15 weakened to flip late, as a cell near its limit does, averaged from the
    wordline at half supply over the footer window, then VG settled in sleep."""
    body = own_lines(ROOT / "benches/model_row.sp")
    body.append(".csparam half_supply = {vdd/2}")
    control = cell_bases("xcell15")
    weak = cell_state(f"{weak_mv / 1000:.4f}", instance="xcell15")
    for flip_all, label in ((1, "all"), (0, "one")):
        control += [f"alterparam flip_all = {flip_all}", "reset", *weak, f"tran 10p {1.3 + window_ns:.2f}n",
                    "meas tran t_wl when v(wl_15)=half_supply rise=1", f"let t_until = t_wl + {window_ns:.4f}e-9",
                    "meas tran vg_mean avg v(vg_15) from=t_wl to=t_until",
                    f"let vg_{label}_mv = vg_mean * 1000", f"print vg_{label}_mv", "destroy all"]
    control += ["alterparam awake = 0", "reset", "op", "let vg_sleep_mv = v(vg_15) * 1000", "print vg_sleep_mv"]
    return kit.deck("model: row footer in write and sleep", body, control)


# parameters

@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float
    clk_to_wl_ns: float
    clk_to_se_ns: float
    clk_to_dlat_ns: float
    bitline_ff: float
    read_ua: float
    sense_splits_mv: tuple
    sense_one_ns: tuple
    sense_zero_ns: tuple
    out_rise_ns: float
    out_fall_ns: float
    sense_offset_mv: float = 0.0
    offset_mv: float = OFFSET_BOUND_MV
    write: dict = field(default_factory=dict)
    cell: dict = field(default_factory=dict)
    read_slopes: dict = field(default_factory=dict)
    sense_slopes: dict = field(default_factory=dict)


def read_parameters(chain, bitline, sense, corner="", vdd=float("nan"), temp=float("nan")):
    """Parameters of the read path from the printed figures of the chain, bitline and sense benches."""
    wl, se, dlat = require(chain, ["read_wl_ns", "read_se_ns", "read_dlat_ns"])
    bitline_ff, top, low = require(bitline, ["bitline_ff", "read_top_ua", "read_low_ua"])
    count = len(SENSE_SPLITS_MV)
    one = require(sense, [f"sense_one_{index}_ns" for index in range(count)])
    zero = require(sense, [f"sense_zero_{index}_ns" for index in range(count)])
    rise = require(sense, [f"out_rise_{index}_ns" for index in range(count)])
    fall = require(sense, [f"out_fall_{index}_ns" for index in range(count)])
    if not wl < se < dlat:
        raise SimulationError(f"chain events out of order: WL {wl:.3f}, SE {se:.3f}, DLAT {dlat:.3f} ns")
    if bitline_ff <= 0 or top <= 0 or low <= 0:
        raise SimulationError(f"bitline {bitline_ff:.2f} fF, read current {top:.2f} and {low:.2f} uA")
    if any(value <= 0 for value in [*one, *zero, *rise, *fall]):
        raise SimulationError("a sense or output delay is not positive")
    own_offset = require(sense, ["sense_offset_mv"])[0]
    return Parameters(corner, vdd, temp, wl, se, dlat, bitline_ff, (top + low) / 2, SENSE_SPLITS_MV, tuple(one),
                      tuple(zero), max(rise), max(fall), own_offset)


def read_slopes(bitline):
    """Relative change of the cell's read current per mV on each discharging device."""
    nominal = require(bitline, ["current_nominal_ua"])[0]
    if nominal <= 0:
        raise SimulationError(f"read current {nominal} uA at the operating point")
    stepped = require(bitline, [f"current_{device}_ua" for device in READ_DEVICES])
    return {device: (current - nominal) / nominal / SHIFT_STEP_MV for device, current in zip(READ_DEVICES, stepped)}


def sense_slopes(sense):
    """Move of the amplifier's own offset per mV on each of its devices."""
    own = require(sense, ["sense_offset_mv"])[0]
    moved = require(sense, [f"offset_{device}_mv" for device in SENSE_DEVICES])
    half = 1.5 * SENSE_STEP_MV
    for device, offset in zip(SENSE_DEVICES, moved):
        if abs(offset - own) > half - 2:
            raise SimulationError(f"offset with {device} shifted reached the end of its search at {offset:.1f} mV")
    return {device: (offset - own) / SENSE_STEP_MV for device, offset in zip(SENSE_DEVICES, moved)}


def read_path_parameters(kit, folder, corner="", temp=float("nan"), sensitivities=False):
    folder = Path(folder)
    chain = run_deck(chain_deck(kit), folder, "model_chain")
    bitline = run_deck(bitline_deck(kit, sensitivities), folder, "model_bitline")
    ramps = require(chain, ["se_ramp_ns", "dlat_ramp_ns"])
    sense = run_deck(sense_deck(kit, *ramps, sensitivities), folder, "model_sense")
    p = read_parameters(chain, bitline, sense, corner, kit.vdd, temp)
    if sensitivities:
        p.read_slopes = read_slopes(bitline)
        p.sense_slopes = sense_slopes(sense)
    return p


def write_chain(found):
    names = ["write_wl_ns", "write_wl_end_ns", "write_foot_end_ns", "write_wl_ramp_ns", "tm_wl_ns", "tm_wl_end_ns",
             "tm_foot_end_ns"]
    values = dict(zip(["wl_ns", "wl_end_ns", "foot_end_ns", "wl_ramp_ns", "tm_wl_ns", "tm_wl_end_ns",
                       "tm_foot_end_ns"], require(found, names)))
    if not (values["wl_ns"] < values["wl_end_ns"] and values["tm_wl_ns"] < values["tm_wl_end_ns"]):
        raise SimulationError("a write wordline ends before it starts")
    if values["wl_ramp_ns"] <= 0:
        raise SimulationError(f"wordline ramp of {values['wl_ramp_ns']} ns")
    return values


def fit_flip(shifts_mv, times_ns):
    """t = t_c + K / sqrt(F - s), least squares over the timed points.

    Near its limit the write passes the ghost of the state that vanishes at F, and that passage lasts as the
    inverse square root of the margin.
    """
    shifts = np.asarray(shifts_mv, dtype=float)
    times = np.asarray(times_ns, dtype=float)
    if shifts.size < 3 or np.any(times <= 0) or not np.all(np.isfinite(times)):
        raise SimulationError(f"cannot fit the flip time to {list(times)} ns")

    def solve(limit):
        basis = np.column_stack([np.ones_like(shifts), 1 / np.sqrt(limit - shifts)])
        coefficients, *_ = np.linalg.lstsq(basis, times, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - times) ** 2))

    top = shifts.max()
    found = optimize.minimize_scalar(lambda limit: solve(limit)[1], bounds=(top + 0.01, top + 400.0),
                                     method="bounded", options={"xatol": 1e-3})
    (t_c, k), _ = solve(found.x)
    if k <= 0:
        raise SimulationError(f"flip time does not grow towards the limit: {list(times)} ns")
    return float(t_c), float(k), float(found.x)


def cell_write_parameters(found):
    """The flip law and the write sensitivities from the printed figures of the cell write deck."""
    plain, assisted, nominal = require(found, ["limit_plain_mv", "limit_assisted_mv", "write_nominal_ns"])
    for label, value in (("plain", plain), ("assisted", assisted)):
        if min(abs(value - bound) for bound in WRITE_BRACKET_MV) < 2:
            raise SimulationError(f"the {label} write limit ran to the end of its search at {value:.1f} mV")
    shifts = require(found, [f"ladder_{index}_mv" for index in range(len(LADDER_MV))])
    times = require(found, [f"write_ladder_{index}_ns" for index in range(len(LADDER_MV))])
    t_c, k, limit = fit_flip(shifts, times)
    cell = {"limit_plain_mv": plain, "limit_assisted_mv": assisted, "write_nominal_ns": nominal, "flip_tc_ns": t_c,
            "flip_k": k, "flip_limit_mv": limit, "assist_per_mv": (assisted - plain) / ASSIST_PROBE_MV}
    if any(f"limit_{device}_mv" in found for device in CELL_DEVICES):
        weights = {}
        for device in CELL_DEVICES:
            moved = require(found, [f"limit_{device}_mv"])[0]
            if abs(moved - plain) > SENSITIVITY_HALF_MV - 2:
                raise SimulationError(f"the write limit with {device} shifted ran to the end of its search")
            weights[device] = (plain - moved) / SHIFT_STEP_MV
        cell["write_weights"] = weights
    return cell


def row_levels(found):
    all_mv, one_mv, sleep_mv = require(found, ["vg_all_mv", "vg_one_mv", "vg_sleep_mv"])
    return {"vg_all_mv": all_mv, "vg_one_mv": one_mv, "vg_sleep_mv": sleep_mv}


def snm_lobes(folder, label):
    """The two lobe squares of a butterfly in mV; the read SNM is the smaller."""
    q_forced, qb_response = read_curve(str(Path(folder) / f"{label}_q.txt"))
    qb_forced, q_response = read_curve(str(Path(folder) / f"{label}_qb.txt"))
    return np.array(lobe_squares(q_forced, qb_response, qb_forced, q_response)) * 1000


def butterfly_parameters(folder, sensitivities=True):
    cell = {"read_lobes_mv": snm_lobes(folder, "read"), "hold_lobes_mv": snm_lobes(folder, "hold")}
    if sensitivities:
        cell["slopes"] = {device: {kind: (snm_lobes(folder, f"{kind}_{device}") - cell[f"{kind}_lobes_mv"])
                                   / SHIFT_STEP_MV for kind in ("read", "hold")} for device in CELL_DEVICES}
    return cell


def parameters(corner, folder, vdd=None, temp=None, sensitivities=True):
    """Every bench of the model at a corner, outside signoff, through the kit's .lib section."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = own_kit(corner, folder, vdd, temp)
    temp = CORNERS[corner][2] if temp is None else temp
    p = read_path_parameters(kit, folder, corner, temp, sensitivities)
    p.write = write_chain(run_deck(chain_deck(kit, ("write", "tm")), folder, "model_chain_write"))
    p.cell = cell_write_parameters(run_deck(cell_write_deck(kit, p.write["wl_ramp_ns"], sensitivities), folder,
                                            "model_cell_write"))

    # the row's late cell sits a little inside its limit, where it flips about as late as the field wordline allows
    weak_mv = p.cell["limit_plain_mv"] - LADDER_MV[1]
    window = max(footer_window_ns(p, False), 0.05)
    p.write |= row_levels(run_deck(row_deck(kit, weak_mv, window), folder, "model_row"))
    run_deck(butterfly_deck(kit, p.write["vg_sleep_mv"], sensitivities), folder, "model_butterfly")
    p.cell |= butterfly_parameters(folder, sensitivities)
    return p


# read access

def bitline_split_mv(p):
    """Split developed by the cell's read current into the bitline between the wordline at 50% and SE."""
    return p.read_ua * 1e-6 * (p.clk_to_se_ns - p.clk_to_wl_ns) * 1e-9 / (p.bitline_ff * 1e-15) * 1000


def sense_delay_ns(p, input_mv, side="one"):
    """SE to the winning output at half supply, linear in the logarithm of the input between the measured splits."""
    if input_mv <= 0:
        return math.inf
    delays = np.array(p.sense_one_ns if side == "one" else p.sense_zero_ns)
    logs = np.log(p.sense_splits_mv)
    if math.log(input_mv) < logs[0]:
        # below the table the latch slows with the log of the input, at the table's first slope
        slope = (delays[1] - delays[0]) / (logs[1] - logs[0])
        return float(delays[0] + slope * (math.log(input_mv) - logs[0]))
    return float(np.interp(math.log(input_mv), logs, delays))


def read_access_ns(p, side=None):
    """CLK to Q at half supply: the output latch opens on DLAT or on the resolved amplifier, whichever is later."""
    if side is None:
        return max(read_access_ns(p, "one"), read_access_ns(p, "zero"))
    sense_input_mv = bitline_split_mv(p) - p.offset_mv
    resolved = p.clk_to_se_ns + sense_delay_ns(p, sense_input_mv, side)
    output = p.out_rise_ns if side == "one" else p.out_fall_ns
    return max(resolved, p.clk_to_dlat_ns) + output


def model_error_pct(model_ns, transistor_ns):
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)) or transistor_ns <= 0:
        raise ValueError(f"cannot compare a model of {model_ns} ns with transistors at {transistor_ns} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# write

def footer_assist_mv(p, flipping_bits):
    """VG seen by a late-flipping cell over the footer window, linear in the number of flipping bits between the
    one-bit and all-bit levels; each held cell pulls VG back through its pull-down."""
    if not 1 <= flipping_bits <= BITS:
        raise ValueError(f"{flipping_bits} flipping bits")
    all_mv, one_mv = p.write["vg_all_mv"], p.write["vg_one_mv"]
    return one_mv + (all_mv - one_mv) * (flipping_bits - 1) / (BITS - 1)


def flip_time_ns(p, cell_shift_mv, vg_mv=0.0):
    """Wordline at half supply to the crossing of the storage nodes, inf past the limit."""
    cell = p.cell
    limit = cell["flip_limit_mv"] + cell["assist_per_mv"] * max(vg_mv, 0.0)
    margin = limit - np.asarray(cell_shift_mv, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(margin > 0, cell["flip_tc_ns"] + cell["flip_k"] / np.sqrt(np.where(margin > 0, margin, 1.0)),
                        np.inf)


def footer_window_ns(p, test_mode):
    """From the wordline at 50% to the footer back on; the TM window ends by wordline 50%, so it is not positive."""
    if test_mode:
        return p.write["tm_foot_end_ns"] - p.write["tm_wl_ns"]
    return p.write["foot_end_ns"] - p.write["wl_ns"]


def wordline_pulse_ns(p, test_mode=False):
    if test_mode:
        return p.write["tm_wl_end_ns"] - p.write["tm_wl_ns"]
    return p.write["wl_end_ns"] - p.write["wl_ns"]


def write_time_ns(p, flipping_bits, cell_shift_mv=0.0, test_mode=False, window_ns=None):
    """Wordline 50% to the crossing of the storage nodes, inf when the cell does not flip within the wordline.

    The flip advances at the assisted rate while the footer is off and at the plain rate after it, so a cell that
    has not flipped when the footer returns finishes the rest of its flip unassisted.
    """
    window = footer_window_ns(p, test_mode) if window_ns is None else window_ns
    window = max(window, 0.0)
    assisted = flip_time_ns(p, cell_shift_mv, footer_assist_mv(p, flipping_bits))
    plain = flip_time_ns(p, cell_shift_mv, 0.0)
    with np.errstate(invalid="ignore"):
        rest = np.where(np.isfinite(assisted), 1 - window / assisted, 1.0)
        late = window + rest * plain
    time = np.where(assisted <= window, assisted, late)
    time = np.where(time <= wordline_pulse_ns(p, test_mode), time, np.inf)
    return float(time) if time.ndim == 0 else time


def writes(p, flipping_bits, cell_shift_mv=0.0, test_mode=False):
    return bool(np.isfinite(write_time_ns(p, flipping_bits, cell_shift_mv, test_mode)))


def write_limit_mv(p, flipping_bits, test_mode, window_ns=None, lo_mv=-2000.0, hi_mv=2000.0):
    """The largest access shift at which the write still succeeds."""
    def succeeds(shift):
        return bool(np.isfinite(write_time_ns(p, flipping_bits, shift, test_mode, window_ns)))
    if not succeeds(lo_mv):
        raise ValueError(f"no write even at a shift of {lo_mv} mV")
    if succeeds(hi_mv):
        return hi_mv
    for _ in range(60):
        mid = (lo_mv + hi_mv) / 2
        lo_mv, hi_mv = (mid, hi_mv) if succeeds(mid) else (lo_mv, mid)
    return lo_mv


def assist_only_shift_mv(p):
    """An access shift (positive is weaker) at which the one-bit field write with the normal window succeeds and
    the all-bit TM write fails, midway between the two limits."""
    field_limit = write_limit_mv(p, 1, False)
    screen_limit = write_limit_mv(p, BITS, True)
    if not screen_limit < field_limit - 0.1:
        raise ValueError(f"at {p.corner} the field write fails from {field_limit:.1f} mV and the TM write from "
                         f"{screen_limit:.1f} mV, so no cell writes in the field and fails the screen")
    return (field_limit + screen_limit) / 2


# bit-failure probability

def geometry_factor(width_um, length_um):
    return (0.064 / length_um + 0.992) * (0.245 / width_um + 0.965) * (0.056 / (width_um * length_um) + 0.999)


def threshold_sigma_mv(model, width_um, length_um):
    sigma = PELGROM_MV_UM[model] / math.sqrt(width_um * length_um)
    if "nfet" in model:
        sigma *= geometry_factor(width_um, length_um)
    return sigma


def subcircuit_devices(netlist_text, subcircuit, names):
    """{device: (model, W, L)} of the named devices of a subcircuit, read from its netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\s.*?^\.ends", netlist_text)
    if not match:
        raise SimulationError(f"the netlist holds no {subcircuit}")
    devices = {}
    for line in match[0].splitlines():
        words = line.split()
        if words and words[0].lower() in names and len(words) > 5:
            size = {key.lower(): float(value) for key, value in re.findall(r"(?i)\b([WL])=([\d.]+)", line)}
            if {"w", "l"} - set(size) or words[5] not in PELGROM_MV_UM:
                raise SimulationError(f"cannot size {words[0].lower()} of {subcircuit}")
            devices[words[0].lower()] = (words[5], size["w"], size["l"])
    missing = set(names) - set(devices)
    if missing:
        raise SimulationError(f"{subcircuit} lacks " + ", ".join(sorted(missing)))
    return devices


def cell_devices(netlist_text):
    return subcircuit_devices(netlist_text, "rgs_bitcell", CELL_DEVICES)


def cell_sigmas_mv(netlist_text):
    return {name: threshold_sigma_mv(model, width, length)
            for name, (model, width, length) in cell_devices(netlist_text).items()}


def sense_sigmas_mv(netlist_text):
    return {name: threshold_sigma_mv(model, width, length)
            for name, (model, width, length) in subcircuit_devices(netlist_text, "rgs_sense_amp",
                                                                    SENSE_DEVICES).items()}


def sample_shifts(sigmas, samples, seed):
    generator = np.random.default_rng(seed)
    return {name: generator.normal(0.0, sigma, samples) for name, sigma in sigmas.items()}


def failure_probability(failed):
    """Failed fraction and its binomial standard error."""
    failed = np.asarray(failed, dtype=bool)
    if failed.size == 0:
        raise ValueError("no samples")
    probability = failed.mean()
    return float(probability), float(math.sqrt(max(probability * (1 - probability), 1 / failed.size) / failed.size))


def snm_failures(lobes_mv, slopes, shifts, kind):
    """A cell fails when either lobe of its butterfly closes under the sampled shifts."""
    lobes = np.array(lobes_mv, dtype=float)[:, None] + sum(
        np.outer(slopes[name][kind], shifts[name]) for name in shifts)
    return np.min(lobes, axis=0) <= 0


def effective_shifts(weights, shifts):
    """Access shift equivalent to the sampled devices, for the write of a 0 and, through the mirror, of a 1."""
    zero = sum(weights[name] * shifts[name] for name in shifts)
    one = sum(weights[MIRROR[name]] * shifts[name] for name in shifts)
    return zero, one


def write_failures(p, shifts, flipping_bits, window_ns, test_mode=False):
    """A cell fails when either write direction does not flip it within the wordline."""
    zero, one = effective_shifts(p.cell["write_weights"], shifts)
    failed = [~np.isfinite(write_time_ns(p, flipping_bits, shift, test_mode, window_ns)) for shift in (zero, one)]
    return failed[0] | failed[1]


def sense_failures(p, cell_shifts, sense_shifts):
    """A read fails when the split at SE does not pass the amplifier's offset; q low discharges BL and reads a 0."""
    split = bitline_split_mv(p)
    offset = p.sense_offset_mv + sum(p.sense_slopes[name] * sense_shifts[name] for name in sense_shifts)
    zero_split = split * (1 + sum(p.read_slopes[name] * cell_shifts[name] for name in p.read_slopes))
    one_split = split * (1 + sum(p.read_slopes[name] * cell_shifts[MIRROR[name]] for name in p.read_slopes))
    return (one_split <= offset) | (zero_split <= -offset)


def bit_failures(p, sigmas, samples, seed, window_ns, flipping_bits=1, sense_sigmas=None):
    """Failed fraction and its error for each mechanism, from one draw of the cell's devices (and the amplifier's)."""
    shifts = sample_shifts(sigmas, samples, seed)
    out = {"disturb": failure_probability(snm_failures(p.cell["read_lobes_mv"], p.cell["slopes"], shifts, "read")),
           "write": failure_probability(write_failures(p, shifts, flipping_bits, window_ns)),
           "retention": failure_probability(snm_failures(p.cell["hold_lobes_mv"], p.cell["slopes"], shifts,
                                                         "hold"))}
    if sense_sigmas is not None:
        sense_shifts = sample_shifts(sense_sigmas, samples, seed + 1)
        out["read"] = failure_probability(sense_failures(p, shifts, sense_shifts))
    return out


def margin_sigmas(lobes_mv, slopes, sigmas, kind):
    """Distance of the closer lobe from zero in standard deviations of the linearised lobe."""
    out = []
    for index, lobe in enumerate(lobes_mv):
        spread = math.sqrt(sum((slopes[name][kind][index] * sigmas[name]) ** 2 for name in sigmas))
        out.append(lobe / spread if spread > 0 else math.inf)
    return min(out)


def write_margin_sigmas(p, sigmas, flipping_bits, window_ns, test_mode=False):
    """Distance of the write limit from the nominal cell in standard deviations of the effective access shift."""
    weights = p.cell["write_weights"]
    spread = math.sqrt(sum((weights[name] * sigmas[name]) ** 2 for name in sigmas))
    limit = write_limit_mv(p, flipping_bits, test_mode, window_ns)
    return limit / spread if spread > 0 else math.inf


def sense_margin_sigmas(p, cell_sigmas, sense_sigmas):
    """Distance of the split from the offset for the worse polarity, in standard deviations of their difference."""
    split = bitline_split_mv(p)
    offset_spread = sum((p.sense_slopes[name] * sense_sigmas[name]) ** 2 for name in sense_sigmas)
    out = []
    for sign, devices in ((1, READ_DEVICES), (-1, [MIRROR[name] for name in READ_DEVICES])):
        split_spread = sum((split * p.read_slopes[name] * cell_sigmas[device]) ** 2
                           for name, device in zip(READ_DEVICES, devices))
        out.append((split - sign * p.sense_offset_mv) / math.sqrt(split_spread + offset_spread))
    return min(out)


def normal_tail(sigmas):
    """One-sided Gaussian tail beyond a margin in sigmas, for margins past what the samples can resolve."""
    return float(stats.norm.sf(sigmas))


# access against supply and temperature

ACCESS_SUPPLIES = (1.62, 1.8, 1.98)
ACCESS_TEMPS = (-40.0, 27.0, 125.0)
ACCESS_FIELDS = ["vdd", "temp", "model_access_ns", "clk_to_wl_ns", "clk_to_se_ns", "clk_to_dlat_ns", "split_mv",
                 "sense_offset_mv"]


def access_row(p):
    return {"vdd": f"{p.vdd:.2f}", "temp": f"{p.temp:g}", "model_access_ns": f"{read_access_ns(p):.4f}",
            "clk_to_wl_ns": f"{p.clk_to_wl_ns:.4f}", "clk_to_se_ns": f"{p.clk_to_se_ns:.4f}",
            "clk_to_dlat_ns": f"{p.clk_to_dlat_ns:.4f}", "split_mv": f"{bitline_split_mv(p):.1f}",
            "sense_offset_mv": f"{p.sense_offset_mv:.1f}"}


def access_table(out, corner="tt", supplies=ACCESS_SUPPLIES, temps=ACCESS_TEMPS):
    out = Path(out)
    rows = []
    for vdd in supplies:
        for temp in temps:
            folder = out.parent / f"{out.stem}_runs" / f"{corner}_{vdd:.2f}V_{temp:g}C"
            folder.mkdir(parents=True, exist_ok=True)
            kit = own_kit(corner, folder, vdd, temp)
            rows.append(access_row(read_path_parameters(kit, folder, corner, temp)))
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, ACCESS_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return rows


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rgs.model")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("access-table", help="read access at tt process against supply and temperature")
    table.add_argument("--out", type=Path, default=ROOT / "build/model_access.csv")
    table.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    corner = commands.add_parser("parameters", help="every parameter bench at one corner, with its write figures")
    corner.add_argument("corner", choices=sorted(CORNERS))
    corner.add_argument("--out", type=Path, default=ROOT / "build/model")
    options = parser.parse_args(argv)

    started = time.time()
    try:
        if options.command == "access-table":
            rows = access_table(options.out, options.corner)
            for row in rows:
                print("  ".join(f"{name} {row[name]}" for name in ACCESS_FIELDS))
            print(f"wrote {options.out}")
        else:
            p = parameters(options.corner, options.out / options.corner)
            print(f"read_access_ns = {read_access_ns(p):.4f}")
            for name, value in (p.write | {key: value for key, value in p.cell.items()
                                           if isinstance(value, float)}).items():
                print(f"{name} = {value:.4f}")
            print(f"field_limit_mv = {write_limit_mv(p, 1, False):.2f}")
            print(f"screen_limit_mv = {write_limit_mv(p, BITS, True):.2f}")
            print(f"assist_only_shift_mv = {assist_only_shift_mv(p):.2f}")
    except (OSError, SimulationError, CurveError, ValueError) as error:
        sys.exit(f"model: {error}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"peak_mem_mb = {max(own.ru_maxrss, children.ru_maxrss) / 1024:.0f}")


if __name__ == "__main__":
    main()
