import pytest

from rgs.macro_bench import expand_root, with_controller


def test_controller_added_to_both_currents():
    figures = with_controller({"i_active_a_ua": 418.0, "i_active_b_ua": 400.0, "i_sleep_ua": 0.31},
                              {"active": 2.5, "sleep": 3.5})
    assert figures["i_active_ua"] == pytest.approx(420.5)
    assert figures["i_active_a_ua"] == pytest.approx(420.5) and figures["i_active_b_ua"] == pytest.approx(402.5)
    assert figures["i_sleep_ua"] == pytest.approx(3.81)
    assert figures["i_active_core_a_ua"] == 418.0 and figures["i_active_core_b_ua"] == 400.0
    assert figures["i_sleep_core_ua"] == 0.31
    assert figures["i_bist_active_ua"] == 2.5 and figures["i_bist_sleep_ua"] == 3.5


def test_larger_half_judged_in_either_order():
    controller = {"active": 1.0, "sleep": 0.0}
    first = with_controller({"i_active_a_ua": 300.0, "i_active_b_ua": 150.0, "i_sleep_ua": 1.0}, controller)
    second = with_controller({"i_active_a_ua": 150.0, "i_active_b_ua": 300.0, "i_sleep_ua": 1.0}, controller)
    assert first["i_active_ua"] == second["i_active_ua"] == 301.0


def test_active_and_sleep_not_swapped():
    figures = with_controller({"i_active_a_ua": 100.0, "i_active_b_ua": 90.0, "i_sleep_ua": 1.0},
                              {"active": 10.0, "sleep": 2.0})
    assert (figures["i_active_ua"], figures["i_sleep_ua"]) == (110.0, 3.0)


def test_missing_controller_figure_fails():
    with pytest.raises(KeyError):
        with_controller({"i_active_a_ua": 100.0, "i_active_b_ua": 90.0, "i_sleep_ua": 1.0}, {"active": 10.0})


def test_missing_half_fails():
    with pytest.raises(KeyError):
        with_controller({"i_active_ua": 100.0, "i_sleep_ua": 1.0}, {"active": 1.0, "sleep": 1.0})


def test_root_filled_in_included_file(tmp_path):
    included = tmp_path / "macro.spice"
    included.write_text('.model cosim d_cosim(simulation="$ROOT/build/lib.so")\n')
    plain = tmp_path / "plain.spice"
    plain.write_text("r1 a b 1\n")
    lines = expand_root([f".include {included}", f".include {plain}", "v1 a 0 1"])
    assert "$ROOT" not in "\n".join(lines)
    assert lines[0].endswith('/build/lib.so")') and lines[1] == f".include {plain}" and lines[2] == "v1 a 0 1"


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(OSError):
        expand_root([f".include {tmp_path / 'absent.spice'}"])
