"""Counts the wrong bits of the macro bench's reads, strobed at the read-access limit."""

import csv
import os
import sys
from pathlib import Path

from rgs.waveform import WaveformError, crossings, read_table, sample

BITS = 16
STROBE = 4.0e-9
COUNTED = {
    "errors": ("wake", "retention", "function", "enter_sleep"),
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


def q_settle_ns(table, reads, vdd, strobe=STROBE):
    """Latest last half-supply crossing of any Q bit after its clock edge, over the checked reads."""
    edges = [time for bit in range(BITS) for edge in ("rise", "fall")
             for time in crossings(table, f"v(q{bit})", vdd / 2, edge)]
    latest = None
    for at, _, group in reads:
        if not group:
            continue
        clock = at - strobe
        inside = [time - clock for time in edges if clock <= time <= at]
        if inside:
            latest = max(inside) if latest is None else max(latest, *inside)
    if latest is None:
        raise WaveformError("no Q bit changes within any checked read")
    return latest * 1e9


def read_figures(folder, vdd, reads_path="benches/macro_reads.csv"):
    """Wrong bits by figure and the Q settling time, from the Q waveforms that the macro deck wrote in folder."""
    table = read_table(Path(folder) / "macro_q.txt")
    reads = read_expectations(reads_path)
    figures = count(table, reads, vdd)
    figures["q_settle_ns"] = round(q_settle_ns(table, reads, vdd), 4)
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"macro_post: needs SIGNOFF_DIR and SIGNOFF_VDD ({error})")
    try:
        figures = read_figures(folder, vdd)
    except WaveformError as error:
        sys.exit(f"macro_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
