#!/usr/bin/env python3
"""Types out the macro bench's stimulus (benches/macro_stimulus.spice) and its expected reads (benches/macro_reads.csv)."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rgs.macro_bench import absolute_configuration  # noqa: E402
from rgs.preset import preset_switches  # noqa: E402

WORDS = 16
BITS = 16
PERIOD = 10.0       # ns
EDGE = 0.1          # ns, every input and the clock
SETUP = 1.0         # inputs settle this long before the clock rises
HOLD = 0.3          # and flip to their complement this long after it
STROBE = 4.0        # read-access limit
FIRST_RISE = 5.0
SLEEP_NS = 1000.0
RUNNING_IN_SLEEP = 5
TSTEP = 20.0        # ns, the largest step; a functional run, timing figures come from the short benches
# ngspice cuts trtol to 1 in a circuit with xspice devices, which doubled the macro deck's time points, so the deck
# sets it back to the plain default
XTRTOL = 7
# bypass skips the model of a device whose terminals have not moved, as most of the array's have not in any one
# cycle: 17% less analysis time on the first 285 ns of the tt deck, with the same active current and VG peak; it
# does move a settled current of a few tens of nA, such as the macro's own sleep current away from ff
# (doc/failures.rst, Bypass in the whole-macro decks)
OPTIONS = ".option klu gmin=1e-15 noopiter bypass=1"
WATCHED_ROW = 5

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
PRESET = [0x0F0F if word % 2 == 0 else 0xF0F0 for word in range(WORDS)]
MASK = (1 << BITS) - 1


def schedule():
    """Operations in order: (kind, address, data, group); group names the figure a checked read counts in."""
    ops = [("read", word, PRESET[word], "wake" if word == 0 else "retention") for word in range(WORDS)]
    ops += [("write", word, CHECKERBOARD[word], "") for word in range(WORDS)]
    ops.append(("read", 1, CHECKERBOARD[1], ""))

    # half a: each word read, then its inverse written to it
    for word in range(WORDS // 2):
        ops.append(("read", word, CHECKERBOARD[word], "function"))
        ops.append(("write", word, CHECKERBOARD[word] ^ MASK, "active_a"))

    # half b: every address bit, every cell of the written word and every Q bit change
    for word in range(WORDS // 2, WORDS):
        ops.append(("read", word, CHECKERBOARD[word], "function"))
        ops.append(("write", WORDS - 1 - word, CHECKERBOARD[word] ^ MASK, "active_b"))

    # every word holds its checkerboard again; each read still follows a read of its complement, and the last
    # read before sleep discharges the bitlines opposite to those that the write before it pulled low
    ops.append(("read", 0, CHECKERBOARD[0], "function"))
    ops.append(("write", 2, CHECKERBOARD[2], ""))
    ops.append(("read", 1, CHECKERBOARD[1], "enter_sleep"))
    ops.append(("sleep", 0, 0, ""))
    ops += [("read", word, CHECKERBOARD[word], "wake" if word == 0 else "retention") for word in range(WORDS)]
    return ops


class Waves:
    def __init__(self):
        self.points = {}

    def set(self, name, time, level):
        points = self.points.setdefault(name, [(0.0, level)])
        if points[-1][1] == level:
            return
        if time <= points[-1][0]:
            raise ValueError(f"{name}: edge at {time} ns is not after {points[-1][0]} ns")
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))

    def spice(self, name, level_name="vdd"):
        body = " ".join(f"{time:.4f}n {{{level}*{level_name}}}" for time, level in self.points[name])
        return f"v{name} {name}_drive 0 pwl({body})\nr{name} {name}_drive {name} 50"


def build():
    waves, reads, rises, marks = Waves(), [], [], {}
    inputs = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)] + ["we"]
    for name in inputs + ["clk", "tm"]:
        waves.set(name, 0.0, 0)
    waves.set("sleep", 0.0, 1)

    def drive(values, time):
        for name, level in values.items():
            waves.set(name, time, level)

    def levels(kind, address, data):
        values = {f"a{bit}": (address >> bit) & 1 for bit in range(4)}
        values |= {f"d{bit}": (data >> bit) & 1 for bit in range(BITS)}
        values["we"] = int(kind == "write")
        return values

    def run_clock(time):
        for _ in range(RUNNING_IN_SLEEP):
            waves.set("clk", time, 1)
            waves.set("clk", time + PERIOD / 2, 0)
            time += PERIOD
        return time

    # the settled sleep current, over five whole periods ending 1 ns before SLEEP falls
    marks["running_start"] = FIRST_RISE - 2.0
    marks["running_end"] = FIRST_RISE - 2.0 + RUNNING_IN_SLEEP * PERIOD
    first_access = run_clock(FIRST_RISE)

    time, held = first_access, None
    for kind, address, data, group in schedule():
        if kind == "sleep":
            # the clock stays stopped here, the settled first sleep has its running cycles
            marks["sleep_start"] = time - PERIOD + HOLD
            time += SLEEP_NS
            waves.set("sleep", time - SETUP, 0)
            marks["wake"] = time - SETUP
            continue

        if time == first_access:
            # the first read's inputs are part of the settled state, data at the preset's inverse so that a write
            # slipping through in sleep shows in that read
            values = levels(kind, address, PRESET[address] ^ MASK)
            for name, level in values.items():
                waves.points[name] = [(0.0, level)]
            waves.set("sleep", time - SETUP, 0)
            marks["first_wake"] = time - SETUP
        else:
            values = levels(kind, address, data if kind == "write" else (held or 0))
            drive(values, time - SETUP)

        waves.set("clk", time, 1)
        waves.set("clk", time + PERIOD / 2, 0)
        rises.append((time, kind, address))
        if group == "enter_sleep":
            waves.set("sleep", time + HOLD, 1)
        elif group not in ("function", "active_a", "active_b"):
            # the hold check stays out of the active-current window, where it would double the input activity
            drive({name: 1 - level for name, level in values.items()}, time + HOLD)
        if kind == "read":
            reads.append((round(time + STROBE, 4), address, data, group))
        if kind == "write":
            held = data
        if group.startswith("active"):
            marks.setdefault(group + "_start", time - PERIOD)
            marks[group + "_end"] = time + PERIOD
        time += PERIOD
    marks["stop"] = time
    return waves, reads, rises, marks


def cell_node(word, node):
    """A storage node of a cell in the slice as the configuration simulates it.

    The configuration gives rgs_column its layout, so every slice is the flat extraction, in which x3/q is x3_q.
    """
    return f"x{word}_{node}"


def preset_high_nodes(core, q_word):
    """The high node of every cell at the preset pattern, of every output latch at q_word, and of every register.

    They are held through the operating point and released at the start: a nodeset is only a guess, and with VG
    floating in sleep it let whole rows settle metastable.
    """
    held = []
    for word in range(WORDS):
        for bit in range(BITS):
            node = "q" if (PRESET[word] >> bit) & 1 else "qb"
            held.append(f"{core}.xcolumn{bit}.{cell_node(word, node)}")
    for bit in range(BITS):
        node = "qs" if (q_word >> bit) & 1 else "qr"
        held.append(f"{core}.xdout{bit}.{node}")
    registers = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)] + ["we"]
    return held + [f"{core}.xreg_{name}.s1" for name in registers]


def stimulus(waves, marks, rises):
    core = "xmacro.xcore"
    out = ["* generated by tools/gen_macro_bench.py, do not edit", "", "* inputs through 50 ohm with 100 ps edges"]
    for name in waves.points:
        out.append(waves.spice(name))

    # the fabric's cells on the q pins take their own supply, so that vvdd is the macro's alone
    out += ["", "* q loads"]
    out += [f"xqload{bit} q{bit} vload rgs_q_load" for bit in range(BITS)]

    out += ["", "* settled sleep state: the preset pattern in every cell, q holding the complement of word 0"]
    out += preset_switches([(node, "vdd") for node in preset_high_nodes(core, PRESET[0] ^ MASK)])

    out.append(".save " + " ".join(f"v(q{bit})" for bit in range(BITS)) + " i(vvdd)")
    out.append(".save " + " ".join(f"v({core}.vgf{row})" for row in range(WORDS)) + f" v({core}.vg{WATCHED_ROW}_15)")
    return out


def control(marks, rises):
    """The run and its measures; they sit in .control because batch mode evaluates dot measures twice."""
    core = "xmacro.xcore"
    out = [".control", "* ngspice cuts trtol to 1 in a circuit with xspice devices, which doubled the macro deck's time points",
           f"set xtrtol={XTRTOL}", f"tran {TSTEP}n {marks['stop']:.4f}n"]
    out.append("* supply currents")
    for half in ("a", "b"):
        out.append(f"meas tran i_active_{half} avg i(vvdd) from={marks[f'active_{half}_start']:.4f}n "
                   f"to={marks[f'active_{half}_end']:.4f}n")
    out.append(f"meas tran i_sleep avg i(vvdd) from={marks['running_start']:.4f}n to={marks['running_end']:.4f}n")
    out.append(f"meas tran i_sleep_entry avg i(vvdd) from={marks['wake'] - 1.0 - RUNNING_IN_SLEEP * PERIOD:.4f}n "
               f"to={marks['wake'] - 1.0:.4f}n")
    out.append("let i_active_a_ua = -i_active_a * 1e6")
    out.append("let i_active_b_ua = -i_active_b * 1e6")
    out.append("let i_sleep_ua = -i_sleep * 1e6")
    out.append("let i_sleep_entry_ua = -i_sleep_entry * 1e6")
    out.append("print i_active_a_ua i_active_b_ua i_sleep_ua i_sleep_entry_ua")

    out.append("* virtual grounds: settled sleep level, 1 ns before each wake, and during an all-bit write")
    out.append(f"let vg_dc_all = vector({WORDS})")
    for row in range(WORDS):
        node = f"v({core}.vgf{row})"
        out.append(f"meas tran vg{row}_dc find {node} at=1p")
        out.append(f"meas tran vg{row}_first_wake find {node} at={marks['first_wake'] - 1.0:.4f}n")
        out.append(f"meas tran vg{row}_wake find {node} at={marks['wake'] - 1.0:.4f}n")
        out.append(f"let vg{row}_dc_mv = vg{row}_dc * 1000")
        out.append(f"let vg{row}_wake_mv = vg{row}_wake * 1000")
        out.append(f"let vg{row}_first_wake_mv = vg{row}_first_wake * 1000")
        out.append(f"let vg_dc_all[{row}] = vg{row}_dc")
        out.append(f"print vg{row}_dc_mv vg{row}_first_wake_mv vg{row}_wake_mv")
    out.append("let vg_sleep_min_mv = vecmin(vg_dc_all) * 1000")
    out.append("let vg_sleep_max_mv = vecmax(vg_dc_all) * 1000")
    write = next(time for time, kind, address in rises[2 * WORDS + 1:] if kind == "write" and address == WATCHED_ROW)
    out.append(f"meas tran vg_write max v({core}.vg{WATCHED_ROW}_15) from={write:.4f}n to={write + PERIOD / 2:.4f}n")
    out.append("let vg_write_mv = vg_write * 1000")
    out.append("print vg_sleep_min_mv vg_sleep_max_mv vg_write_mv")

    out.append("* q waveforms for the read checks")
    out.append("set wr_singlescale")
    out.append("set wr_vecnames")
    out.append("wrdata macro_q.txt " + " ".join(f"v(q{bit})" for bit in range(BITS)))
    out.append("let time_points = length(time)")
    out.append("print time_points")
    out.append("shell sh $ROOT/benches/cpu_seconds.sh")
    out.append(".endc")
    return out


def deck(marks, rises):
    out = ["riegroundsram macro: wake from settled sleep, checkerboard and inverse, sleep and wake",
           "* generated by tools/gen_macro_bench.py, do not edit"]
    out += [f".include spice/{name}.spice" for name in
            ("rgs_macro", "rgs_core", "rgs_row_wires", "rgs_column_wires", "rgs_control_wires")]
    out += [".include benches/q_load.spice", ".include benches/macro_stimulus.spice", "",
            OPTIONS, "", "vvdd vdd 0 {vdd}", "vvload vload 0 {vdd}",
            "xmacro vdd 0 clk sleep tm we " + " ".join(f"a{bit}" for bit in range(4)),
            "+ " + " ".join(f"d{bit}" for bit in range(BITS)),
            "+ " + " ".join(f"q{bit}" for bit in range(BITS)) + " bist_done bist_pass rgs_macro", ""]
    out += control(marks, rises)
    out.append(".end")
    return out


def fine_variant(out_dir, step):
    """The same deck at a smaller largest step, with a configuration that adds it as bench macro_fine; outside CI."""
    root = Path(__file__).resolve().parent.parent
    out_dir.mkdir(parents=True, exist_ok=True)
    text = (root / "benches/macro.sp").read_text()
    text = re.sub(r"^tran \S+ ", f"tran {step}n ", text, count=1, flags=re.M)
    (out_dir / "macro_fine.sp").write_text(text)
    (out_dir / "macro_fine.toml").write_text(configuration_with(root, "macro_fine", out_dir / "macro_fine.sp", 240))


def configuration_with(root, name, deck, minutes):
    """The macro's configuration with one more bench, its paths absolute so that the file can sit in build/."""
    return absolute_configuration(root) + f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\nminutes = {minutes}\n'


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--fine":
        fine_variant(Path(sys.argv[2]).resolve(), sys.argv[3])
        return
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    waves, reads, rises, marks = build()
    (root / "benches/macro_stimulus.spice").write_text("\n".join(stimulus(waves, marks, rises)) + "\n")
    (root / "benches/macro.sp").write_text("\n".join(deck(marks, rises)) + "\n")
    with open(root / "benches/macro_reads.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["strobe_ns", "address", "data", "group"])
        for strobe, address, data, group in reads:
            writer.writerow([f"{strobe:.4f}", address, f"0x{data:04X}", group])


if __name__ == "__main__":
    main()
