"""Read access on the critical path, with the sense offset at its bound against the data read."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from rgs.model import (bitline_split_mv, model_error_pct, own_lines, read_access_ns, read_path_parameters, run_deck,
                       signoff_kit)
from rgs.preset import preset_switches
from rgs.spiceout import SimulationError, require, values
from rgs.waveform import WaveformError, crossings, read_table, sample

BITS = 16
ROWS = 16
FAR = BITS - 1
TARGET_MV = 50.0
TOLERANCE_MV = 5.0
FAR_SLICE = f"xcore.xcolumn{FAR}"
# only the far slice holds all sixteen rows in the access core
READ_ROWS = (ROWS - 2, ROWS - 1)
FAR_NODES = {"clk": "v(clk)", "se": "v(xcore.se)", "bl": f"v(xcore.bl{FAR})", "blb": f"v(xcore.blb{FAR})",
             "set_b": f"v(xcore.set_b{FAR})", "rst_b": f"v(xcore.rst_b{FAR})", "dlat": "v(xcore.dlat)"}
ROOT = Path(__file__).resolve().parents[1]
MODEL_FOLDER = "model"


def kit_lines(environment):
    return [f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]


def subckt_body(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise SimulationError(f"the netlist holds no subcircuit {name}")
    lines = []
    for line in match[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def far_slice(netlist_text):
    """Cell node and sense input devices of the far slice, as the schematic or the extraction names them.

    The extraction is flat, so x15/q becomes x15_q and the devices are renumbered: the bl-side input device is
    found by its nets (drain XL, gate BL, source TAIL, either way round), finger by finger.
    """
    body = subckt_body(netlist_text, "rgs_column")
    extracted = any(re.search(r"(?i)\bx15_q\b", line) for line in body)
    if not extracted:
        return (lambda row, side: f"{FAR_SLICE}.x{row}.{side}"), [f"{FAR_SLICE}.xsense.xm1"]
    devices = []
    for line in body:
        words = line.lower().split()
        if len(words) > 4 and words[0].startswith("x") and words[2] == "bl" \
                and {words[1], words[3]} == {"xsense_xl", "xsense_tail"}:
            devices.append(f"{FAR_SLICE}.{words[0]}")
    if not devices:
        raise SimulationError("no bl-side sense input device in the extracted far slice")
    return (lambda row, side: f"{FAR_SLICE}.x{row}_{side}"), devices


def shift_alter(devices, shift_mv):
    """Shift every finger of the input device by the same threshold step, and print what the first took."""
    out = []
    for index, device in enumerate(devices):
        path = f"@m.{device}.msky130_fd_pr__nfet_01v8[delvto]"
        out += [f"let old_delvto{index} = {path}", f"alter {path} = old_delvto{index} + {shift_mv / 1000:.6f}"]
    first = f"@m.{devices[0]}.msky130_fd_pr__nfet_01v8[delvto]"
    return out + [f"let shift_applied_mv = ({first} - old_delvto0) * 1000", "print shift_applied_mv"]


def check_shift(found, shift_mv):
    applied = require(found, ["shift_applied_mv"])[0]
    if abs(applied - shift_mv) > 0.01:
        raise SimulationError(f"the sense device took a shift of {applied:.3f} mV, not {shift_mv:.3f} mV")


def calibration_deck(environment, shift_mv):
    body = own_lines(ROOT / "benches/sense_cal.sp")
    body = [re.sub(r"(?i)^\.param\s+shift_mv\s*=.*", f".param shift_mv = {shift_mv:.4f}", line) for line in body]
    return "\n".join(["sense offset under a threshold shift", *kit_lines(environment), *body, ".end"]) + "\n"


def calibrate(measure, target_mv, tolerance_mv=TOLERANCE_MV, steps=6):
    """The shift whose measured offset lies within tolerance of the target, by secant steps from shift = target."""
    shift, offset = target_mv, measure(target_mv)
    previous = None
    for _ in range(steps):
        if abs(offset - target_mv) <= tolerance_mv:
            return shift, offset
        if previous is None or previous[1] == offset:
            slope = 1.0
        else:
            slope = (offset - previous[1]) / (shift - previous[0])
        if slope <= 0:
            raise SimulationError(f"the offset does not grow with the shift (slope {slope:.3f})")
        previous = (shift, offset)
        shift = shift + (target_mv - offset) / slope
        offset = measure(shift)
    if abs(offset - target_mv) <= tolerance_mv:
        return shift, offset
    raise SimulationError(f"no shift gave {target_mv} mV within {tolerance_mv} mV (last {offset:.1f} mV at {shift:.1f} mV)")


def far_table_name(data_bit):
    return f"far_slice{data_bit}.txt"


def held_table_name(data_bit):
    return f"held_q{data_bit}.txt"


def held_q_excursion_mv(table, held_bit, vdd):
    """Largest move of any Q bit away from the level it holds, between the first and second CLK rise.

    That first read fetches the data Q already holds, so the output latch must leave Q where it is.
    """
    edges = crossings(table, "v(clk)", vdd / 2, "rise")
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} clock edges where the held read needs two")
    scale = table[next(iter(table))]
    window = (scale >= edges[0]) & (scale < edges[1])
    worst = 0.0
    for bit in range(BITS):
        name = f"v(q{bit})"
        level = sample(table, name, edges[0])
        if abs(level - held_bit * vdd) > vdd / 10:
            raise WaveformError(f"q{bit} is at {level:.3f} V at the first edge, not holding {held_bit}")
        worst = max(worst, float(np.max(np.abs(table[name][window] - level))))
    return worst * 1000


def access_deck(environment, data_bit, shift_mv):
    vdd = float(environment["SIGNOFF_VDD"])
    body = own_lines(ROOT / "benches/access_path.sp")
    lines = ["read access, critical path", *kit_lines(environment), *body]
    far_node, sense_devices = far_slice(Path(environment["SIGNOFF_NETLIST"]).read_text())

    # row 15 is read last; every other row holds its complement, so the unread cells leak against the split
    held = []
    for bit in range(BITS):
        for row in range(ROWS) if bit == FAR else READ_ROWS:
            level = data_bit if row == ROWS - 1 else 1 - data_bit
            if bit == FAR:
                q, qb = far_node(row, "q"), far_node(row, "qb")
            else:
                q, qb = f"xcore.xcolumn{bit}.x{row}.q", f"xcore.xcolumn{bit}.x{row}.qb"
            held += [(q, "vdd" if level else "0"), (qb, "0" if level else "vdd")]
        # q starts at the data of row 14, so the first read leaves it unchanged and the second toggles it
        held.append((f"xcore.xdout{bit}.{'qr' if data_bit else 'qs'}", "vdd"))

    # registers hold a read of row 0 before the first edge, so that edge never starts as a write
    outputs = {f"a{bit}": f"ar{bit}" for bit in range(4)} | {f"d{bit}": f"dr{bit}" for bit in range(BITS)}
    for register, output in (outputs | {"we": "we_r"}).items():
        held += [(f"xcore.xreg_{register}.s1", "vdd"), (f"xcore.{output}", "0")]
    lines += preset_switches(held)

    lines += [".csparam half_supply = {vdd/2}", ".control", "set num_threads=1", *shift_alter(sense_devices, shift_mv),
              "tran 10p 20n", "meas tran t_clk when v(clk)=half_supply rise=2"]
    lines += [f"meas tran t_q{bit} when v(q{bit})=half_supply cross=1 td=12n" for bit in range(BITS)]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {far_table_name(data_bit)} " + " ".join(FAR_NODES.values())]
    lines.append(f"wrdata {held_table_name(data_bit)} v(clk) " + " ".join(f"v(q{bit})" for bit in range(BITS)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_bit_ns(found, clock_name="t_clk"):
    """CLK rise to the last Q bit at half supply, in ns."""
    clock, *bits = require(found, [clock_name] + [f"t_q{bit}" for bit in range(BITS)])
    return (max(bits) - clock) * 1e9


def first_between(times, start, end, what):
    for time in times:
        if start <= time < end:
            return time
    raise WaveformError(f"{what} does not occur between {start * 1e9:.3f} and {end * 1e9:.3f} ns")


def far_reads(table, data_bits, vdd):
    """(split_mv, sense_to_dlat_ns) of the far slice for each clock edge, one data bit per edge in order."""
    half = vdd / 2
    scale = table[next(iter(table))]
    edges = crossings(table, FAR_NODES["clk"], half, "rise")
    if len(edges) != len(data_bits):
        raise WaveformError(f"{len(edges)} clock edges for {len(data_bits)} reads")
    out = []
    for index, data_bit in enumerate(data_bits):
        start = edges[index]
        end = edges[index + 1] if index + 1 < len(edges) else float("inf")
        sense_on = first_between(crossings(table, FAR_NODES["se"], half, "rise"), start, end, "SE rising")
        sense_off = first_between(crossings(table, FAR_NODES["se"], half, "fall"), sense_on, end, "SE falling")

        # a 1 leaves BL high and pulls BLB down, so positive reads the data right
        split = sample(table, FAR_NODES["bl"], sense_on) - sample(table, FAR_NODES["blb"], sense_on)
        split_mv = (split if data_bit else -split) * 1000

        # the side that goes lowest while SE is high has resolved; the other may dip first
        window = (scale >= sense_on) & (scale <= sense_off)
        lowest = {side: float(np.min(table[FAR_NODES[side]][window])) for side in ("set_b", "rst_b")}
        side = min(lowest, key=lowest.get)
        if side != ("set_b" if data_bit else "rst_b"):
            raise WaveformError(f"read {index + 1} resolved to {side}, against its data {data_bit}")
        resolved = first_between(crossings(table, FAR_NODES[side], half, "fall"), sense_on, sense_off, f"{side} falling")
        latched = first_between(crossings(table, FAR_NODES["dlat"], half, "rise"), start, end, "DLAT rising")
        out.append((split_mv, (latched - resolved) * 1e9))
    return out


def worst_far_reads(reads):
    """Lowest split and lowest sense-to-latch time over every read."""
    if not reads:
        raise WaveformError("no reads")
    return min(split for split, _ in reads), min(delay for _, delay in reads)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def peak_memory_mb():
    """Largest resident set of any deck run so far; Linux gives ru_maxrss in kB."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024


def print_cost():
    """The cpu_s and peak_mem_mb lines that every command bench ends with."""
    print(f"cpu_s = {cpu_seconds():.2f}")
    print(f"peak_mem_mb = {peak_memory_mb():.0f}")


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            environment[name]
    except KeyError as error:
        sys.exit(f"access: needs {error}")

    try:
        runs = iter(range(1000))

        def offset_at(shift_mv):
            found = run_deck(calibration_deck(environment, shift_mv), folder, f"calibration{next(runs)}")
            return require(found, ["offset_mv"])[0]

        figures = {}
        for sign, name in ((1, "pos"), (-1, "neg")):
            shift, offset = calibrate(offset_at, sign * TARGET_MV)
            figures[f"shift_{name}_mv"], figures[f"cal_{name}_mv"] = shift, offset

        # a 1 needs bl above blb, so a positive offset works against it
        times, far, held = {}, {}, {}
        for data_bit, name in ((1, "pos"), (0, "neg")):
            deck = access_deck(environment, data_bit, figures[f"shift_{name}_mv"])
            found = run_deck(deck, folder, f"read{data_bit}")
            check_shift(found, figures[f"shift_{name}_mv"])
            times[data_bit] = last_bit_ns(found)
            table = read_table(folder / far_table_name(data_bit))
            far[data_bit] = worst_far_reads(far_reads(table, [1 - data_bit, data_bit], float(environment["SIGNOFF_VDD"])))
            held[data_bit] = held_q_excursion_mv(read_table(folder / held_table_name(data_bit)), 1 - data_bit,
                                                 float(environment["SIGNOFF_VDD"]))

        # the model from its own block benches at this corner
        model_folder = folder / MODEL_FOLDER
        model_folder.mkdir(exist_ok=True)
        before = cpu_seconds()
        model = read_path_parameters(signoff_kit(environment), model_folder, environment.get("SIGNOFF_CORNER", ""))
        model_cpu = cpu_seconds() - before
        model_ns = read_access_ns(model)
        error_pct = model_error_pct(model_ns, max(times.values()))
    except (SimulationError, WaveformError, ValueError) as error:
        sys.exit(f"access: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"t_access_one_ns = {times[1]:.4f}")
    print(f"t_access_zero_ns = {times[0]:.4f}")
    print(f"t_access_ns = {max(times.values()):.4f}")
    print(f"split_one_mv = {far[1][0]:.2f}")
    print(f"split_zero_mv = {far[0][0]:.2f}")
    print(f"split_mv = {min(far[1][0], far[0][0]):.2f}")
    print(f"sense_to_dlat_one_ns = {far[1][1]:.4f}")
    print(f"sense_to_dlat_zero_ns = {far[0][1]:.4f}")
    print(f"sense_to_dlat_ns = {min(far[1][1], far[0][1]):.4f}")
    print(f"held_q_zero_mv = {held[1]:.2f}")
    print(f"held_q_one_mv = {held[0]:.2f}")
    print(f"held_q_mv = {max(held.values()):.2f}")
    print(f"model_clk_to_wl_ns = {model.clk_to_wl_ns:.4f}")
    print(f"model_clk_to_se_ns = {model.clk_to_se_ns:.4f}")
    print(f"model_clk_to_dlat_ns = {model.clk_to_dlat_ns:.4f}")
    print(f"model_bitline_ff = {model.bitline_ff:.2f}")
    print(f"model_read_ua = {model.read_ua:.2f}")
    print(f"model_split_mv = {bitline_split_mv(model):.1f}")
    print(f"model_sense_offset_mv = {model.sense_offset_mv:.1f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"model_error_pct = {error_pct:.2f}")
    print(f"model_cpu_s = {model_cpu:.2f}")
    print_cost()


if __name__ == "__main__":
    main()
