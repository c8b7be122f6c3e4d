"""cocotb bench of rgs_bist around the word model of the macro, at every corner of the model."""

import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rgs.macro_model import CASES, MacroModel, load_figures, march_c_minus

FIGURES = {figures.corner: figures for figures in load_figures(Path(os.environ["RGS_BIST_FIGURES"]))}
CHECKS = Path(os.environ["RGS_BIST_CHECKS"])

PERIOD_NS = 10
SETUP_NS = 1
DONE_LIMIT = 165
DONE_EDGE = 162
OPERATIONS = march_c_minus()


class Macro:
    """Drives Q from the word model at every rising edge of CLK, as the macro's registers and read path would."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.pins = (0, 0, False)
        self.unknown = 0

    async def run(self):
        access_ps = round(self.model.figures.read_access_ns * 1000)
        while True:
            await RisingEdge(self.dut.clk)
            test_mode = self.dut.tm.value == 1
            if test_mode:
                values = (self.dut.ta.value, self.dut.td.value, self.dut.twe.value)
                if not all(value.is_resolvable for value in values):
                    self.unknown += 1
                    continue
                address, data, write = int(values[0]), int(values[1]), bool(values[2])
            else:
                address, data, write = self.pins
            word = self.model.clock(test_mode, address, data, write)
            if word is not None:
                cocotb.start_soon(self.deliver(word, access_ps))

    async def deliver(self, word, access_ps):
        await Timer(access_ps, unit="ps")
        self.dut.q.value = word


class Checks:
    def __init__(self, corner, case):
        self.corner, self.case = corner, case
        self.lines, self.wrong = [], []

    def add(self, item, expected, observed):
        self.lines.append(f"check {self.corner} {self.case} {item} expected={expected} observed={observed}")
        if str(expected) != str(observed):
            self.wrong.append(item)

    def save(self):
        with CHECKS.open("a") as handle:
            handle.write("".join(line + "\n" for line in self.lines))


def flags(dut):
    return f"{dut.bist_done.value}{dut.bist_pass.value}"


async def before_rise(dut):
    """Wait until SETUP_NS ahead of the next rising edge of CLK."""
    await RisingEdge(dut.clk)
    await Timer(PERIOD_NS - SETUP_NS, unit="ns")


async def field_access(dut, macro, address, data, write):
    """One access through the pins with TM low; a read returns Q at the falling edge that follows it."""
    await before_rise(dut)
    macro.pins = (address, data, write)
    await RisingEdge(dut.clk)
    # released a little after the edge, so that the model has taken them whichever task runs first there
    await Timer(1, unit="ns")
    macro.pins = (0, 0, False)
    if write:
        return None
    await FallingEdge(dut.clk)
    return int(dut.q.value)


async def field_writes(dut, macro, checks, defect):
    """The weak cell must take a one-bit write through the pins, in both directions."""
    held = await field_access(dut, macro, defect.word, 0, False)
    for step in ("first", "second"):
        held ^= 1 << defect.bit
        await field_access(dut, macro, defect.word, held, True)
        read = await field_access(dut, macro, defect.word, 0, False)
        checks.add(f"field_write_{step}", f"{held:04x}", f"{read:04x}")
        held = read


@cocotb.test()
@cocotb.parametrize(corner=[cocotb.Param(name, name) for name in FIGURES],
                    case=[cocotb.Param(name, name) for name in CASES])
async def march(dut, corner, case):
    defect = CASES[case]
    macro = Macro(dut, MacroModel(FIGURES[corner], defect, seed=list(CASES).index(case) + 1))
    checks = Checks(corner, case)
    dut.tm.value = 0
    dut.q.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    cocotb.start_soon(macro.run())

    # reset
    for _ in range(3):
        await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    checks.add("reset_flags", "00", flags(dut))

    if defect and defect.kind == "assist_only":
        await field_writes(dut, macro, checks, defect)

    # entry and run
    await before_rise(dut)
    dut.tm.value = 1
    edges, done_edge, early_pass = 0, None, 0
    while edges < DONE_LIMIT and done_edge is None:
        await FallingEdge(dut.clk)
        await Timer(1, unit="ns")
        edges += 1
        if dut.bist_done.value == 1:
            done_edge = edges
        elif dut.bist_pass.value != 0:
            early_pass += 1
    checks.add("done", 1, int(done_edge is not None))
    checks.add("done_edge", DONE_EDGE, done_edge)
    checks.add("pass", int(defect is None), dut.bist_pass.value)
    checks.add("early_pass", 0, early_pass)

    final = flags(dut)
    for _ in range(3):
        await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    checks.add("flags_hold", final, flags(dut))

    # the idle read at entry, the march, then reads of word 0
    operations = macro.model.operations
    expected = [(0, False, None), *OPERATIONS]
    wrong_operations = sum(seen != wanted for seen, wanted in zip(operations, expected))
    wrong_operations += abs(len(operations[:len(expected)]) - len(expected))
    wrong_operations += sum(seen != (0, False, None) for seen in operations[len(expected):])
    checks.add("sequence", 0, wrong_operations)
    checks.add("unknown_outputs", 0, macro.unknown)

    # exit
    await before_rise(dut)
    dut.tm.value = 0
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    checks.add("exit_flags", "00", flags(dut))

    checks.save()
    assert not checks.wrong, f"{corner} {case}: wrong {', '.join(checks.wrong)}"

