#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/ from the run folders that signoff sim leaves.

Usage: python3 tools/plot_datasheet.py PLOT RUN...
  write_spread RUN_FOLDER            the write bench's samples (run.log of each sample folder)
  butterfly SAMPLE_FOLDER            the snm bench's two sweeps of one sample
  sleep_temperature FOLDER...        the sleep_row deck at one corner each (run.log)
  access_model FOLDER                the access bench at tt over supply and temperature (command.log of each point)
  failure_window CSV                 the model sweep's table (build/sweep/bit_failures.csv)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rgs.snm_post import read_curve  # noqa: E402
from rgs.spiceout import values  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc"
SIZE = (5.0, 3.4)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=110)
    plt.close(figure)


def write_spread(folder):
    samples = []
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        found = values(log.read_text())
        samples.append((found["t_write_one_ns"], found["t_write_all_ns"]))
    if len(samples) < 2:
        sys.exit(f"plot_datasheet: no sample logs under {folder}")
    one, every = (np.array(column) * 1000 for column in zip(*samples))
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.linspace(min(one.min(), every.min()) - 2, max(one.max(), every.max()) + 2, 25)
    axes.hist(one, bins=bins, alpha=0.7, label="one bit flipping, fifteen held")
    axes.hist(every, bins=bins, alpha=0.7, label="all sixteen flipping")
    axes.axvline(800, color="k", linestyle="--")
    axes.set_xlabel("write time (ps), limit 800 ps")
    axes.set_ylabel("samples")
    axes.set_title(f"write time, {len(samples)} mismatch samples at sf")
    axes.set_xlim(bins[0], bins[-1])
    axes.legend(fontsize=8)
    save(figure, "plot_write_spread.png")


def butterfly(folder):
    q_forced, qb_response = read_curve(Path(folder) / "snm_q.txt")
    qb_forced, q_response = read_curve(Path(folder) / "snm_qb.txt")
    figure, axes = plt.subplots(figsize=(3.8, 3.6))
    axes.plot(q_forced, qb_response, label="QB against forced Q")
    axes.plot(q_response, qb_forced, label="Q against forced QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title("read butterfly, worst sample", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, "plot_butterfly.png")


def sleep_temperature(folders):
    figure, (current, level) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    for folder in folders:
        found = values(Path(folder).joinpath("run.log").read_text())
        labels = sorted((found[name], name[len("temp_"):]) for name in found if name.startswith("temp_"))
        if not labels:
            sys.exit(f"plot_datasheet: no temperatures in {folder}/run.log")
        temps = [celsius for celsius, _ in labels]
        corner = Path(folder).name.split("_")[-1]
        current.semilogy(temps, [found[f"i_row_na_{label}"] * 16 / 1000 for _, label in labels], "o-", label=corner)
        level.plot(temps, [found[f"vg_mv_{label}"] for _, label in labels], "o-", label=corner)
    current.set_xlabel("temperature (C)")
    current.set_ylabel("array current in sleep (uA)")
    level.set_xlabel("temperature (C)")
    level.set_ylabel("settled sleep VG (mV)")
    current.legend(fontsize=8)
    level.legend(fontsize=8)
    save(figure, "plot_sleep_temperature.png")


def access_model(folder):
    points = {}
    for log in Path(folder).glob("tt_temp_*_vdd_*/command.log"):
        _, _, celsius, _, supply = log.parent.name.split("_")
        found = values(log.read_text())
        points[(float(celsius), float(supply))] = (found["t_access_ns"], found["model_access_ns"])
    if len(points) < 2:
        sys.exit(f"plot_datasheet: no access points under {folder}")
    figure, axes = plt.subplots(figsize=SIZE)
    for celsius in sorted({celsius for celsius, _ in points}):
        supplies = sorted(supply for point_celsius, supply in points if point_celsius == celsius)
        line, = axes.plot(supplies, [points[(celsius, supply)][1] for supply in supplies], "-",
                          label=f"model, {celsius:.0f} C")
        axes.plot(supplies, [points[(celsius, supply)][0] for supply in supplies], "o", color=line.get_color(),
                  label=f"transistors, {celsius:.0f} C")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("read access at typical process, limit 4.0 ns", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "plot_access_model.png")


def failure_window(path):
    rows = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)
    if rows.size == 0:
        sys.exit(f"plot_datasheet: {path} holds no rows")
    figure, (probability, limit) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    for supply in sorted(set(rows["vdd"])):
        chosen = rows[rows["vdd"] == supply]
        chosen = chosen[np.argsort(chosen["window_ns"])]
        probability.semilogy(chosen["window_ns"], chosen["p_write_tail"], "o-", label=f"{supply:.2f} V")
        limit.plot(chosen["window_ns"], chosen["write_limit_mv"], "o-", label=f"one bit, {supply:.2f} V")
        limit.plot(chosen["window_ns"], chosen["write_all_limit_mv"], "s--", label=f"all bits, {supply:.2f} V")
    probability.set_xlabel("footer window after wordline 50% (ns)")
    probability.set_ylabel("write failure probability, one bit")
    limit.set_xlabel("footer window after wordline 50% (ns)")
    limit.set_ylabel("access-device shift at failure (mV)")
    probability.legend(fontsize=7)
    limit.legend(fontsize=6)
    save(figure, "plot_failure_window.png")


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    plot, arguments = sys.argv[1], sys.argv[2:]
    if plot == "write_spread":
        write_spread(arguments[0])
    elif plot == "butterfly":
        butterfly(arguments[0])
    elif plot == "sleep_temperature":
        sleep_temperature(arguments)
    elif plot == "access_model":
        access_model(arguments[0])
    elif plot == "failure_window":
        failure_window(arguments[0])
    else:
        sys.exit(f"plot_datasheet: unknown plot {plot}")


if __name__ == "__main__":
    main()
