"""Counts the wrong bits of the macro bench's reads, strobed at the read-access limit."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from rgs.waveform import WaveformError, read_table, sample

BITS = 16
STROBE = 4.0e-9
COUNTED = {
    "errors": ("wake", "retention", "function"),
    "sleep_errors": ("wake", "retention"),
    "wake_errors": ("wake",),
}


def read_expectations(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise WaveformError(f"{path}: no reads")
    try:
        return [(float(row["strobe_ns"]) * 1e-9, int(row["data"], 16), row["group"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise WaveformError(f"{path}: garbled row ({error})") from None


def wrong_bits(table, strobe, expected, vdd):
    word = 0
    for bit in range(BITS):
        if sample(table, f"v(q{bit})", strobe) > vdd / 2:
            word |= 1 << bit
    return bin(word ^ expected).count("1")


def count(table, reads, vdd):
    per_group = {}
    for strobe, expected, group in reads:
        per_group[group] = per_group.get(group, 0) + wrong_bits(table, strobe, expected, vdd)
    return {figure: sum(per_group.get(group, 0) for group in groups) for figure, groups in COUNTED.items()}


def last_crossing(time, wave, level, start, end):
    """Latest time in [start, end] at which the wave passes level either way, or None."""
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    found = None
    for i in index:
        at = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        if start <= at <= end:
            found = at if found is None else max(found, at)
    return found


def q_settle_ns(table, reads, vdd, strobe=STROBE):
    """Latest last half-supply crossing of any Q bit after its clock edge, over the checked reads."""
    time = table[next(iter(table))]
    latest = None
    for at, _, group in reads:
        if not group:
            continue
        clock = at - strobe
        for bit in range(BITS):
            name = f"v(q{bit})"
            if name not in table:
                raise WaveformError(f"no vector {name}")
            crossing = last_crossing(time, table[name], vdd / 2, clock, at)
            if crossing is not None:
                latest = crossing - clock if latest is None else max(latest, crossing - clock)
    if latest is None:
        raise WaveformError("no Q bit changes within any checked read")
    return latest * 1e9


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"macro_post: needs SIGNOFF_DIR and SIGNOFF_VDD ({error})")
    try:
        table = read_table(folder / "macro_q.txt")
        reads = read_expectations("benches/macro_reads.csv")
        figures = count(table, reads, vdd)
        figures["q_settle_ns"] = round(q_settle_ns(table, reads, vdd), 4)
    except WaveformError as error:
        sys.exit(f"macro_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
