#!/usr/bin/env python3
"""Types out benches/r1_*.sp, short macro runs with SLEEP rising during a read, and build/riegroundsram_r1.toml."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_macro_bench as macro  # noqa: E402
from deck_checks import wrong_bits  # noqa: E402

BITS = macro.BITS
PERIOD = macro.PERIOD
CORE = "xmacro.xcore"
FIRST = 3
SECOND = 12
WORD = 0x3C5A
COMPLEMENT = WORD ^ macro.MASK
IN_FLIGHT = macro.FIRST_RISE + 3 * PERIOD
SLEEP_EDGES = 4
STOPPED_HIGH = 25.0     # ns that CLK stays high in the stopped case
STEP = 0.1              # ns, the largest step

# name: (SLEEP rise after the in-flight CLK rise, CLK held high)
CASES = {
    "r1_rise2": (2.0, False),
    "r1_fall": (PERIOD / 2 + 0.1, False),
    "r1_stopped": (2.0, True),
}

# the sequence: two writes, a read of the complement, the read in flight, then after wake both words again
OPERATIONS = [("write", FIRST, WORD), ("write", SECOND, COMPLEMENT), ("read", SECOND, COMPLEMENT),
              ("read", FIRST, WORD)]
AFTER_WAKE = [("read", SECOND, COMPLEMENT), ("read", FIRST, WORD)]


def levels(kind, address, data):
    values = {f"a{bit}": (address >> bit) & 1 for bit in range(4)}
    values |= {f"d{bit}": (data >> bit) & 1 for bit in range(BITS)}
    values["we"] = int(kind == "write")
    return values


def build(sleep_after, held):
    waves = macro.Waves()
    for name, level in levels("read", 0, 0).items():
        waves.set(name, 0.0, level)
    for name in ("clk", "tm", "sleep"):
        waves.set(name, 0.0, 0)

    reads, time, data = [], macro.FIRST_RISE, 0
    for kind, address, word in OPERATIONS:
        data = word if kind == "write" else data
        for name, level in levels(kind, address, data).items():
            waves.set(name, time - macro.SETUP, level)
        waves.set("clk", time, 1)
        if time == IN_FLIGHT and held:
            waves.set("clk", time + STOPPED_HIGH, 0)
        else:
            waves.set("clk", time + PERIOD / 2, 0)
        if kind == "read":
            reads.append(("in_flight" if time == IN_FLIGHT else "before", time, address, word))
        time += PERIOD

    # a write of the complement into the first word waits on the pins through sleep, so a leaked edge shows
    sleep_rise = IN_FLIGHT + sleep_after
    for name, level in levels("write", FIRST, COMPLEMENT).items():
        waves.set(name, IN_FLIGHT + macro.HOLD, level)
    waves.set("sleep", sleep_rise, 1)
    clk_fall = IN_FLIGHT + (STOPPED_HIGH if held else PERIOD / 2)
    while time < clk_fall + PERIOD / 2:
        time += PERIOD
    for _ in range(SLEEP_EDGES):
        waves.set("clk", time, 1)
        waves.set("clk", time + PERIOD / 2, 0)
        time += PERIOD

    wake = time - macro.SETUP
    waves.set("sleep", wake, 0)
    for kind, address, word in AFTER_WAKE:
        for name, level in levels(kind, address, data).items():
            waves.set(name, time - macro.SETUP, level)
        waves.set("clk", time, 1)
        waves.set("clk", time + PERIOD / 2, 0)
        reads.append(("wake", time, address, word))
        time += PERIOD
    marks = {"sleep_rise": sleep_rise, "clk_fall": clk_fall, "wake": wake,
             "stop": reads[-1][1] + macro.STROBE + 0.5}
    return waves, reads, marks


def drawn_column(root):
    with open(root / "signoff/riegroundsram.toml", "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return any(cell.get("name") == "rgs_column" and cell.get("layout") for cell in cells)


def initial_state(drawn):
    """Every cell, output latch and register slave set, as in the macro bench."""
    # the extracted slice is flat, so a cell's storage node is x5_q there and x5.q in the schematic
    separator = "_" if drawn else "."
    out = []
    for word in range(macro.WORDS):
        for bit in range(BITS):
            node = "q" if (macro.PRESET[word] >> bit) & 1 else "qb"
            out.append(f".ic v({CORE}.xcolumn{bit}.x{word}{separator}{node})={{vdd}}")
    for bit in range(BITS):
        node = "qs" if ((macro.PRESET[0] ^ macro.MASK) >> bit) & 1 else "qr"
        out.append(f".ic v({CORE}.xdout{bit}.{node})={{vdd}}")
    registers = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)] + ["we"]
    out += [f".ic v({CORE}.xreg_{name}.s1)={{vdd}}" for name in registers]
    return out


def control(reads, marks):
    out = [".control", "* ngspice cuts trtol to 1 in a circuit with xspice devices, which doubled the macro deck's time points", "set xtrtol=7", f"tran {STEP}n {marks['stop']:.4f}n 0 {STEP}n", "", "* reads"]
    groups = {}
    for group, rise, address, word in reads:
        strobe = rise + macro.STROBE
        name = f"wrong_{group}_{address}"
        groups.setdefault(group, []).append(name)
        out += wrong_bits(name, [f"q{bit}_{group}_{address}" for bit in range(BITS)],
                          [f"q{bit}" for bit in range(BITS)], word, f"{strobe:.4f}n")
    out.append("let in_flight_errors = " + " + ".join(groups["in_flight"]))
    out.append("let wake_errors = " + " + ".join(groups["wake"]))
    out.append("let errors = in_flight_errors + wake_errors + " + " + ".join(groups["before"]))
    out.append("print " + " ".join(name for names in groups.values() for name in names))
    out.append("print in_flight_errors wake_errors errors")

    out += ["", "* gated clock: the in-flight pulse, and nothing from the latched SLEEP until wake"]
    gclk, slp = f"v({CORE}.gclk)", f"v({CORE}.slp)"
    out.append(f"meas tran gclk_rise when {gclk}=half_supply rise=1 td={IN_FLIGHT - 0.5:.4f}n")
    out.append(f"meas tran gclk_fall when {gclk}=half_supply fall=1 td={IN_FLIGHT:.4f}n")
    out.append("let gclk_high_ns = (gclk_fall - gclk_rise) * 1e9")
    out.append(f"meas tran gclk_sleep_max max {gclk} from={marks['clk_fall'] + 1.0:.4f}n to={marks['wake']:.4f}n")
    out.append("let gclk_sleep_max_mv = gclk_sleep_max * 1000")
    out.append(f"meas tran slp_rise when {slp}=half_supply rise=1 td={marks['sleep_rise']:.4f}n")
    out.append(f"let slp_after_sleep_ns = (slp_rise - {marks['sleep_rise']:.4f}e-9) * 1e9")
    out.append(f"meas tran slp_fall when {slp}=half_supply fall=1 td={marks['wake']:.4f}n")
    out.append(f"let slp_after_wake_ns = (slp_fall - {marks['wake']:.4f}e-9) * 1e9")
    out.append("print gclk_high_ns gclk_sleep_max_mv slp_after_sleep_ns slp_after_wake_ns")
    out += ["", "shell sh $ROOT/benches/cpu_seconds.sh", ".endc"]
    return out


def deck(sleep_after, held, drawn):
    waves, reads, marks = build(sleep_after, held)
    if held:
        title = f"riegroundsram R1: CLK held high while SLEEP rises {sleep_after:.1f} ns after its rise, then wake"
    else:
        title = f"riegroundsram R1: SLEEP rising {sleep_after:.1f} ns after the CLK rise of a read, then wake"
    out = [title, "* typed out by tools/gen_r1_bench.py, do not edit"]
    out += [f".include spice/{include}.spice" for include in
            ("rgs_macro", "rgs_core", "rgs_row_wires", "rgs_column_wires", "rgs_control_wires")]
    out += [".include benches/q_load.spice", "", ".option klu gmin=1e-15", "", "vvdd vdd 0 {vdd}",
            "xmacro vdd 0 clk sleep tm we " + " ".join(f"a{bit}" for bit in range(4)),
            "+ " + " ".join(f"d{bit}" for bit in range(BITS)),
            "+ " + " ".join(f"q{bit}" for bit in range(BITS)) + " bist_done bist_pass rgs_macro", ""]

    out.append("* inputs through 50 ohm with 100 ps edges")
    out += [waves.spice(signal) for signal in waves.points]
    out += ["", "* q loads"] + [f"xqload{bit} q{bit} vdd rgs_q_load" for bit in range(BITS)]
    out += ["", "* cells preset, SLEEP low from the start"] + initial_state(drawn)
    nodes = ["gclk", "slp", "pre_b", "wlen", "se", "dlat", f"vgf{FIRST}"]
    out.append(".save " + " ".join(f"v(q{bit})" for bit in range(BITS)) + " v(clk) v(sleep)")
    out.append(".save " + " ".join(f"v({CORE}.{node})" for node in nodes))
    out.append(".csparam half_supply = {vdd/2}")
    out.append("")
    out += control(reads, marks)
    out.append(".end")
    return "\n".join(out) + "\n"


def configuration(root):
    text = (root / "signoff/riegroundsram.toml").read_text()
    for name in CASES:
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\nminutes = 30\n'
    return text


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--schematic"]
    root = Path(arguments[0]) if arguments else Path(".")
    # for runs with signoff's --schematic, which simulates the slice's schematic whatever the configuration says
    drawn = drawn_column(root) and "--schematic" not in sys.argv
    for name, (sleep_after, held) in CASES.items():
        (root / f"benches/{name}.sp").write_text(deck(sleep_after, held, drawn))
    (root / "build").mkdir(exist_ok=True)
    (root / "build/riegroundsram_r1.toml").write_text(configuration(root))


if __name__ == "__main__":
    main()
