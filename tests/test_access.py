import pytest

from rgs.access import calibrate, last_bit_ns
from rgs.spiceout import SimulationError, values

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
