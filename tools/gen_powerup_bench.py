#!/usr/bin/env python3
"""Types out benches/powerup.sp: the whole macro from a supply ramp, then two writes and three reads."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_checks import wrong_bits  # noqa: E402

BITS = 16
PERIOD = 10.0       # ns
EDGE = 0.1          # ns, every input and the clock
SETUP = 1.0
STROBE = 4.0        # read-access limit
RAMP = 1000.0       # ns, VDD from zero to the corner's supply
# CLK is held low through the ramp and starts once the supply is up
FIRST_RISE = RAMP + 5.0
IDLE_EDGES = 2      # TM low for two rising edges after power-up
RAMP_STEP = 2.0     # ns, the largest step, as in the macro bench; the short benches give the timing
# every checked read follows a read of its complement, so a Q that never updates fails
OPERATIONS = [("write", 5, 0xA5C3), ("write", 10, 0x5A3C), ("read", 10, 0x5A3C), ("read", 5, 0xA5C3),
              ("read", 10, 0x5A3C)]
FIRST_ACCESS = FIRST_RISE + PERIOD * IDLE_EDGES
STOP = FIRST_ACCESS + PERIOD * (len(OPERATIONS) - 1) + STROBE + 0.5
CORE = "xmacro.xcore"
REGISTERS = [(f"a{bit}", f"ar{bit}") for bit in range(4)] + [(f"d{bit}", f"dr{bit}") for bit in range(BITS)]
REGISTERS.append(("we", "we_r"))


def level(fraction):
    return f"{{{fraction:.6g}*vdd}}"


def clock():
    """CLK from a gate on the same supply, held low until the ramp is done."""
    points = [(0.0, "0")]
    rise = FIRST_RISE
    while rise < STOP:
        fall = rise + PERIOD / 2
        points += [(rise, "0"), (rise + EDGE, level(min((rise + EDGE) / RAMP, 1.0))),
                   (fall, level(min(fall / RAMP, 1.0))), (fall + EDGE, "0")]
        rise += PERIOD
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def input_waves():
    names = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)] + ["we"]
    waves = {name: [(0.0, 0)] for name in names}
    data = 0
    for index, (kind, address, word) in enumerate(OPERATIONS):
        time = FIRST_ACCESS + PERIOD * index - SETUP
        if kind == "write":
            data = word
        values = {f"a{bit}": (address >> bit) & 1 for bit in range(4)}
        values |= {f"d{bit}": (data >> bit) & 1 for bit in range(BITS)}
        values["we"] = int(kind == "write")
        for name, value in values.items():
            if waves[name][-1][1] != value:
                waves[name] += [(time, waves[name][-1][1]), (time + EDGE, value)]
    return waves


def latch_pairs():
    """Both nodes of every cross-coupled pair of the periphery, by group."""
    groups = {"mode_latch": [(f"{CORE}.xtiming.slq", f"{CORE}.xtiming.slqb"),
                             (f"{CORE}.xtiming.tmq", f"{CORE}.xtiming.tmqb")]}
    groups["registers"] = [(f"{CORE}.xreg_{name}.m1", f"{CORE}.xreg_{name}.m2") for name, _ in REGISTERS]
    groups["registers"] += [(f"{CORE}.xreg_{name}.s1", f"{CORE}.{output}") for name, output in REGISTERS]
    groups["sense"] = [(f"{CORE}.set_b{bit}", f"{CORE}.rst_b{bit}") for bit in range(BITS)]
    groups["dout"] = [(f"{CORE}.xdout{bit}.qs", f"{CORE}.xdout{bit}.qr") for bit in range(BITS)]
    return groups


def split_checks():
    """Smallest split of each group's pairs once the idle edges have run.

    A sense latch is reset between reads, so its split is the largest over the last idle read. The output latches
    are taken at that read's strobe, the others just before the first input edge, while CLK is low.
    """
    idle_rise = FIRST_ACCESS - PERIOD
    settled = FIRST_ACCESS - SETUP - 0.2
    out, saved = [], []
    for group, pairs in latch_pairs().items():
        out.append(f"let split_{group} = vector({len(pairs)})")
        for index, (first, second) in enumerate(pairs):
            saved += [first, second]
            name = f"{group}{index}"
            if group == "sense":
                out.append(f"let {name} = abs(v({first}) - v({second}))")
                out.append(f"meas tran {name}_max max {name} from={idle_rise:.4f}n to={idle_rise + PERIOD / 2:.4f}n")
                out.append(f"let split_{group}[{index}] = {name}_max")
                continue
            time = idle_rise + STROBE if group == "dout" else settled
            out.append(f"meas tran {name}_a find v({first}) at={time:.4f}n")
            out.append(f"meas tran {name}_b find v({second}) at={time:.4f}n")
            out.append(f"let split_{group}[{index}] = abs({name}_a - {name}_b)")
        out.append(f"let split_{group}_min_mv = vecmin(split_{group}) * 1000")
    out.append("print " + " ".join(f"split_{group}_min_mv" for group in latch_pairs()))
    return out, saved


def deck():
    out = ["riegroundsram power-up: VDD ramped from zero, then CLK, two writes and three reads",
           "* typed out by tools/gen_powerup_bench.py, do not edit"]
    out += [f".include spice/{name}.spice" for name in
            ("rgs_macro", "rgs_core", "rgs_row_wires", "rgs_column_wires", "rgs_control_wires")]
    out += [".include benches/q_load.spice", "", ".option klu", ""]

    out.append("* supply ramp, and no .ic anywhere: the bench tests the state that the ramp leaves")
    out.append(f"vvdd vdd 0 pwl(0 0 {RAMP:.1f}n {{vdd}})")
    out.append("")

    out.append("* clock")
    out += [f"vclk clk_drive 0 pwl({clock()})", "rclk clk_drive clk 50", ""]

    out.append("* SLEEP and TM held low, A, D and WE through 50 ohm")
    out += ["vsleep sleep_drive 0 0", "rsleep sleep_drive sleep 50", "vtm tm_drive 0 0", "rtm tm_drive tm 50"]
    for name, points in input_waves().items():
        body = " ".join(f"{time:.4f}n {level(value)}" for time, value in points)
        out.append(f"v{name} {name}_drive 0 pwl({body})")
        out.append(f"r{name} {name}_drive {name} 50")
    out.append("")

    out.append("xmacro vdd 0 clk sleep tm we " + " ".join(f"a{bit}" for bit in range(4)))
    out.append("+ " + " ".join(f"d{bit}" for bit in range(BITS)))
    out.append("+ " + " ".join(f"q{bit}" for bit in range(BITS)) + " bist_done bist_pass rgs_macro")
    out += [f"xqload{bit} q{bit} vdd rgs_q_load" for bit in range(BITS)]
    out.append("")

    checks, saved = split_checks()
    out.append(".save " + " ".join(f"v(q{bit})" for bit in range(BITS)) + " v(clk) v(vdd)")
    for start in range(0, len(saved), 8):
        out.append(".save " + " ".join(f"v({node})" for node in saved[start:start + 8]))
    out.append(".csparam half_supply = {vdd/2}")

    out += ["", ".control", "* ngspice cuts trtol to 1 in a circuit with xspice devices, which doubled the macro deck's time points", "set xtrtol=7", f"tran {RAMP_STEP:.1f}n {STOP:.4f}n 0 {RAMP_STEP:.1f}n", "",
            "* reads", "let errors = 0"]
    reads = [(index, address, word) for index, (kind, address, word) in enumerate(OPERATIONS) if kind == "read"]
    for index, address, word in reads:
        strobe = FIRST_ACCESS + PERIOD * index + STROBE
        out += wrong_bits(f"wrong_read{index}", [f"q{bit}_read{index}" for bit in range(BITS)],
                          [f"q{bit}" for bit in range(BITS)], word, f"{strobe:.4f}n")
        out.append(f"let errors = errors + wrong_read{index}")
    out.append("print " + " ".join(f"wrong_read{index}" for index, _, _ in reads) + " errors")
    out += ["", "* latch splits after the idle edges"] + checks
    out += ["", "let time_points = length(time)", "print time_points", "shell sh $ROOT/benches/cpu_seconds.sh"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    (root / "benches/powerup.sp").write_text(deck())


if __name__ == "__main__":
    main()
