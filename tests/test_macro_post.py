import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rgs.macro_post import count, q_settle_ns, read_expectations, wrong_bits
from rgs.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def write_table(path, times, words, levels=None):
    """Q bits as rails, each word held from its time to the next."""
    header = "time " + " ".join(f"v(q{bit})" for bit in range(16))
    rows = []
    for index, (start, word) in enumerate(zip(times, words)):
        for time in (start, times[index + 1] - 1e-12 if index + 1 < len(times) else start + 10e-9):
            bits = [VDD * ((word >> bit) & 1) for bit in range(16)]
            if levels:
                bits = [levels.get(bit, value) for bit, value in enumerate(bits)]
            rows.append(" ".join(f"{value:.6e}" for value in [time, *bits]))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_counts_each_group(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0, 10e-9, 20e-9], [0x0F0F, 0xF0F1, 0x0F0F]))
    reads = [(5e-9, 0x0F0F, "wake"), (15e-9, 0xF0F0, "retention"), (25e-9, 0x0F00, "function")]
    # none after wake, one in retention, four in the function read
    assert count(table, reads, VDD) == {"errors": 5, "sleep_errors": 1, "wake_errors": 0}


def test_wake_group_alone(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0, 10e-9], [0x0000, 0xFFFF]))
    reads = [(5e-9, 0xFFFF, "wake"), (15e-9, 0xFFFF, "function")]
    assert count(table, reads, VDD) == {"errors": 16, "sleep_errors": 16, "wake_errors": 16}


def test_unchecked_reads_count_nowhere(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0, 10e-9], [0x0000, 0x0000]))
    assert count(table, [(5e-9, 0xFFFF, ""), (15e-9, 0x0000, "enter_sleep")], VDD)["errors"] == 0


def test_last_read_before_sleep_counts_in_errors_only(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0], [0x0000]))
    figures = count(table, [(5e-9, 0x0003, "enter_sleep")], VDD)
    assert (figures["errors"], figures["sleep_errors"], figures["wake_errors"]) == (2, 0, 0)


def test_threshold_is_half_supply(tmp_path):
    # q0 at 0.6 vdd reads 1 and q1 at 0.4 vdd reads 0; a threshold at vdd or at zero gets one of them wrong
    table = read_table(write_table(tmp_path / "q.txt", [0], [0], {0: 0.6 * VDD, 1: 0.4 * VDD}))
    assert wrong_bits(table, 5e-9, 0x0001, VDD) == 0


def test_bit_order(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0], [0x0001]))
    assert wrong_bits(table, 5e-9, 0x0001, VDD) == 0
    assert wrong_bits(table, 5e-9, 0x8000, VDD) == 2


def test_strobe_before_and_after_an_edge(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0, 10e-9], [0x0000, 0xFFFF]))
    assert wrong_bits(table, 9.9e-9, 0x0000, VDD) == 0
    assert wrong_bits(table, 10.1e-9, 0xFFFF, VDD) == 0


def test_strobe_outside_the_run_fails(tmp_path):
    table = read_table(write_table(tmp_path / "q.txt", [0], [0]))
    with pytest.raises(WaveformError):
        wrong_bits(table, 50e-9, 0, VDD)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(q0)\n0 0.0\n1e-9 x\n")
    with pytest.raises(WaveformError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(q0)\n0 0.0 1.0\n1e-9 1.0 1.0\n")
    with pytest.raises(WaveformError):
        read_table(short)


def test_garbled_expectations_fail(tmp_path):
    bad = tmp_path / "reads.csv"
    bad.write_text("strobe_ns,address,data,group\n9.0,0,0xZZZZ,wake\n")
    with pytest.raises(WaveformError):
        read_expectations(bad)


def test_command_fails_without_its_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "rgs.macro_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "macro_q.txt" in done.stderr


def test_committed_reads_match_the_generator(tmp_path):
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, str(ROOT / "tools/gen_macro_bench.py"), str(tmp_path)], check=True)
    for name in ("macro.sp", "macro_stimulus.spice", "macro_reads.csv"):
        assert (tmp_path / "benches" / name).read_text() == (ROOT / "benches" / name).read_text()


def test_committed_netlists_match_their_generators():
    for command, target in ((["tools/gen_core.py", "core"], "spice/rgs_core.spice"),
                            (["tools/gen_core.py", "access"], "spice/rgs_core_access.spice"),
                            (["tools/gen_core.py", "control_wires"], "spice/rgs_control_wires.spice"),
                            (["tools/gen_row_wires.py"], "spice/rgs_row_wires.spice")):
        done = subprocess.run([sys.executable, str(ROOT / command[0]), *command[1:]], capture_output=True,
                              text=True, check=True)
        assert done.stdout == (ROOT / target).read_text(), target


def test_expected_reads_follow_their_complement():
    reads = read_expectations(ROOT / "benches/macro_reads.csv")
    for (_, before, _), (_, data, group) in zip(reads, reads[1:]):
        if group in ("wake", "retention", "function", "enter_sleep"):
            assert data == before ^ 0xFFFF


def test_half_b_flips_every_cell_and_address_bit():
    sys.path.insert(0, str(ROOT / "tools"))
    from gen_macro_bench import CHECKERBOARD, MASK, PRESET, schedule

    memory = list(PRESET)
    halves = {"active_a": [], "active_b": []}
    last_read = None
    for kind, address, data, group in schedule():
        if kind == "read":
            assert data == memory[address]
            last_read = (address, data)
        elif kind == "write":
            if group == "active_b":
                assert data == last_read[1] ^ MASK
                assert address ^ last_read[0] == 0xF
                assert memory[address] ^ data == MASK
            if group in halves:
                halves[group].append(address)
            memory[address] = data
    assert len(halves["active_a"]) == len(halves["active_b"]) == 8
    assert memory == CHECKERBOARD


def ramp_table(path, edges):
    """q0 and q1 as 100 ps ramps; edges maps a bit to its (start of ramp, level after) list."""
    times = sorted({0.0, 40e-9} | {t for ramps in edges.values() for start, _ in ramps for t in (start, start + 100e-12)})
    header = "time " + " ".join(f"v(q{bit})" for bit in range(16))
    rows = []
    for time in times:
        values = []
        for bit in range(16):
            level = 0.0
            for start, after in edges.get(bit, []):
                before = level
                if time >= start + 100e-12:
                    level = after
                elif time > start:
                    level = before + (after - before) * (time - start) / 100e-12
            values.append(level)
        rows.append(" ".join(f"{value:.6e}" for value in [time, *values]))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return read_table(path)


def test_settle_is_the_half_supply_crossing_after_the_clock(tmp_path):
    # clock at 1 ns, q0 ramps from 2.5 ns, so it crosses half supply at 2.55 ns: 1.55 ns after the clock
    table = ramp_table(tmp_path / "q.txt", {0: [(2.5e-9, VDD)]})
    assert q_settle_ns(table, [(5e-9, 0x0001, "function")], VDD) == pytest.approx(1.55, abs=1e-6)


def test_settle_takes_the_latest_bit_and_read_in_either_order(tmp_path):
    # read one: q0 at 1.25 ns after its clock, q1 at 2.05 ns; read two: q0 falls 0.85 ns after its clock
    table = ramp_table(tmp_path / "q.txt", {0: [(2.2e-9, VDD), (11.8e-9, 0.0)], 1: [(3.0e-9, VDD)]})
    first, second = (5e-9, 0x0003, "function"), (15e-9, 0x0002, "retention")
    assert q_settle_ns(table, [first, second], VDD) == pytest.approx(2.05, abs=1e-6)
    assert q_settle_ns(table, [second, first], VDD) == pytest.approx(2.05, abs=1e-6)


def test_settle_ignores_unchecked_reads_and_edges_outside_the_window(tmp_path):
    # the q1 edge at 23 ns belongs to an unchecked read, the q0 edge at 0.5 ns comes before the clock
    table = ramp_table(tmp_path / "q.txt", {0: [(0.5e-9, VDD), (12.0e-9, 0.0)], 1: [(23.0e-9, VDD)]})
    reads = [(5e-9, 0x0001, "wake"), (15e-9, 0x0000, "function"), (25e-9, 0x0002, "")]
    assert q_settle_ns(table, reads, VDD) == pytest.approx(1.05, abs=1e-6)


def test_settle_without_any_change_fails(tmp_path):
    table = ramp_table(tmp_path / "q.txt", {})
    with pytest.raises(WaveformError):
        q_settle_ns(table, [(5e-9, 0x0000, "function")], VDD)
