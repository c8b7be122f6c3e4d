#!/usr/bin/env python3
"""Runs one bench at the corner crossings that the five locked corners leave out, and tabulates its figures."""

import argparse
import csv
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path("build/crossings")
MOST_AT_ONCE = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    vdd: float
    temp: float
    what: str


CROSSINGS = [
    Crossing("slow_hot_low", "ss", 1.62, 125, "ss devices, 1.62 V, 125 C"),
    Crossing("slow_cold_high", "ss", 1.98, -40, "ss devices, 1.98 V, -40 C"),
    Crossing("fast_cold_high", "ff", 1.98, -40, "ff devices, 1.98 V, -40 C"),
    Crossing("fast_hot_low", "ff", 1.62, 125, "ff devices, 1.62 V, 125 C"),
    Crossing("sf_cold", "sf", 1.62, -40, "sf devices, 1.62 V, -40 C"),
    Crossing("fs_hot", "fs", 1.62, 125, "fs devices, 1.62 V, 125 C"),
    Crossing("slow_rc_low", "ss_rc_low", 1.62, -40, "ss devices, res and cap low, 1.62 V, -40 C"),
    Crossing("fast_rc_high", "ff_rc_high", 1.98, 125, "ff devices, res and cap high, 1.98 V, 125 C"),
]

# the locked corners can't be changed, so the passives crossings get corners of their own in a copy
EXTRA_CORNERS = """
[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ParseError(Exception):
    pass


def parse_figures(text, bench):
    """Figures of the single result line that signoff sim prints for the bench, and whether it cut the line short."""
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(bench)} \S+( \S+=\S+)*: ", line)]
    if not lines:
        raise ParseError(f"no result line for bench {bench}")
    if len(lines) > 1:
        raise ParseError(f"{len(lines)} result lines for bench {bench}, expected one")

    # a long line ends in "and N more", and those figures are only in the run's logs
    items, more = re.subn(r"\s+and \d+ more\s*$", "", lines[0].split(": ", 1)[1])
    figures = {}
    for item in items.split(","):
        match = re.fullmatch(rf"\s*(\w+)=({NUMBER})\s*", item)
        if not match:
            raise ParseError(f"unparsed figure {item.strip()!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures, more > 0


def log_figures(folder, bench):
    """Figures printed as "name = number" in the logs of the one run under a signoff sim output folder."""
    runs = [path for path in (folder / "spec" / bench).glob("*") if path.is_dir()]
    if len(runs) != 1:
        raise ParseError(f"{len(runs)} run folders for bench {bench} in {folder}, expected one")

    figures = {}
    for log in sorted(runs[0].glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(\s|$)", line)
            if not match:
                continue
            name, value = match.group(1), float(match.group(2))
            if figures.get(name, value) != value:
                raise ParseError(f"{name} printed twice with different values in {runs[0]}")
            figures[name] = value
    return figures


def schematic_note(text):
    """The cells that signoff sim left as schematics, or an empty string where it named none."""
    match = re.search(r"Schematic of ([^;]+);", text)
    return match.group(1).strip() if match else ""


def pick(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ParseError(f"{bench} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def config_for(config, crossing):
    if not crossing.corner.endswith(("_rc_low", "_rc_high")):
        return config
    copy = OUTPUT / Path(config).name
    (ROOT / copy).write_text((ROOT / config).read_text() + EXTRA_CORNERS)
    return str(copy)


def command_for(config, bench, crossing, output):
    folder = output / f"{bench}_{crossing.name}"
    return ["signoff", "sim", config, bench, "--corner", crossing.corner,
            "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}",
            "--samples", "0", "--out", str(folder)]


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--only", help="crossing names, with commas between them")
    arguments = parser.parse_args()

    crossings = CROSSINGS
    if arguments.only:
        wanted = arguments.only.split(",")
        unknown = set(wanted) - {crossing.name for crossing in CROSSINGS}
        if unknown:
            parser.error(f"unknown crossings: {', '.join(sorted(unknown))}")
        crossings = [crossing for crossing in CROSSINGS if crossing.name in wanted]

    output = ROOT / OUTPUT
    output.mkdir(parents=True, exist_ok=True)
    commands = {}
    for crossing in crossings:
        config = config_for(arguments.config, crossing)
        commands[crossing.name] = command_for(config, arguments.bench, crossing, OUTPUT)

    # each run is one ngspice process
    with ThreadPoolExecutor(max_workers=MOST_AT_ONCE) as pool:
        futures = {name: pool.submit(run, command, output / f"{arguments.bench}_{name}.log")
                   for name, command in commands.items()}
        results = {name: future.result() for name, future in futures.items()}

    rows = []
    failed = 0
    for crossing in crossings:
        code, stdout = results[crossing.name]
        row = {"crossing": crossing.name, "conditions": crossing.what}
        try:
            if code != 0:
                raise ParseError(f"signoff sim exited with {code}")
            figures, truncated = parse_figures(stdout, arguments.bench)
            if truncated and any(name not in figures for name in arguments.figures):
                folder = ROOT / OUTPUT / f"{arguments.bench}_{crossing.name}"
                figures = {**log_figures(folder, arguments.bench), **figures}
            row.update(pick(figures, arguments.figures, arguments.bench))
            row["cpu_s"] = figures.get("cpu_s", "")
            row["schematic"] = schematic_note(stdout)
        except ParseError as error:
            failed += 1
            print(f"{crossing.name}: {error}", file=sys.stderr)
            row.update({name: "failed" for name in arguments.figures})
            row["cpu_s"] = ""
            row["schematic"] = ""
        row["command"] = shlex.join(commands[crossing.name])
        rows.append(row)

    # a partial rerun replaces its own rows of an earlier table and keeps the others
    table = output / f"{arguments.bench}.csv"
    if arguments.only and table.is_file():
        with table.open(newline="") as handle:
            earlier = {row["crossing"]: row for row in csv.DictReader(handle)}
        earlier.update({row["crossing"]: row for row in rows})
        rows = [earlier[crossing.name] for crossing in CROSSINGS if crossing.name in earlier]
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    width = max(len(crossing.name) for crossing in CROSSINGS)
    print(f"{'crossing':{width}}  " + "  ".join(f"{name:>12}" for name in arguments.figures + ["cpu_s"]))
    for row in rows:
        print(f"{row['crossing']:{width}}  " + "  ".join(f"{row[name]!s:>12}" for name in arguments.figures + ["cpu_s"]))
    print(f"table in {table.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
