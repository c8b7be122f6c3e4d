"""Reset test of the March C- controller in Icarus, from power-up with TM high and with TM low."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rgs_bist.sv", ROOT / "rtl" / "tb" / "rgs_bist_reset_tb.sv"]
TOP = "rgs_bist_reset_tb"
LOG = "bist_reset.log"
LANES = ("tm_high", "tm_low")
PHASES = ("reset", "entry", "exit")
OUTPUTS = ("ta", "td", "twe", "done", "pass")
TIMEOUT_S = 300

START = re.compile(r"start (\w+) tm=([01])")
CHECK = re.compile(r"check (\w+) (\w+) (\d+\.\d+) tm=([01]) ta=([01xz]{4}) td=([01xz]) twe=([01xz]) "
                   r"done=([01xz]) pass=([01xz])")
END = re.compile(r"end (\w+) checks=(\d+)")


class LogError(Exception):
    pass


def read_log(text):
    """{lane: [(phase, tm, {output: bits})]}, with every lane started, ended and counted."""
    lanes, ended = {}, {}
    lines = text.splitlines()
    if not lines or lines[-1] != "finished":
        raise LogError("the testbench log does not end with 'finished'")
    for number, line in enumerate(lines[:-1], 1):
        if match := START.fullmatch(line):
            if match[1] in lanes:
                raise LogError(f"line {number}: lane {match[1]} started twice")
            lanes[match[1]] = []
        elif match := CHECK.fullmatch(line):
            if match[1] not in lanes or match[1] in ended:
                raise LogError(f"line {number}: check outside lane {match[1]}")
            lanes[match[1]].append((match[2], match[4], dict(zip(OUTPUTS, match.groups()[4:]))))
        elif match := END.fullmatch(line):
            if match[1] not in lanes or match[1] in ended:
                raise LogError(f"line {number}: lane {match[1]} ended before it started or twice")
            ended[match[1]] = int(match[2])
        else:
            raise LogError(f"line {number} not understood: {line!r}")

    if sorted(lanes) != sorted(LANES) or sorted(ended) != sorted(LANES):
        raise LogError(f"lanes {sorted(lanes)}, ended {sorted(ended)}; expected {list(LANES)}")
    for lane, checks in lanes.items():
        if len(checks) != ended[lane]:
            raise LogError(f"lane {lane} logged {len(checks)} checks and counted {ended[lane]}")
        missing = set(PHASES) - {phase for phase, _, _ in checks}
        if missing:
            raise LogError(f"lane {lane} has no check in {', '.join(sorted(missing))}")
    return lanes


def unknown_outputs(lanes):
    """Outputs found X or Z at any check, counted once for each lane."""
    return sum(len({name for _, _, outputs in checks for name, bits in outputs.items() if set(bits) - {"0", "1"}})
               for checks in lanes.values())


def raised_flags(lanes):
    """Checks with TM low at which either flag was not low."""
    return sum(1 for checks in lanes.values() for _, tm, outputs in checks
               if tm == "0" and (outputs["done"] != "0" or outputs["pass"] != "0"))


def run(command, folder, name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogError(f"{name} ran past {TIMEOUT_S} s")
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogError(f"{name} exited {done.returncode}; see {folder / name}.out")


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogError(f"{tool} is not installed")
    (folder / LOG).unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", TOP, "-o", "bist_reset.vvp", *map(str, SOURCES)], folder, "iverilog")
    run(["vvp", "-n", "bist_reset.vvp"], folder, "vvp")
    path = folder / LOG
    if not path.is_file():
        raise LogError(f"the testbench wrote no {path}")
    return read_log(path.read_text())


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        sys.exit("bist_reset: give a folder or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        lanes = simulate(folder)
    except LogError as error:
        sys.exit(f"bist_reset: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {unknown_outputs(lanes)}")
    print(f"raised_flags = {raised_flags(lanes)}")
    print(f"checks = {sum(len(checks) for checks in lanes.values())}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    print(f"peak_mem_mb = {usage.ru_maxrss / 1024:.0f}")


if __name__ == "__main__":
    main()
