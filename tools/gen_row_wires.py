#!/usr/bin/env python3
"""Types out spice/rgs_row_wires.spice, the estimated wire loads of one row."""

import sys

COLUMNS = 16
WL_OHM = 3.2      # 3.6 um of 0.14 um met1 strap per slice
VG_OHM = 0.25     # 3.6 um of met1 and met2, about 1 um wide together

# What remains is the resistance of the straps. Each drawn slice carries its own 3.6 um of wordline
# strap and VG rail, and the drawn footer its own stretch of VG rail, so their capacitance comes
# with the extracted blocks. The extraction is capacitance only, so no netlist holds the straps'
# resistance, and it stays here as one segment a slice from the decoder and from the footer.


def ladder(prefix, start, taps, ohm):
    lines, node = [], start
    for column in range(COLUMNS):
        tap = f"{taps}{column}"
        lines.append(f"r{prefix}{column} {node} {tap} {ohm}")
        node = tap
    return lines


def main():
    words = ["WLD"] + [f"WL{c}" for c in range(COLUMNS)] + ["VGF"] + [f"VG{c}" for c in range(COLUMNS)] + ["VSS"]
    out = ["* typed out by tools/gen_row_wires.py, do not edit",
           "* strap resistance only: the drawn slices and footer hold the row's wire capacitance",
           f".subckt rgs_row_wires {' '.join(words)}",
           "* wordline strap from the driver at column 0 outwards"]
    out += ladder("wl", "WLD", "WL", WL_OHM)
    out += ["* virtual-ground rail from the footer at column 0 outwards"]
    out += ladder("vg", "VGF", "VG", VG_OHM)
    out += [".ends rgs_row_wires"]
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
