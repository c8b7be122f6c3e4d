from pathlib import Path

import pytest

from rgs.access import calibrate, far_reads, far_slice, held_q_excursion_mv, last_bit_ns, shift_alter, worst_far_reads
from rgs.spiceout import SimulationError, values
from rgs.waveform import WaveformError, read_table

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8

LOG = """
Circuit: read access
t_clk               =  1.205000e-08 targ=  1.205000e-08 trig=  0.000000e+00
{bits}
"""


def bit_lines(times):
    return "\n".join(f"t_q{bit}               =  {time:.6e} targ=  {time:.6e} trig=  0.0" for bit, time in enumerate(times))


def test_last_bit_from_the_clock_edge():
    times = [13.0e-9] * 16
    times[11] = 14.55e-9
    assert last_bit_ns(values(LOG.format(bits=bit_lines(times)))) == pytest.approx(2.5, abs=1e-6)


def test_last_bit_in_either_order():
    early, late = [13.0e-9] * 16, [13.0e-9] * 16
    early[0], late[15] = 15.05e-9, 15.05e-9
    for times in (early, late):
        assert last_bit_ns(values(LOG.format(bits=bit_lines(times)))) == pytest.approx(3.0, abs=1e-6)


def test_missing_bit_fails():
    text = LOG.format(bits=bit_lines([13e-9] * 15))
    with pytest.raises(SimulationError, match="t_q15"):
        last_bit_ns(values(text))


def test_failed_measure_fails():
    text = LOG.format(bits=bit_lines([13e-9] * 15)) + "t_q15 = failed\n"
    with pytest.raises(SimulationError, match="t_q15"):
        values(text)


def test_simulator_error_fails():
    with pytest.raises(SimulationError):
        values("Error: unknown subckt: x1 a b rgs_nothing\noffset_mv = 3.0\n")


def test_garbled_number_is_not_read():
    found = values("offset_mv = 1.2.3x\ncpu_s = 2.0\n")
    assert "offset_mv" not in found


@pytest.mark.parametrize("target", [50.0, -50.0])
def test_calibration_reaches_both_signs(target):
    # a sense amplifier whose offset is 0.8 of the shift plus 3 mV of its own
    measured = []

    def offset(shift):
        measured.append(shift)
        return 0.8 * shift + 3.0

    shift, found = calibrate(offset, target, tolerance_mv=0.5)
    assert found == pytest.approx(target, abs=0.5)
    assert shift == pytest.approx((target - 3.0) / 0.8, abs=1.0)
    assert len(measured) <= 4


def test_calibration_refuses_a_falling_offset():
    with pytest.raises(SimulationError):
        calibrate(lambda shift: -shift, 50.0)


def test_shift_that_did_not_land_fails():
    from rgs.access import check_shift
    check_shift({"shift_applied_mv": 50.0}, 50.0)
    with pytest.raises(SimulationError):
        check_shift({"shift_applied_mv": 0.0}, 50.0)
    with pytest.raises(SimulationError):
        check_shift({"shift_applied_mv": -50.0}, 50.0)
    with pytest.raises(SimulationError):
        check_shift({}, 50.0)


# piecewise-linear far-slice waveforms with clock edges at 2 and 12 ns: SE crosses half supply 1.05 ns after each
# edge, the winning sense output 1.2 ns after it, and the losing one dips through half supply first


def far(name, data_bits=(0, 1)):
    return far_reads(read_table(CASES / name), list(data_bits), VDD)


def test_split_and_latch_of_each_read():
    reads = far("access_two_reads.txt")
    assert [split for split, _ in reads] == pytest.approx([100.0, 60.0], abs=0.01)
    assert [delay for _, delay in reads] == pytest.approx([0.35, 0.25], abs=1e-4)


def test_worst_read_in_either_order():
    for name in ("access_two_reads.txt", "access_two_reads_swapped.txt"):
        assert worst_far_reads(far(name)) == pytest.approx((60.0, 0.25), abs=1e-4)
    assert worst_far_reads([(60.0, 0.35), (100.0, 0.25)]) == (60.0, 0.25)
    assert worst_far_reads([(100.0, 0.25), (60.0, 0.35)]) == (60.0, 0.25)


def test_latch_before_the_sense_output_is_negative():
    assert worst_far_reads(far("access_early_latch.txt"))[1] == pytest.approx(-0.15, abs=1e-4)


def test_read_against_its_data_fails():
    with pytest.raises(WaveformError, match="against its data"):
        far("access_two_reads.txt", (1, 0))


def test_more_reads_than_clock_edges_fails():
    with pytest.raises(WaveformError, match="clock edges"):
        far("access_two_reads.txt", (0, 1, 0))


def test_missing_latch_vector_fails():
    with pytest.raises(WaveformError, match="dlat"):
        far("access_no_latch.txt")


def test_garbled_table_fails():
    with pytest.raises(WaveformError, match="unreadable"):
        far("access_garbled.txt")


def test_missing_table_fails():
    with pytest.raises(WaveformError, match="no such file"):
        far("access_nothing.txt")


def test_no_reads_fails():
    with pytest.raises(WaveformError):
        worst_far_reads([])


def test_far_slice_names_on_the_schematic():
    node, devices = far_slice((CASES / "access_far_schematic.spice").read_text())
    assert node(15, "q") == "xcore.xcolumn15.x15.q"
    assert devices == ["xcore.xcolumn15.xsense.xm1"]


def test_far_slice_names_on_the_extraction():
    node, devices = far_slice((CASES / "access_far_extracted.spice").read_text())
    assert node(3, "qb") == "xcore.xcolumn15.x3_qb"
    # both fingers of the bl side, drain and source either way round, and none of the blb side or the dummy
    assert devices == ["xcore.xcolumn15.x88", "xcore.xcolumn15.x120"]


def test_every_finger_takes_the_shift():
    lines = shift_alter(["xcore.xcolumn15.x88", "xcore.xcolumn15.x120"], 52.5)
    alters = [line for line in lines if line.startswith("alter")]
    assert len(alters) == 2 and all(line.endswith("+ 0.052500") for line in alters)


def test_extraction_without_the_input_device_fails():
    with pytest.raises(SimulationError):
        far_slice((CASES / "access_far_no_input.spice").read_text())


def test_netlist_without_the_slice_fails():
    with pytest.raises(SimulationError):
        far_slice(".subckt rgs_core a b\n.ends\n")


# q held through the read between the clock edges at 2 and 12 ns, toggled only after the second edge


def held(name, held_bit=0):
    return held_q_excursion_mv(read_table(CASES / name), held_bit, VDD)


def test_largest_move_of_a_held_q():
    assert held("access_held_low.txt") == pytest.approx(60.0, abs=0.01)


def test_largest_move_in_either_order():
    assert held("access_held_low_swapped.txt") == pytest.approx(60.0, abs=0.01)


def test_dip_of_a_q_held_high():
    assert held("access_held_high.txt", 1) == pytest.approx(80.0, abs=0.01)


def test_q_not_at_its_held_level_fails():
    with pytest.raises(WaveformError, match="q5"):
        held("access_held_not_holding.txt")
    with pytest.raises(WaveformError, match="q0"):
        held("access_held_low.txt", 1)


def test_one_clock_edge_fails():
    with pytest.raises(WaveformError, match="clock edges"):
        held("access_held_one_edge.txt")


def test_missing_q_vector_fails():
    with pytest.raises(WaveformError, match="q7"):
        held("access_held_no_q7.txt")


def test_garbled_held_table_fails():
    with pytest.raises(WaveformError, match="unreadable"):
        held("access_garbled.txt")
