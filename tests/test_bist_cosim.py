import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_bist_cosim  # noqa: E402
from gen_macro_bench import EDGE, FIRST_RISE, PERIOD, SETUP  # noqa: E402


def macro_text():
    return re.sub(r"\n\+", " ", (ROOT / "spice/rgs_macro.spice").read_text())


def macro_lines():
    return {line.split()[0]: line for line in macro_text().splitlines() if line.strip()}


def vectors(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_committed_bench_matches_its_generator(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(sys, "argv", ["gen_bist_cosim.py", str(tmp_path)])
    gen_bist_cosim.main()
    for name in ("bist_cosim.sp", "bist_cosim_stimulus.spice"):
        assert (tmp_path / "benches" / name).read_text() == (ROOT / "benches" / name).read_text()


def test_tm_rises_setup_ahead_of_the_third_rise_and_the_run_covers_the_march():
    waves = gen_bist_cosim.waves()
    clock_rises = [time for (time, level), (_, before) in zip(waves.points["clk"][1:], waves.points["clk"])
                   if level == 1 and before == 0]
    tm_edges = [time for (time, level), (_, before) in zip(waves.points["tm"][1:], waves.points["tm"])
                if level != before]
    assert len(tm_edges) == 1
    tm_rise = tm_edges[0] - EDGE
    assert clock_rises[0] == pytest.approx(FIRST_RISE + EDGE)
    assert tm_rise == pytest.approx(FIRST_RISE + 2 * PERIOD - SETUP)
    assert len([time for time in clock_rises if time < tm_rise]) == 2
    _, stop = gen_bist_cosim.timing()
    assert stop - tm_rise >= 163 * PERIOD
    assert stop - tm_rise <= 170 * PERIOD
    assert clock_rises[-1] < stop


def test_deck_judges_the_flags_at_the_end_against_half_supply():
    deck = "\n".join(gen_bist_cosim.deck())
    _, stop = gen_bist_cosim.timing()
    end = stop - gen_bist_cosim.END_GUARD
    assert 0 < gen_bist_cosim.END_GUARD < PERIOD
    for name in ("supply", "done", "pass"):
        assert re.search(rf"^meas tran {name}_end find v\(\w+\) at={end:.4f}n$", deck, flags=re.M)
    assert "let done = done_end gt supply_end / 2" in deck
    assert "let pass = pass_end gt supply_end / 2" in deck
    assert not re.search(r"^let .*>", deck, flags=re.M)
    assert re.search(r"^tran 20\.0n ", deck, flags=re.M)


def test_bridges_follow_the_wrapper_vectors_most_significant_first():
    wrapper = (ROOT / "rtl/rgs_bist_cosim.sv").read_text()
    pins = dict(re.findall(r"\.(\w+)\s*\(\s*in\[(\d+)(?::\d+)?\]\s*\)", wrapper))
    assert pins == {"clk": "17", "tm": "16", "q": "15"}
    assert re.search(r"assign out = \{ta, td, twe, bist_done, bist_pass\};", wrapper)

    lines = macro_lines()
    analog_in, digital_in = vectors(lines["abist_in"])
    cosim_in, cosim_out = vectors(lines["abist"])
    digital_out, analog_out = vectors(lines["abist_out"])
    assert analog_in == ["CLK", "TM"] + [f"Q{bit}" for bit in range(15, -1, -1)]
    assert digital_in == cosim_in and cosim_out == digital_out
    assert analog_out == [f"TA{bit}" for bit in range(3, -1, -1)] + ["TD", "TWE", "BIST_DONE", "BIST_PASS"]


def test_core_takes_the_controller_outputs_on_its_test_inputs():
    core = macro_lines()["xcore"].split()
    assert core[27:33] == ["TWE", "TA0", "TA1", "TA2", "TA3", "TD"]


def test_every_xspice_delay_is_set():
    models = {line.split()[1]: line for line in macro_text().splitlines() if line.startswith(".model")}
    assert re.search(r"rise_delay=\S+ fall_delay=", models["rgs_bist_adc"])
    assert re.search(r"t_rise=\S+ t_fall=", models["rgs_bist_dac"])
    assert re.search(r"\bdelay=", models["rgs_bist_cosim"])
    assert 'simulation="$ROOT/build/cosim/rgs_bist_cosim.so"' in models["rgs_bist_cosim"]


def edges(waves, name):
    points = waves.points[name]
    return [(time - EDGE, level) for (time, level), (_, before) in zip(points[1:], points) if level != before]


def test_sleep_variant_leaves_test_mode_in_sleep_and_wakes_a_setup_ahead_of_a_rise():
    waves = gen_bist_cosim.waves(sleep=True)
    tm_rise, tm_fall, sleep_fall, write_rise, read_rise, stop = gen_bist_cosim.sleep_timing()
    assert waves.points["sleep"][0] == (0.0, 1)
    assert edges(waves, "tm") == [(tm_rise, 1), (tm_fall, 0)]
    assert edges(waves, "sleep") == [(sleep_fall, 0)]
    assert tm_rise < tm_fall < sleep_fall < write_rise < read_rise < stop
    assert (write_rise - FIRST_RISE) % PERIOD == 0 and write_rise - sleep_fall == SETUP
    assert (tm_fall + SETUP - FIRST_RISE) % PERIOD == 0
    # the controller's run ends before TM falls
    assert tm_fall - tm_rise >= gen_bist_cosim.CYCLES_TO_DONE * PERIOD
    assert edges(waves, "we") == [(write_rise - SETUP, 1), (read_rise - SETUP, 0)]


def test_default_bench_keeps_sleep_low():
    waves = gen_bist_cosim.waves()
    assert waves.points["sleep"] == [(0.0, 0)]
