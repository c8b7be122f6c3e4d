import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from rgs import model
from rgs.snm_post import CurveError
from rgs.spiceout import SimulationError, values

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return values((CASES / name).read_text())


def read_path():
    return model.read_parameters(case("model_chain.log"), case("model_bitline.log"), case("model_sense.log"), "tt",
                                 1.8, 27)


def write_path(p=None):
    """The tt write figures of the cases: flip time 0.05 + 3 / sqrt(400 - s) ns, both wordlines and row levels."""
    p = p or read_path()
    p.write = model.write_chain(case("model_chain_write.log")) | model.row_levels(case("model_row.log"))
    p.cell = model.cell_write_parameters(case("model_cell_write.log"))
    return p


# parsing of the parameter benches

def test_read_parameters_from_the_bench_output():
    p = read_path()
    assert (p.clk_to_wl_ns, p.clk_to_se_ns, p.clk_to_dlat_ns) == (0.822158, 0.957259, 1.413748)
    assert p.bitline_ff == 30.0
    assert p.sense_offset_mv == -1.5
    assert p.read_ua == 60.0
    assert p.sense_one_ns == (0.30, 0.26, 0.22, 0.18)
    # the slower output delay over the splits
    assert p.out_rise_ns == pytest.approx(0.403)
    assert p.out_fall_ns == pytest.approx(0.45)


def test_chain_events_out_of_order_fail():
    with pytest.raises(SimulationError, match="out of order"):
        model.read_parameters(case("model_chain_swapped.log"), case("model_bitline.log"), case("model_sense.log"))


def test_garbled_bitline_output_fails():
    with pytest.raises(SimulationError, match="bitline_ff"):
        model.read_parameters(case("model_chain.log"), case("model_bitline_garbled.log"), case("model_sense.log"))


def test_truncated_sense_output_fails():
    with pytest.raises(SimulationError, match="no value printed for sense_zero_3_ns"):
        model.read_parameters(case("model_chain.log"), case("model_bitline.log"), case("model_sense_truncated.log"))


def test_missing_bench_output_fails():
    with pytest.raises(FileNotFoundError):
        case("model_chain_missing.log")


# read access

def test_split_from_current_capacitance_and_time():
    p = read_path()
    # 60 uA for 0.1351 ns into 30 fF
    assert model.bitline_split_mv(p) == pytest.approx(60e-6 * 0.135101e-9 / 30e-15 * 1000, rel=1e-6)


def test_sense_delay_follows_the_log_of_the_input():
    p = read_path()
    assert model.sense_delay_ns(p, 80.0) == pytest.approx(0.26)
    assert model.sense_delay_ns(p, 80.0, "zero") == pytest.approx(0.27)
    assert model.sense_delay_ns(p, math.sqrt(80.0 * 160.0)) == pytest.approx(0.24)
    assert model.sense_delay_ns(p, 20.0) == pytest.approx(0.34)
    assert model.sense_delay_ns(p, -5.0) == math.inf


def test_access_waits_for_dlat_when_the_amplifier_is_early():
    p = read_path()
    # split 270 mV, 220 mV past the offset: resolved by 1.18 ns, before DLAT at 1.414 ns
    assert model.read_access_ns(p, "one") == pytest.approx(1.413748 + 0.403)
    assert model.read_access_ns(p, "zero") == pytest.approx(1.413748 + 0.45)
    assert model.read_access_ns(p) == pytest.approx(1.413748 + 0.45)


def test_access_waits_for_the_amplifier_when_it_is_late():
    p = replace(read_path(), sense_one_ns=(0.9, 0.8, 0.7, 0.6), sense_zero_ns=(0.3, 0.3, 0.3, 0.3))
    resolved = 0.957259 + model.sense_delay_ns(p, model.bitline_split_mv(p) - 50.0)
    assert resolved > p.clk_to_dlat_ns
    assert model.read_access_ns(p, "one") == pytest.approx(resolved + 0.403)
    assert model.read_access_ns(p) == pytest.approx(resolved + 0.403)


def test_offset_larger_than_the_split_never_reads():
    p = replace(read_path(), offset_mv=400.0)
    assert model.read_access_ns(p) == math.inf


@pytest.mark.parametrize("model_ns, transistor_ns, expected", [(2.2, 2.0, 10.0), (1.8, 2.0, 10.0), (4.0, 2.0, 100.0),
                                                               (1.0, 2.0, 50.0), (1.897, 1.897, 0.0)])
def test_model_error_pct(model_ns, transistor_ns, expected):
    assert model.model_error_pct(model_ns, transistor_ns) == pytest.approx(expected)


@pytest.mark.parametrize("model_ns, transistor_ns", [(math.inf, 2.0), (2.0, 0.0), (math.nan, 2.0), (2.0, -1.0)])
def test_model_error_refuses_what_it_cannot_compare(model_ns, transistor_ns):
    with pytest.raises(ValueError):
        model.model_error_pct(model_ns, transistor_ns)


# write

def test_flip_law_fitted_through_the_ladder():
    cell = model.cell_write_parameters(case("model_cell_write.log"))
    assert cell["flip_tc_ns"] == pytest.approx(0.05, abs=2e-3)
    assert cell["flip_k"] == pytest.approx(3.0, rel=2e-3)
    assert cell["flip_limit_mv"] == pytest.approx(400.0, abs=0.05)
    assert cell["assist_per_mv"] == pytest.approx(0.68)


def test_write_weights_from_the_shifted_limits():
    weights = model.cell_write_parameters(case("model_cell_write.log"))["write_weights"]
    assert weights["xmpgq"] == pytest.approx(0.9)
    assert weights["xmpgqb"] == pytest.approx(0.1)
    assert weights["xmpdqb"] == pytest.approx(-0.2)
    assert weights["xmpuq"] == pytest.approx(0.6)


def test_failed_ladder_point_fails():
    with pytest.raises(SimulationError, match="write_ladder_2_ns failed"):
        model.cell_write_parameters(case("model_cell_write_garbled.log"))


def test_limit_at_the_end_of_its_search_fails():
    with pytest.raises(SimulationError, match="end of its search"):
        model.cell_write_parameters(case("model_cell_write_edge.log"))


def test_write_chain_and_row_levels():
    p = write_path()
    assert model.wordline_pulse_ns(p) == pytest.approx(1.439004)
    assert model.wordline_pulse_ns(p, True) == pytest.approx(1.014148)
    assert model.footer_window_ns(p, False) == pytest.approx(0.692115)
    assert model.footer_window_ns(p, True) < 0
    assert p.write["vg_sleep_mv"] == pytest.approx(244.5458)


def test_tm_wordline_ending_before_it_starts_fails():
    with pytest.raises(SimulationError, match="ends before it starts"):
        model.write_chain(case("model_chain_write_swapped.log"))


def test_truncated_row_output_fails():
    with pytest.raises(SimulationError, match="vg_sleep_mv"):
        model.row_levels(case("model_row_truncated.log"))


def test_assist_from_all_bits_down_to_one():
    p = write_path()
    assert model.footer_assist_mv(p, 16) == pytest.approx(37.34533)
    assert model.footer_assist_mv(p, 1) == pytest.approx(-2.7496)
    levels = [model.footer_assist_mv(p, bits) for bits in range(1, 17)]
    assert all(low < high for low, high in zip(levels, levels[1:]))
    with pytest.raises(ValueError):
        model.footer_assist_mv(p, 0)


def test_write_time_on_the_flip_law():
    p = write_path()
    # one bit: VG below ground gives no assist, 0.05 + 3 / 3 ns
    assert model.write_time_ns(p, 1, 391.0) == pytest.approx(1.05, abs=3e-3)
    # the TM wordline is 1.014 ns wide
    assert model.write_time_ns(p, 1, 391.0, test_mode=True) == math.inf
    assert not model.writes(p, 16, 391.0, True)
    assert model.writes(p, 16, 0.0, True)
    assert model.write_time_ns(p, 1, 401.0) == math.inf


def test_assist_inside_the_window_then_plain():
    p = write_path()
    # all bits: limit raised by 0.68 * 37.3 mV, assisted flip 0.5615 ns, inside the 0.692 ns window
    assisted = 0.05 + 3 / math.sqrt(400 + 0.68 * 37.34533 - 391)
    assert model.write_time_ns(p, 16, 391.0) == pytest.approx(assisted, abs=3e-3)
    # a 0.3 ns window leaves 1 - 0.3 / 0.5615 of the flip to the plain rate of 1.05 ns
    plain = 0.05 + 3 / math.sqrt(400 - 391)
    expected = 0.3 + (1 - 0.3 / assisted) * plain
    assert model.write_time_ns(p, 16, 391.0, window_ns=0.3) == pytest.approx(expected, abs=3e-3)
    assert model.write_time_ns(p, 16, 391.0, window_ns=0.0) == pytest.approx(plain, abs=3e-3)


def test_assist_only_shift_lies_between_the_two_limits():
    p = write_path()
    # field one bit: 3 / sqrt(M) = 1.389 ns; TM all bits: 3 / sqrt(M) = 0.964 ns
    assert model.write_limit_mv(p, 1, False) == pytest.approx(395.34, abs=0.1)
    assert model.write_limit_mv(p, 16, True) == pytest.approx(390.31, abs=0.1)
    shift = model.assist_only_shift_mv(p)
    assert shift == pytest.approx((395.34 + 390.31) / 2, abs=0.1)
    assert model.writes(p, 1, shift, False)
    assert not model.writes(p, 16, shift, True)


def test_no_assist_only_shift_when_the_screen_is_not_harder():
    p = write_path()
    p.write["tm_wl_end_ns"] = p.write["tm_wl_ns"] + 2.0
    with pytest.raises(ValueError, match="no cell writes in the field and fails the screen"):
        model.assist_only_shift_mv(p)


@pytest.mark.parametrize("device, expected", [("xmpgq", [True, False]), ("xmpgqb", [False, True])])
def test_write_fails_in_either_direction(device, expected):
    p = write_path()
    shifts = {name: np.zeros(2) for name in model.CELL_DEVICES}
    # 440 mV on one access device is 396 mV of effective shift for its own write, past the field limit
    shifts[device] = np.array([440.0, 0.0]) if device == "xmpgq" else np.array([0.0, 440.0])
    failed = model.write_failures(p, shifts, 1, model.footer_window_ns(p, False))
    assert list(failed) == expected
    zero, one = model.effective_shifts(p.cell["write_weights"], shifts)
    assert max(zero.max(), one.max()) == pytest.approx(396.0)


def test_write_margin_in_sigmas():
    p = write_path()
    sigmas = {name: 10.0 for name in model.CELL_DEVICES}
    spread = 10.0 * math.sqrt(0.9 ** 2 + 0.1 ** 2 + 0.2 ** 2 + 0.6 ** 2 + 0.01 ** 2)
    expected = model.write_limit_mv(p, 1, False) / spread
    assert model.write_margin_sigmas(p, sigmas, 1, model.footer_window_ns(p, False)) == pytest.approx(expected)


# read failure at the sense amplifier

def sense_path():
    p = read_path()
    p.read_slopes = model.read_slopes(case("model_bitline_slopes.log"))
    p.sense_slopes = model.sense_slopes(case("model_sense_slopes.log"))
    return p


def test_read_and_offset_slopes_from_their_logs():
    p = sense_path()
    assert p.read_slopes["xmpgq"] == pytest.approx(-0.0015)
    assert p.read_slopes["xmpdq"] == pytest.approx(-0.0001)
    assert p.sense_slopes == pytest.approx({"xm1": 1.1, "xm2": -1.1, "xm3": 1.05, "xm4": -1.05})


def test_offset_at_the_end_of_its_search_fails():
    with pytest.raises(SimulationError, match="xm1"):
        model.sense_slopes(case("model_sense_slopes_edge.log"))


def test_missing_slope_output_fails():
    with pytest.raises(SimulationError, match="current_nominal_ua"):
        model.read_slopes(case("model_bitline.log"))


@pytest.mark.parametrize("sign", [1, -1])
def test_sense_failure_at_two_sigma_of_offset(sign):
    p = sense_path()
    p.read_slopes = {name: 0.0 for name in model.READ_DEVICES}
    p.sense_slopes = {"xm1": 1.0, "xm2": 0.0, "xm3": 0.0, "xm4": 0.0}
    split = model.bitline_split_mv(p)
    # the own offset 40 mV short of the split on one side, the other side far away
    p.sense_offset_mv = sign * (split - 40.0)
    cells = model.sample_shifts({name: 20.0 for name in model.CELL_DEVICES}, 200_000, 5)
    amplifier = model.sample_shifts({"xm1": 20.0, "xm2": 5.0, "xm3": 5.0, "xm4": 5.0}, 200_000, 6)
    probability, error = model.failure_probability(model.sense_failures(p, cells, amplifier))
    assert abs(probability - 0.0227501) < 4 * error
    sigmas = model.sense_margin_sigmas(p, {name: 20.0 for name in model.CELL_DEVICES},
                                       {"xm1": 20.0, "xm2": 5.0, "xm3": 5.0, "xm4": 5.0})
    assert sigmas == pytest.approx(2.0)


def test_weaker_cell_read_current_narrows_the_split():
    p = sense_path()
    p.sense_slopes = {name: 0.0 for name in model.SENSE_DEVICES}
    split = model.bitline_split_mv(p)
    p.sense_offset_mv = split * 0.6
    cells = {name: np.zeros(3) for name in model.CELL_DEVICES}
    # -0.0015 a mV: 400 mV on q's access device cuts the zero side's current by 60%, on qb's the one side's
    cells["xmpgq"] = np.array([0.0, 400.0, 0.0])
    cells["xmpgqb"] = np.array([0.0, 0.0, 400.0])
    amplifier = {name: np.zeros(3) for name in model.SENSE_DEVICES}
    assert list(model.sense_failures(p, cells, amplifier)) == [False, False, True]
    p.sense_offset_mv = -split * 0.6
    assert list(model.sense_failures(p, cells, amplifier)) == [False, True, False]


def test_sense_sigmas_from_the_amplifier_netlist():
    sigmas = model.sense_sigmas_mv((CASES / "model_sense_amp.spice").read_text())
    assert sigmas["xm1"] == pytest.approx(4.3, rel=0.03)
    assert sigmas["xm3"] == pytest.approx(6.2, rel=0.03)
    assert set(sigmas) == set(model.SENSE_DEVICES)


def test_unsized_amplifier_device_fails():
    with pytest.raises(SimulationError, match="xm1"):
        model.sense_sigmas_mv((CASES / "model_sense_amp_unsized.spice").read_text())


# mismatch

@pytest.mark.parametrize("width, length, sigma", [(1.0, 0.15, 20.0), (0.42, 0.15, 55.0), (2.0, 0.5, 4.3)])
def test_nfet_sigma_against_the_kit_figures(width, length, sigma):
    assert model.threshold_sigma_mv("sky130_fd_pr__nfet_01v8", width, length) == pytest.approx(sigma, rel=0.03)


def test_pull_up_sigma():
    assert model.threshold_sigma_mv("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15) == pytest.approx(22.0, rel=0.03)


def test_cell_sigmas_from_its_netlist():
    sigmas = model.cell_sigmas_mv((CASES / "model_bitcell.spice").read_text())
    assert sigmas["xmpdq"] == pytest.approx(20.0, rel=0.03)
    assert sigmas["xmpuqb"] == pytest.approx(22.0, rel=0.03)
    assert sigmas["xmpgq"] == pytest.approx(16.1, rel=0.03)


def test_cell_without_a_device_fails():
    with pytest.raises(SimulationError, match="xmpuqb"):
        model.cell_sigmas_mv((CASES / "model_bitcell_no_pull_up.spice").read_text())


def test_failure_probability_at_a_known_sigma():
    shifts = np.random.default_rng(7).normal(0.0, 1.0, 100_000)
    probability, error = model.failure_probability(shifts > 2.0)
    assert abs(probability - 0.0227501) < 3 * error
    assert error == pytest.approx(math.sqrt(0.0227501 * (1 - 0.0227501) / 100_000), rel=0.05)


@pytest.mark.parametrize("lobes", [(60.0, 1000.0), (1000.0, 60.0)])
def test_snm_failures_take_the_closer_lobe(lobes):
    slopes = {"xmpdq": {"read": np.array([1.0, 1.0])}}
    shifts = model.sample_shifts({"xmpdq": 20.0}, 100_000, 3)
    probability, error = model.failure_probability(model.snm_failures(lobes, slopes, shifts, "read"))
    # the closer lobe closes at 3 sigma
    assert abs(probability - 0.0013499) < 4 * error


def test_margin_in_sigmas_takes_the_closer_lobe():
    slopes = {"a": {"read": np.array([1.0, 2.0])}, "b": {"read": np.array([0.0, 0.0])}}
    sigmas = {"a": 10.0, "b": 5.0}
    assert model.margin_sigmas([60.0, 100.0], slopes, sigmas, "read") == pytest.approx(5.0)
    assert model.margin_sigmas([100.0, 60.0], slopes, sigmas, "read") == pytest.approx(3.0)


def test_no_samples_fails():
    with pytest.raises(ValueError):
        model.failure_probability([])


def test_missing_butterfly_fails(tmp_path):
    with pytest.raises(CurveError):
        model.snm_lobes(tmp_path, "read")


def test_corners_match_the_locked_file():
    assert model.CORNERS == {"tt": ("tt", 1.8, 27.0), "ss": ("ss", 1.62, -40.0), "ff": ("ff", 1.98, 125.0),
                             "sf": ("sf", 1.62, 125.0), "fs": ("fs", 1.62, -40.0)}


def test_normal_tail_at_three_sigma():
    assert model.normal_tail(3.0) == pytest.approx(0.0013499, rel=1e-3)


def test_library_section_with_absolute_includes():
    text = model.library_section(CASES / "model_kit_library.spice", "tt")
    assert ".param MC_MM_SWITCH=0" in text
    assert f".include {CASES / 'corners/tt.spice'}" in text
    assert "MC_MM_SWITCH=1" not in text


def test_missing_library_section_fails():
    with pytest.raises(SimulationError, match="no section ss"):
        model.library_section(CASES / "model_kit_library.spice", "ss")


# sweep and access table

def swept_path():
    p = write_path(sense_path())
    slopes = {name: {"read": np.array([0.5, -0.5]), "hold": np.array([0.25, -0.25])} for name in model.CELL_DEVICES}
    p.cell |= {"read_lobes_mv": np.array([500.0, 480.0]), "hold_lobes_mv": np.array([600.0, 620.0]), "slopes": slopes}
    return p


def test_sweep_rows_from_the_tm_window_up():
    from rgs import sweep
    p = swept_path()
    sigmas = {name: 20.0 for name in model.CELL_DEVICES}
    sense = {name: 5.0 for name in model.SENSE_DEVICES}
    table = list(sweep.rows(p, sigmas, sense, 1000, 1, (0.0, 1.0)))
    assert [row["window"] for row in table] == ["tm", "0.00", "normal", "1.00"]
    assert all(set(row) == set(sweep.FIELDS) for row in table)
    # the closer read lobe is 480 mV against 0.5 * 20 mV from each of six devices
    assert float(table[0]["disturb_sigma"]) == pytest.approx(480 / (10 * math.sqrt(6)), abs=0.01)
    assert float(table[0]["write_all_limit_mv"]) < float(table[-1]["write_all_limit_mv"])


def test_access_row_of_the_table():
    row = model.access_row(read_path())
    assert set(row) == set(model.ACCESS_FIELDS)
    assert float(row["model_access_ns"]) == pytest.approx(1.413748 + 0.45, abs=1e-4)
    assert row["vdd"] == "1.80" and row["temp"] == "27"
