#!/usr/bin/env python3
"""Types out benches/write.sp, its test-mode variant benches/write_tm.sp and its precharge-overlap variant
benches/write_r10.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_checks import wrong_bits  # noqa: E402

COLUMNS = 16
ROWS = 16
FAR = COLUMNS - 1
# row 0 sits next to the precharge and write driver, so the written cell is the last one on the bitline
WRITTEN_ROW = ROWS - 1
# three writes: the far bit alone to 0, the far bit alone back to 1, then all sixteen bits flipping
HELD = 0x5555
WRITES = [HELD & ~(1 << FAR) | (0 << FAR), HELD | (1 << FAR), ~(HELD | (1 << FAR)) & 0xFFFF]
INITIAL = HELD | (1 << FAR)
# under TM the broadcast TD makes every write flip the whole row, in both directions
WRITES_TM = [~INITIAL & 0xFFFF, INITIAL, ~INITIAL & 0xFFFF]
FIRST_RISE = 1.2
# The cycle is 8 ns with 3 ns of clock high, which gives the 10 ns cycle's write figures at ss and fs.
# The chain needs about 5 ns of clock low at ss: 4 ns low (8 ns at half duty) moved the second write's
# wordline and footer window, and t_write_ns rose from 0.25 to 0.42 ns.
PERIOD = 8.0
CLOCK_HIGH = 3.0
# the row is read back this long after each clock rise, once the wordline is down and the footer back on
READ_BACK = 3.9
STOP_AFTER_LAST = 4.0
OVERLAP_PS = 150.0
# The flip itself lifts the far VG by about 190 mV for 0.1 ns whether or not the footer is on, so the footer's
# state is read this long after the wordline's half-supply crossing, when the flip's spike has gone.
FOOTER_LATE_NS = 0.4
# the override is lifted here, after the chain's own PRE_B has fallen and before the next cycle's release
OVERRIDE_END = 4.0
OVERRIDE_PASSES = 4
# The largest step of the write and TM decks. The 10 ps print step alone caps it at 10 ps (ngspice takes the
# smaller of the print step and a fiftieth of the run), so the decks stepped every 10 ps through the idle parts
# of each cycle; at 25 ps the truncation error still sets the step through each flip, and over the 40 samples at tt
# the write time moved by at most 1.7 ps and the footer figures by 7.6 mV (doc/failures.rst, A write deck held to
# 10 ps steps).
MAX_STEP_PS = 25

# the fifteen slices beside the drawn one are leaf cells, so they carry what the drawn slice holds
# beyond them, from signoff extract of rgs_column: 17.9 fF of bitline wiring with about 2 fF of junctions
# of the idle cells' access devices, and the slice's stretch of wordline strap and VG rail
BITLINE_FF = 20.0
WORDLINE_FF = 1.0
RAIL_FF = 2.1
# gates of the fifteen precharges that switches stand in for: 37.5 um of pfet_01v8_hvt at about 1.8 fF/um
PRECHARGE_GATES_FF = 68.0
PRECHARGE_OHM = 3000


def far_cell(row):
    return f"xfar.x{row}"


def cell(column):
    return far_cell(WRITTEN_ROW) if column == FAR else f"xcell{column}"


def far_slice_level(row):
    """Unwritten rows of the far slice hold the macro bench's checkerboard (bit 15 of word r is r mod 2)."""
    return row % 2


def rises():
    return [FIRST_RISE + PERIOD * index for index in range(len(WRITES))]


def stimulus(writes, test_mode):
    out = ["vvdd vdd 0 {vdd}", "", "* clock, write enable and TM through 50 ohm" if test_mode else
           "* clock and write enable through 50 ohm"]
    clock = ["0 0"]
    for time in rises():
        clock.append(f"{time:.2f}n 0 {time + 0.1:.2f}n {{vdd}} {time + CLOCK_HIGH:.2f}n {{vdd}} "
                     f"{time + CLOCK_HIGH + 0.1:.2f}n 0")
    out.append(f"vclk clk_drive 0 pwl({' '.join(clock)})")
    out += ["rclk clk_drive clk 50", "vwe we_drive 0 {vdd}", "rwe we_drive we_r 50",
            "vlow low_drive 0 0", "rlow low_drive low 50"]
    if test_mode:
        out += ["vtm tm_drive 0 {vdd}", "rtm tm_drive tm 50"]
    out.append("")

    out.append("* data of every slice through 50 ohm")
    for column in range(COLUMNS):
        levels, times, level = [], [], (INITIAL >> column) & 1
        for time, word in zip(rises(), writes):
            bit = (word >> column) & 1
            if bit != level:
                levels.append(bit)
                times.append(time - 1.0)
                level = bit
        body = f"pwl(0 {{{(INITIAL >> column) & 1}*vdd}}" + "".join(
            f" {time:.2f}n {{{1 - bit}*vdd}} {time + 0.1:.2f}n {{{bit}*vdd}}" for bit, time in zip(levels, times)) + ")"
        out.append(f"vd{column} d{column}_drive 0 {body}")
        out.append(f"rd{column} d{column}_drive d{column} 50")
    return out


def override():
    """AND of the chain's PRE_B and WEN with an active-low override, from kit devices; the drivers copy the chain's."""
    def device(name, drain, gate, source, bulk, kind, width):
        model = "sky130_fd_pr__pfet_01v8_hvt" if kind == "p" else "sky130_fd_pr__nfet_01v8"
        return (f"{name} {drain} {gate} {source} {bulk} {model} L=0.15 W={width} nf=1 ad={width * 0.29:.4g} "
                f"as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} "
                f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0 mult=1 m=1")

    # the write drivers are released with the forced precharge, since the chain never has both on, and
    # drivers left on hold the low bitline near 0.13 V against the precharge
    return [".subckt precharge_override PRE_IN WEN_IN OVERRIDE_B PRE_OUT WEN_OUT VDD VSS",
            device("xmnand_a", "NAND", "PRE_IN", "MID", "VSS", "n", 2),
            device("xmnand_b", "MID", "OVERRIDE_B", "VSS", "VSS", "n", 2),
            device("xmpnand_a", "NAND", "PRE_IN", "VDD", "VDD", "p", 2),
            device("xmpnand_b", "NAND", "OVERRIDE_B", "VDD", "VDD", "p", 2),
            device("xmpdrv", "PRE_OUT", "NAND", "VDD", "VDD", "p", 8),
            device("xmndrv", "PRE_OUT", "NAND", "VSS", "VSS", "n", 2.5),
            device("xmwnand_a", "WNAND", "WEN_IN", "WMID", "VSS", "n", 2),
            device("xmwnand_b", "WMID", "OVERRIDE_B", "VSS", "VSS", "n", 2),
            device("xmpwnand_a", "WNAND", "WEN_IN", "VDD", "VDD", "p", 2),
            device("xmpwnand_b", "WNAND", "OVERRIDE_B", "VDD", "VDD", "p", 2),
            device("xmpwdrv", "WEN_OUT", "WNAND", "VDD", "VDD", "p", 10),
            device("xmnwdrv", "WEN_OUT", "WNAND", "VSS", "VSS", "n", 3),
            ".ends precharge_override"]


def circuit(overlap, test_mode=False):
    out = ["* timing chain, decoder and footer of the written row"]
    if test_mode:
        out.append("xtiming clk low tm we_r gclk pre_b wlen se wen wfoot dlat slp tml vdd 0 rgs_timing")
    elif overlap:
        out.append("xtiming clk low low we_r gclk pre_b_chain wlen se wen_chain wfoot dlat slp tml vdd 0 rgs_timing")
        out.append("xoverride pre_b_chain wen_chain override_b pre_b wen vdd 0 precharge_override")
        out.append("* override source: held high until the second pass places its edges")
        out.append("voverride override_drive 0 pwl(0 {vdd} 1u {vdd})")
        out.append("roverride override_drive override_b 50")
    else:
        out.append("xtiming clk low low we_r gclk pre_b wlen se wen wfoot dlat slp tml vdd 0 rgs_timing")
    out.append("xrowdec vdd vdd wlen wld vdd 0 rgs_rowdec")
    out.append("xfooter vgf vdd vdd wfoot slp vdd 0 rgs_footer")
    wl = " ".join(f"wl{column}" for column in range(COLUMNS))
    vg = " ".join(f"vg{column}" for column in range(COLUMNS))
    out.append(f"xrow_wires wld {wl} vgf {vg} 0 rgs_row_wires")
    out += ["cloads pre_b 0 45f", "cloadw wen 0 50f", ""]

    out.append("* the far slice whole, the written row last on the bitline, the other rows' footers on")
    wordlines = " ".join(f"wl{FAR}" if row == WRITTEN_ROW else "0" for row in range(ROWS))
    grounds = " ".join(f"vg{FAR}" if row == WRITTEN_ROW else "0" for row in range(ROWS))
    out.append(f"xfar bl{FAR} blb{FAR} {wordlines} {grounds} pre_b wen d{FAR} se set_b rst_b vdd 0 rgs_column")
    out.append("")

    out.append("* the rest of the row: its cell, write driver and bitlines in each slice")
    for column in range(FAR):
        out.append(f"xcell{column} bl{column} blb{column} wl{column} vg{column} vdd 0 rgs_bitcell")
        out.append(f"xwrite{column} bl{column} blb{column} d{column} wen vdd 0 rgs_write_driver")
        out.append(f"cbl{column} bl{column} 0 {BITLINE_FF}f")
        out.append(f"cblb{column} blb{column} 0 {BITLINE_FF}f")
        out.append(f"cwl{column} wl{column} 0 {WORDLINE_FF}f")
        out.append(f"cvg{column} vg{column} 0 {RAIL_FF}f")
    out.append("")

    if overlap:
        out.append("* the forced precharge acts during the write, so every slice keeps its own")
        for column in range(FAR):
            out.append(f"xprecharge{column} bl{column} blb{column} pre_b vdd 0 rgs_precharge")
    else:
        # the precharges are off through every write and only restore the bitlines between writes
        out.append("* precharge between writes: a switch on each bitline and the gate load on PRE_B")
        out.append(f".model precharge_switch sw vt={{vdd/2}} vh=0.1 ron={PRECHARGE_OHM} roff=1e12")
        for column in range(FAR):
            out.append(f"sbl{column} bl{column} vdd vdd pre_b precharge_switch")
            out.append(f"sblb{column} blb{column} vdd vdd pre_b precharge_switch")
        out.append(f"cprecharge pre_b 0 {PRECHARGE_GATES_FF:.0f}f")
    out.append("")

    out.append("* every cell set: the written row to its first word, the far slice's other rows to a checkerboard")
    for column in range(COLUMNS):
        level = (INITIAL >> column) & 1
        out.append(f".ic v({cell(column)}.q)={{{level}*vdd}} v({cell(column)}.qb)={{{1 - level}*vdd}}")
    for row in range(ROWS):
        if row != WRITTEN_ROW:
            level = far_slice_level(row)
            out.append(f".ic v({far_cell(row)}.q)={{{level}*vdd}} v({far_cell(row)}.qb)={{{1 - level}*vdd}}")
    return out


def read_back(tag, writes=WRITES):
    """Measures that count the bits of the written row that end each write with other than the written word."""
    out = [f"let flipped_bits = 0"]
    for index, (time, word) in enumerate(zip(rises(), writes)):
        out += wrong_bits(f"wrong{index}", [f"{tag}q{index}_{column}" for column in range(COLUMNS)],
                          [f"{cell(column)}.q" for column in range(COLUMNS)], word, f"{time + READ_BACK:.2f}n")
        out.append(f"let flipped_bits = flipped_bits + wrong{index}")
    return out


def write_timing(index, time):
    """The far cell's write time in the write that starts at time: wordline at half supply to the nodes' crossing."""
    return [f"meas tran wl_rise{index} when v(wl{FAR})=half_supply rise=1 td={time:.2f}n",
            f"meas tran flip{index} when v({cell(FAR)}.q)=v({cell(FAR)}.qb) cross=1 td={time:.2f}n",
            f"let t{index}_ns = (flip{index} - wl_rise{index}) * 1e9"]


def write_control():
    times = rises()
    out = [".control", f"tran 10p {times[-1] + STOP_AFTER_LAST:.2f}n 0 {MAX_STEP_PS}p"]
    for index, time in enumerate(times):
        out += write_timing(index, time)
    # a bare > would redirect the let's output to a file, so the comparisons are written gt
    out.append("let t_write_one_ns = t0_ns gt t1_ns ? t0_ns : t1_ns")
    out.append("let t_write_all_ns = t2_ns")
    out.append("let t_write_ns = t_write_one_ns gt t_write_all_ns ? t_write_one_ns : t_write_all_ns")
    out.append(f"meas tran vg_far_all max v(vg{FAR}) from={times[2]:.2f}n to={times[2] + READ_BACK:.2f}n")
    out.append("let vg_far_all_mv = vg_far_all * 1000")
    out.append(f"let late = wl_rise2 + {FOOTER_LATE_NS}n")
    out.append(f"meas tran vg_far_late find v(vg{FAR}) at=$&late")
    out.append("let vg_far_late_mv = vg_far_late * 1000")
    out += read_back("")
    out.append("print t0_ns t1_ns t2_ns t_write_one_ns t_write_all_ns t_write_ns vg_far_all_mv vg_far_late_mv")
    out.append("print wrong0 wrong1 wrong2 flipped_bits")
    out.append("shell sh $ROOT/benches/cpu_seconds.sh")
    out.append(".endc")
    return out


def test_mode_control():
    """Three whole-row writes under TM, each with VG at the far cell once the flip's spike has gone."""
    times = rises()
    out = [".control", f"tran 10p {times[-1] + STOP_AFTER_LAST:.2f}n 0 {MAX_STEP_PS}p", "let vg_far_tm = -1"]
    for index, time in enumerate(times):
        out += write_timing(index, time)
        out.append(f"let late{index} = wl_rise{index} + {FOOTER_LATE_NS}n")
        out.append(f"meas tran vg_late{index} find v(vg{FAR}) at=$&late{index}")
        out.append(f"let vg_far_tm = vg_late{index} gt vg_far_tm ? vg_late{index} : vg_far_tm")
    out.append("let t_write_tm_ns = t0_ns gt t1_ns ? t0_ns : t1_ns")
    out.append("let t_write_tm_ns = t2_ns gt t_write_tm_ns ? t2_ns : t_write_tm_ns")
    out.append("let vg_far_tm_mv = vg_far_tm * 1000")
    out += read_back("", WRITES_TM)
    out.append("print t0_ns t1_ns t2_ns t_write_tm_ns vg_far_tm_mv")
    out.append("print wrong0 wrong1 wrong2 flipped_bits")
    out.append("shell sh $ROOT/benches/cpu_seconds.sh")
    out.append(".endc")
    return out


def overlap_control():
    """A pass without the override finds the wordline edges, then secant steps place PRE_B's fall on its target."""
    times = rises()
    stop = f"{times[-1] + STOP_AFTER_LAST:.2f}n"
    out = [".control", f"tran 10p {stop}"]
    for index, time in enumerate(times):
        out.append(f"meas tran first_wl{index} when v(wl{FAR})=half_supply rise=1 td={time:.2f}n")
        out.append(f"set wl{index} = \"$&first_wl{index}\"")

    for step in range(OVERRIDE_PASSES):
        out.append("let supply = 2 * half_supply")
        points = ["0 $&supply"]
        for index, time in enumerate(times):
            target = f"($wl{index} + {OVERLAP_PS:.0f}p)"
            if step == 0:
                out.append(f"let start{index} = {target}")
            else:
                if step == 1:
                    out.append(f"let slope{index} = 1")
                else:
                    out.append(f"let slope{index} = ($pre{index} - $last_pre{index}) / ($start{index} - $last_start{index})")
                    # a flat or falling response would throw the next step away, so it falls back to a unit slope
                    out.append(f"let slope{index} = slope{index} gt 0.2 ? slope{index} : 1")
                out.append(f"let start{index} = $start{index} - ($pre{index} - {target}) / slope{index}")
                out.append(f"set last_start{index} = \"$start{index}\"")
                out.append(f"set last_pre{index} = \"$pre{index}\"")
            out.append(f"let edge{index} = start{index} + 100p")
            out.append(f"set start{index} = \"$&start{index}\"")
            points.append(f"$&start{index} $&supply $&edge{index} 0 {time + OVERRIDE_END:.2f}n 0 "
                          f"{time + OVERRIDE_END + 0.1:.2f}n $&supply")
        out.append("alter @voverride[pwl] = [ " + " ".join(points) + " ]")
        out.append(f"tran 10p {stop}")
        for index, time in enumerate(times):
            out.append(f"meas tran pass{step}_pre{index} when v(pre_b)=half_supply fall=1 td={time:.2f}n")
            out.append(f"set pre{index} = \"$&pass{step}_pre{index}\"")

    for index, time in enumerate(times):
        out.append(f"meas tran final_wl{index} when v(wl{FAR})=half_supply rise=1 td={time:.2f}n")
        out.append(f"let pre_b_after_wl{index}_ps = ($pre{index} - final_wl{index}) * 1e12")
        out.append(f"let wl_moved{index}_ps = (final_wl{index} - $wl{index}) * 1e12")
        # bits that reached their written level at some time, so that a flip back is told from a failed write
        out.append(f"let reached{index} = 0")
        for column in range(COLUMNS):
            kind, test = ("max", "gt") if (WRITES[index] >> column) & 1 else ("min", "lt")
            name = f"extreme{index}_{column}"
            out.append(f"meas tran {name} {kind} v({cell(column)}.q) from={time:.2f}n to={time + READ_BACK:.2f}n")
            out.append(f"let reached{index} = reached{index} + ({name} {test} half_supply)")
    out += read_back("r10_")
    # print would prefix each name with its plot once there are several, so the figures are echoed
    names = [f"pre_b_after_wl{index}_ps" for index in range(len(times))]
    names += [f"wl_moved{index}_ps" for index in range(len(times))]
    names += [f"reached{index}" for index in range(len(times))]
    names += [f"wrong{index}" for index in range(len(times))] + ["flipped_bits"]
    out += [f"echo {name} = $&{name}" for name in names]
    out.append("shell sh $ROOT/benches/cpu_seconds.sh")
    out.append(".endc")
    return out


def deck(overlap, test_mode=False):
    if test_mode:
        title = "riegroundsram write under TM: every bit of the row flipping with the short footer window"
    elif overlap:
        title = ("riegroundsram write with precharge returning 150 ps after the wordline reaches half supply: "
                 "the written row must flip back")
    else:
        title = "riegroundsram write time: one bit flipping against fifteen held, and all sixteen flipping"
    out = [title, "* typed out by tools/gen_write_bench.py, do not edit",
           ".include spice/rgs_row_wires.spice", ""]
    if overlap:
        out += override() + [""]
    out += stimulus(WRITES_TM if test_mode else WRITES, test_mode) + [""] + circuit(overlap, test_mode) + [""]
    saved = [f"v(wl{FAR})", f"v(vg{FAR})", f"v({cell(FAR)}.qb)"] + [f"v({cell(column)}.q)" for column in range(COLUMNS)]
    if overlap:
        saved.append("v(pre_b)")
    # measures live in .control, because batch mode evaluates dot measures a second time and fails their params
    out += [".save " + " ".join(saved), ".csparam half_supply = {vdd/2}", ".option klu", ""]
    if test_mode:
        out += test_mode_control()
    else:
        out += overlap_control() if overlap else write_control()
    out.append(".end")
    return "\n".join(out) + "\n"


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    (root / "benches/write.sp").write_text(deck(overlap=False))
    (root / "benches/write_r10.sp").write_text(deck(overlap=True))
    (root / "benches/write_tm.sp").write_text(deck(overlap=False, test_mode=True))


if __name__ == "__main__":
    main()
