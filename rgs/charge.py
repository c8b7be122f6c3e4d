"""Charge a cycle of each block over both halves of the macro bench's alternating window, each block on its own supply.

Runs as a command bench of a copy of the macro's configuration (`python3 -m rgs.charge --configuration OUT` writes
it): the slice that signoff supplies, drawn or schematic, is split among the precharge, write, sense and cell
supplies, and the core, timing chain and macro are split by instance.
"""

import os
import re
import sys
from pathlib import Path

from rgs.access import kit_lines, print_cost, subckt_body
from rgs.macro_bench import absolute_configuration
from rgs.model import own_lines, run_deck
from rgs.spiceout import SimulationError, require

ROOT = Path(__file__).resolve().parents[1]
GROUPS = ["timing", "gclk", "registers", "decoders", "footers", "precharge", "cells", "write", "sense", "dout"]
SLICE_GROUPS = ("precharge", "write", "sense")
HALVES = ("a", "b")
PERIOD_NS = 10.0
RAILS = {"VDD", "VSS"}

INSTANCE_GROUP = [
    (r"xtiming$", "timing"),
    (r"xclkbuf$", "gclk"),
    (r"xreg_", "registers"),
    (r"xpredec_|xrowdec\d+$", "decoders"),
    (r"xfooter\d+$", "footers"),
    (r"xcolumn\d+$", "cells"),
    (r"xdout\d+$", "dout"),
]
GCLK_DEVICES = re.compile(r"XM(cg|gclk)")
SCHEMATIC_SLICE = {"xprecharge": "precharge", "xwrite": "write", "xsense": "sense"}

# nets of the drawn slice, first match wins
SLICE_NETS = [
    (r"xsense_\w+|SET_B|RST_B|SE", "sense"),
    (r"xwrite_\w+|D|WEN", "write"),
    (r"xprecharge_\w+|PRE_B|BLB?", "precharge"),
    (r"x\d+_qb?|WL\d+|VG\d+", "cells"),
]


def supply(group):
    return "VDD_" + group.upper()


def net_group(net):
    for pattern, group in SLICE_NETS:
        if re.fullmatch(pattern, net):
            return group
    raise SimulationError(f"no supply group for the slice's net {net}")


def element_group(words):
    """Supply group of one line of the drawn slice: a device by its gate, else its first net off the rails."""
    if words[0][0] in "Xx":
        drain, gate, source = words[1:4]
        nets = [gate, drain, source]
    else:
        nets = words[1:3]
    for net in nets:
        if net not in RAILS:
            return net_group(net)
    # a dummy with every terminal on a rail carries no charge
    return "cells"


def is_element(line):
    """A kit device or a capacitor of the drawn slice; the schematic slice's cells are subcircuit calls."""
    return line[:1] in "Cc" or (line[:1] in "Xx" and "sky130_fd_pr__" in line)


def terminals(words):
    return 4 if words[0][0] in "Xx" else 2


def split_slice(lines):
    """The slice with its VDD split among the precharge, write, sense and cell supplies."""
    out = []
    for line in lines:
        words = line.split()
        if line.lower().startswith(".subckt"):
            out.append(f"{line.replace('rgs_column', 'rgs_column_split', 1)} " +
                       " ".join(supply(group) for group in SLICE_GROUPS))
        elif line.lower().startswith(".ends"):
            out.append(".ends rgs_column_split")
        elif words and words[0] in SCHEMATIC_SLICE:
            out.append(re.sub(r"\bVDD\b", supply(SCHEMATIC_SLICE[words[0]]), line))
        elif is_element(line) and "VDD" in words[1:1 + terminals(words)]:
            group = element_group(words)
            if group != "cells":
                nets = slice(1, 1 + terminals(words))
                words[nets] = [supply(group) if net == "VDD" else net for net in words[nets]]
            out.append(" ".join(words))
        else:
            out.append(line)
    if not any(line.startswith(".ends") for line in out):
        raise SimulationError("the slice's subcircuit has no end")
    return out


def split_timing(lines):
    """rgs_timing with the clock gate and the GCLK driver on their own supply; DCLK is gated in rgs_clkbuf."""
    out = []
    for line in lines:
        if line.lower().startswith(".subckt"):
            out.append(line.replace("rgs_timing", "rgs_timing_split", 1) + " " + supply("gclk"))
        elif line.lower().startswith(".ends"):
            out.append(".ends rgs_timing_split")
        elif GCLK_DEVICES.match(line):
            out.append(re.sub(r"\bVDD\b", supply("gclk"), line))
        else:
            out.append(line)
    return out


def split_core(text):
    out = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt rgs_core"):
            line = line.replace("rgs_core", "rgs_core_split") + " " + " ".join(supply(g) for g in GROUPS)
        elif line.startswith(".ends"):
            line = ".ends rgs_core_split"
        elif words and words[0].startswith("x") and "VDD" in words:
            group = next((g for pattern, g in INSTANCE_GROUP if re.match(pattern, words[0])), None)
            if group is None:
                raise SimulationError(f"no supply group for {words[0]}")
            words[words.index("VDD")] = supply(group)
            if words[-1] == "rgs_timing":
                words[-1:] = [supply("gclk"), "rgs_timing_split"]
            elif words[-1] == "rgs_column":
                words[-1:] = [supply(g) for g in SLICE_GROUPS] + ["rgs_column_split"]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def split_macro(text):
    text = text.replace(".subckt rgs_macro", ".subckt rgs_macro_split").replace(".ends rgs_macro", ".ends rgs_macro_split")
    text = text.replace("BIST_DONE BIST_PASS\n", "BIST_DONE BIST_PASS " + " ".join(supply(g) for g in GROUPS) + "\n", 1)
    return text.replace("Q15 rgs_core", "Q15 " + " ".join(supply(g) for g in GROUPS) + " rgs_core_split")


def windows(macro_deck):
    """{half: (start ns, stop ns)} of the macro deck's alternating window."""
    found = {}
    for half in HALVES:
        match = re.search(rf"^meas tran i_active_{half} avg i\(vvdd\) from=([\d.]+)n to=([\d.]+)n", macro_deck, re.M)
        if not match:
            raise SimulationError(f"the macro deck measures no half {half}")
        found[half] = (float(match[1]), float(match[2]))
    return found


def deck(environment, netlist_text, step_ns):
    macro = own_lines(ROOT / "benches/macro.sp")
    spans = windows("\n".join(macro))
    stop = max(end for _, end in spans.values())

    split = split_macro((ROOT / "spice/rgs_macro.spice").read_text().replace("$ROOT", str(ROOT)))
    split += split_core((ROOT / "spice/rgs_core.spice").read_text())
    split += "\n".join(split_slice(subckt_body(netlist_text, "rgs_column"))) + "\n"
    split += "\n".join(split_timing(subckt_body(netlist_text, "rgs_timing"))) + "\n"

    out = ["* the macro bench's window with each block on its own supply"] + kit_lines(environment)
    for line in macro:
        if line.startswith(".control"):
            break
        if "rgs_macro.spice" in line or "rgs_core.spice" in line:
            continue
        if line.startswith("+") and line.rstrip().endswith("rgs_macro"):
            line = line.replace("rgs_macro", " ".join(f"vdd_{g}" for g in GROUPS) + " rgs_macro_split")
        out.append(line)
    out += split.splitlines()
    out += [f"vvdd_{g} vdd_{g} 0 {{vdd}}" for g in GROUPS]
    out.append(".save i(vvdd) " + " ".join(f"i(vvdd_{g})" for g in GROUPS))
    # the macro bench's own trtol, so that both step alike; its options come with the lines copied above
    trtol = next((line for line in macro if line.startswith("set xtrtol=")), None)
    if trtol is None:
        raise SimulationError("benches/macro.sp sets no xtrtol")
    out += [".control", "set num_threads=1", trtol, f"tran {step_ns}n {stop:.4f}n"]
    for half, (start, end) in spans.items():
        out.append(f"meas tran i_rest_{half} avg i(vvdd) from={start:.4f}n to={end:.4f}n")
        for group in GROUPS:
            out.append(f"meas tran i_{group}_{half} avg i(vvdd_{group}) from={start:.4f}n to={end:.4f}n")
    out += [".endc", ".end"]
    return "\n".join(out) + "\n", spans


def charges_pc(found, spans):
    """{half: {group: pC a cycle}} from the average supply currents in A, with 'rest' the unsplit supply.

    A supply that sources current reads negative in ngspice, so the charge drawn is the negated average.
    """
    out = {}
    for half, (start, end) in spans.items():
        cycles = (end - start) / PERIOD_NS
        if cycles <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise SimulationError(f"half {half} spans {end - start} ns, not whole cycles")
        names = [f"i_{group}_{half}" for group in ["rest"] + GROUPS]
        currents = dict(zip(["rest"] + GROUPS, require(found, names)))
        out[half] = {group: -current * PERIOD_NS * 1e-9 * 1e12 for group, current in currents.items()}
    return out


def supply_current_ua(charges):
    """Supply current in uA of one half from its charges a cycle."""
    return sum(charges.values()) / (PERIOD_NS * 1e-9) * 1e-12 * 1e6


def figures(charges):
    out = {}
    for half, by_group in charges.items():
        for group, charge in by_group.items():
            out[f"q_{group}_{half}_pc"] = round(charge, 4)
        out[f"i_active_{half}_ua"] = round(supply_current_ua(by_group), 3)
    out["i_active_ua"] = max(out[f"i_active_{half}_ua"] for half in charges)
    return out


def configuration(out_dir, step_ns):
    """The macro's configuration with the charge bench added, its paths absolute so that it can sit in build/."""
    config = absolute_configuration()
    cells = re.search(r'name = "macro"\ncommand = [^\n]*\ncell = (\[[^\]]*\])', config, re.S)
    if not cells:
        raise SystemExit("the configuration has no macro bench to copy the cells from")
    config += (f'\n[[bench]]\nname = "charge"\ncommand = "python3 -m rgs.charge --step {step_ns}"\n'
               f"cell = {cells[1]}\nminutes = 120\n")
    path = Path(out_dir) / f"{Path(out_dir).name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(config)
    return path


def main(argv):
    step = "0.5"
    if "--step" in argv:
        step = argv[argv.index("--step") + 1]
    if "--configuration" in argv:
        print(configuration(argv[argv.index("--configuration") + 1], step))
        return
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        netlist_text = Path(environment["SIGNOFF_NETLIST"]).read_text()
        text, spans = deck(environment, netlist_text, step)
        found = run_deck(text, folder, "charge", timeout=7200)
        results = figures(charges_pc(found, spans))
    except (KeyError, OSError, SimulationError) as error:
        sys.exit(f"charge: {error}")
    for name, value in results.items():
        print(f"{name} = {value}")
    print_cost()


if __name__ == "__main__":
    main(sys.argv[1:])
