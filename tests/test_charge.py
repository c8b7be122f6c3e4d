import pytest

from rgs.charge import (GROUPS, charges_pc, element_group, figures, split_slice, supply_current_ua, windows)
from rgs.spiceout import SimulationError

SPANS = {"a": (100.0, 260.0), "b": (260.0, 420.0)}


def found_with(a_ua, b_ua):
    """Average supply currents as ngspice reports them, negative for a source that supplies."""
    found = {}
    for half, total in (("a", a_ua), ("b", b_ua)):
        found[f"i_rest_{half}"] = 0.0
        for index, group in enumerate(GROUPS):
            found[f"i_{group}_{half}"] = -(total / len(GROUPS)) * 1e-6 if index else 0.0
        found[f"i_{GROUPS[0]}_{half}"] = -(total / len(GROUPS)) * 1e-6
    return found


def test_charge_a_cycle_known_answer():
    found = found_with(300.0, 200.0)
    found["i_sense_a"] = -30e-6
    charges = charges_pc(found, SPANS)
    # 30 uA over a 10 ns cycle is 0.3 pC
    assert charges["a"]["sense"] == pytest.approx(0.3)
    assert supply_current_ua(charges["b"]) == pytest.approx(200.0)


def test_larger_half_in_either_order():
    first = figures(charges_pc(found_with(300.0, 200.0), SPANS))
    second = figures(charges_pc(found_with(200.0, 300.0), SPANS))
    assert first["i_active_ua"] == second["i_active_ua"] == pytest.approx(300.0)
    assert first["i_active_a_ua"] == pytest.approx(300.0) and second["i_active_b_ua"] == pytest.approx(300.0)


def test_missing_group_fails():
    found = found_with(300.0, 200.0)
    del found["i_dout_b"]
    with pytest.raises(SimulationError):
        charges_pc(found, SPANS)


def test_half_of_broken_cycles_fails():
    with pytest.raises(SimulationError):
        charges_pc(found_with(300.0, 200.0), {"a": (100.0, 255.0), "b": (260.0, 420.0)})


def test_windows_read_from_deck():
    deck = ("meas tran i_active_a avg i(vvdd) from=385.0000n to=545.0000n\n"
            "meas tran i_active_b avg i(vvdd) from=545.0000n to=705.0000n\n")
    assert windows(deck) == {"a": (385.0, 545.0), "b": (545.0, 705.0)}
    with pytest.raises(SimulationError):
        windows(deck.splitlines()[0])


@pytest.mark.parametrize("line, group", [
    ("X16 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "precharge"),
    ("X4 VDD D xwrite_db VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15", "write"),
    ("X45 RST_B SET_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "sense"),
    ("X79 VDD SE xsense_xl VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15", "sense"),
    ("X5 x12_qb x12_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", "cells"),
    ("Cw5 BL VDD 1.59e-15", "precharge"),
    ("Cw169 RST_B VDD 8.2e-16", "sense"),
    ("Cw185 VDD VG0 3.6e-16", "cells"),
])
def test_drawn_slice_element_groups(line, group):
    assert element_group(line.split()) == group


def test_unknown_net_fails():
    with pytest.raises(SimulationError):
        element_group("X9 VDD MYSTERY out VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15".split())


def test_split_slice_moves_only_periphery():
    lines = [".subckt rgs_column BL BLB PRE_B VDD VSS",
             "X16 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
             "X5 x12_qb x12_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
             ".ends"]
    out = split_slice(lines)
    assert out[0].endswith("VDD VSS VDD_PRECHARGE VDD_WRITE VDD_SENSE")
    assert out[1].split()[3:5] == ["VDD_PRECHARGE", "VDD_PRECHARGE"]
    assert out[2] == lines[2]
    with pytest.raises(SimulationError):
        split_slice(lines[:-1])
