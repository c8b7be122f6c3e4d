"""Read access on the critical path, with the sense offset at its bound against the data read."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from rgs.spiceout import SimulationError, require, values

BITS = 16
TARGET_MV = 50.0
TOLERANCE_MV = 5.0
# the bl-side input device of the far slice's sense amplifier
SENSE_DEVICE = "xcore.xcolumn15.xsense.xm1"
ROOT = Path(__file__).resolve().parents[1]


def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {name}; see {folder / name}.log")
    return values(done.stdout)


def kit_lines(environment):
    return [f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]


def own_lines(path):
    """A project deck less its title and .end, with the project's includes made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    out = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        out.append(line)
    return out


def shift_alter(device, shift_mv):
    path = f"@m.{device}.msky130_fd_pr__nfet_01v8[delvto]"
    return [f"let old_delvto = {path}", f"alter {path} = old_delvto + {shift_mv / 1000:.6f}",
            f"let shift_applied_mv = ({path} - old_delvto) * 1000", "print shift_applied_mv"]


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


def access_deck(environment, data_bit, shift_mv):
    vdd = float(environment["SIGNOFF_VDD"])
    body = own_lines(ROOT / "benches/access_path.sp")
    lines = ["read access, critical path", *kit_lines(environment), *body]
    for bit in range(BITS):
        for row, level in ((15, data_bit), (14, 1 - data_bit)):
            cell = f"xcore.xcolumn{bit}.x{row}"
            lines.append(f".ic v({cell}.q)={level * vdd} v({cell}.qb)={(1 - level) * vdd}")
    lines += [".csparam half_supply = {vdd/2}", ".control", "set num_threads=1", *shift_alter(SENSE_DEVICE, shift_mv),
              "tran 10p 20n", "meas tran t_clk when v(clk)=half_supply rise=2"]
    lines += [f"meas tran t_q{bit} when v(q{bit})=half_supply cross=1 td=12n" for bit in range(BITS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_bit_ns(found, clock_name="t_clk"):
    """CLK rise to the last Q bit at half supply, in ns."""
    clock, *bits = require(found, [clock_name] + [f"t_q{bit}" for bit in range(BITS)])
    return (max(bits) - clock) * 1e9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
        times = {}
        for data_bit, name in ((1, "pos"), (0, "neg")):
            deck = access_deck(environment, data_bit, figures[f"shift_{name}_mv"])
            found = run_deck(deck, folder, f"read{data_bit}")
            check_shift(found, figures[f"shift_{name}_mv"])
            times[data_bit] = last_bit_ns(found)
    except SimulationError as error:
        sys.exit(f"access: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"t_access_one_ns = {times[1]:.4f}")
    print(f"t_access_zero_ns = {times[0]:.4f}")
    print(f"t_access_ns = {max(times.values()):.4f}")
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
