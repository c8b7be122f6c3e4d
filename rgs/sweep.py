"""Bit-failure probability of the cell under threshold mismatch, against supply, temperature and footer window."""

import argparse
import csv
import sys
import time
from pathlib import Path

from rgs.model import (BITS, CORNERS, ROOT, bit_failures, bitline_split_mv, cell_sigmas_mv, cpu_seconds,
                       footer_window_ns, margin_sigmas, normal_tail, parameters, sense_margin_sigmas, sense_sigmas_mv,
                       wordline_pulse_ns, write_limit_mv, write_margin_sigmas)
from rgs.snm_post import CurveError
from rgs.spiceout import SimulationError

MECHANISMS = ("disturb", "write", "retention", "read")
FIELDS = (["corner", "vdd", "temp", "window", "window_ns", "wordline_ns", "samples"]
          + [f"{prefix}{name}{suffix}" for name in MECHANISMS
             for prefix, suffix in (("p_", ""), ("p_", "_error"), ("", "_sigma"), ("p_", "_tail"))]
          + ["write_limit_mv", "write_all_limit_mv", "split_mv", "sense_offset_mv", "vg_one_mv", "vg_sleep_mv"])

# footer windows in ns besides the TM and normal ones, from none to past the normal window at every corner
EXTRA_WINDOWS_NS = (0.0, 0.25, 0.5, 1.0)


def windows(p, extra_ns):
    out = [("tm", footer_window_ns(p, True)), ("normal", footer_window_ns(p, False))]
    out += [(f"{window:.2f}", window) for window in extra_ns]
    return sorted(out, key=lambda item: item[1])


def rows(p, sigmas, sense_sigmas, samples, seed, extra_ns):
    """One row a window: the hardest field write (one bit flipping, normal wordline) with the footer window set,
    and the window-free mechanisms repeated beside it."""
    margins = {"disturb": margin_sigmas(p.cell["read_lobes_mv"], p.cell["slopes"], sigmas, "read"),
               "retention": margin_sigmas(p.cell["hold_lobes_mv"], p.cell["slopes"], sigmas, "hold"),
               "read": sense_margin_sigmas(p, sigmas, sense_sigmas)}
    for name, window in windows(p, extra_ns):
        found = bit_failures(p, sigmas, samples, seed, window, 1, sense_sigmas)
        margins["write"] = write_margin_sigmas(p, sigmas, 1, window)
        row = {"corner": p.corner, "vdd": f"{p.vdd:.2f}", "temp": f"{p.temp:g}", "window": name,
               "window_ns": f"{window:.3f}", "wordline_ns": f"{wordline_pulse_ns(p):.3f}", "samples": samples,
               "write_limit_mv": f"{write_limit_mv(p, 1, False, window):.1f}",
               "write_all_limit_mv": f"{write_limit_mv(p, BITS, False, window):.1f}",
               "split_mv": f"{bitline_split_mv(p):.1f}", "sense_offset_mv": f"{p.sense_offset_mv:.1f}",
               "vg_one_mv": f"{p.write['vg_one_mv']:.1f}", "vg_sleep_mv": f"{p.write['vg_sleep_mv']:.1f}"}
        for mechanism in MECHANISMS:
            probability, error = found[mechanism]
            row[f"p_{mechanism}"] = f"{probability:.3e}"
            row[f"p_{mechanism}_error"] = f"{error:.1e}"
            row[f"{mechanism}_sigma"] = f"{margins[mechanism]:.2f}"
            row[f"p_{mechanism}_tail"] = f"{normal_tail(margins[mechanism]):.2e}"
        yield row


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rgs.sweep")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--supplies", type=float, nargs="+", default=[1.62, 1.8, 1.98])
    parser.add_argument("--temps", type=float, nargs="+")
    parser.add_argument("--windows", type=float, nargs="+", default=list(EXTRA_WINDOWS_NS),
                        help="footer windows in ns besides the TM and normal ones")
    parser.add_argument("--samples", type=int, default=100_000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=ROOT / "build/sweep")
    options = parser.parse_args(argv)
    if options.samples < 1:
        parser.error("--samples must be positive")
    temps = options.temps or [CORNERS[options.corner][2]]
    options.out.mkdir(parents=True, exist_ok=True)

    started = time.time()
    table = []
    try:
        sigmas = cell_sigmas_mv((ROOT / "build/xschem/rgs_bitcell.spice").read_text())
        sense_sigmas = sense_sigmas_mv((ROOT / "build/xschem/rgs_sense_amp.spice").read_text())
        for vdd in options.supplies:
            for temp in temps:
                folder = options.out / f"{options.corner}_{vdd:.2f}V_{temp:g}C"
                p = parameters(options.corner, folder, vdd, temp)
                table += list(rows(p, sigmas, sense_sigmas, options.samples, options.seed, options.windows))
    except (OSError, SimulationError, CurveError, ValueError, KeyError) as error:
        sys.exit(f"sweep: {type(error).__name__}: {error}")

    path = options.out / "bit_failures.csv"
    write_table(path, table)
    shown = ["vdd", "temp", "window", "window_ns", *(f"p_{name}" for name in MECHANISMS),
             *(f"{name}_sigma" for name in MECHANISMS), "write_limit_mv", "write_all_limit_mv"]
    widths = {name: max(len(name), *(len(str(row[name])) for row in table)) for name in shown}
    print("  ".join(name.ljust(widths[name]) for name in shown))
    for row in table:
        print("  ".join(str(row[name]).ljust(widths[name]) for name in shown))
    failing = [row for row in table if any(float(row[f"p_{name}"]) > 0 for name in MECHANISMS)]
    print(f"rows with failing samples = {len(failing)}")
    print(f"wrote {path}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
