from pathlib import Path
from types import SimpleNamespace

import pytest

from rgs import bist_model
from rgs.bist_model import BenchError, corner_failures, read_checks, read_results, tally
from rgs.macro_model import CASES as CASES_BY_NAME
from rgs.macro_model import (BITS, MASK, CornerFigures, Defect, MacroModel, corner_figures, load_figures,
                             march_c_minus, save_figures)

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss"]
RUNS = ["good", "decoder"]


def text(name):
    return (CASES / name).read_text()


def count(checks_name, results_name):
    return tally(read_checks(text(checks_name)), read_results(text(results_name)), CORNERS, RUNS)


def test_clean_run_has_no_failure():
    assert count("bist_model_clean_checks.log", "bist_model_clean_results.xml") == 0


def test_wrong_checks_are_counted():
    # a decoder fault that passed at tt, a good memory that failed at ss with its sequence off
    assert count("bist_model_wrong_checks.log", "bist_model_wrong_results.xml") == 3
    assert corner_failures(read_checks(text("bist_model_wrong_checks.log")), CORNERS) == {"tt": 1, "ss": 2}


@pytest.mark.parametrize("checks_name, results_name", [
    ("bist_model_wrong_checks.log", "bist_model_clean_results.xml"),
    ("bist_model_wrong_checks.log", "bist_model_crashed_results.xml"),
    ("bist_model_clean_checks.log", "bist_model_short_results.xml"),
    ("bist_model_missing_run_checks.log", "bist_model_clean_results.xml"),
])
def test_results_that_disagree_with_the_checks_fail(checks_name, results_name):
    with pytest.raises(BenchError):
        count(checks_name, results_name)


@pytest.mark.parametrize("name", ["bist_model_empty_results.xml", "bist_model_garbled_results.xml"])
def test_bad_results_fail(name):
    with pytest.raises(BenchError):
        read_results(text(name))


def test_bad_check_logs_fail():
    with pytest.raises(BenchError):
        read_checks(text("bist_model_garbled_checks.log"))
    with pytest.raises(BenchError):
        read_checks("")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not installed"):
        bist_model.simulate(tmp_path, [])


# the word model

def figures(good=True, weak_field=True, weak_tm=False):
    return CornerFigures("tt", 1.9, -100.0, {"good_field": [good] * BITS, "good_tm": [good] * BITS,
                                              "weak_field": [weak_field] * BITS, "weak_tm": [weak_tm] * BITS})


def test_march_has_six_elements_in_order():
    operations = march_c_minus()
    assert len(operations) == 160
    assert operations[:2] == [(0, True, 0), (1, True, 0)]
    assert operations[16:18] == [(0, False, None), (0, True, 1)]
    assert operations[80:82] == [(15, False, None), (15, True, 1)]
    assert operations[112:114] == [(15, False, None), (15, True, 0)]
    assert operations[-1] == (15, False, None)


def test_broadcast_write_and_read():
    model = MacroModel(figures())
    assert model.clock(True, 3, 1, True) is None
    assert model.clock(True, 3, 0, False) == MASK
    assert model.operations == [(3, True, 1), (3, False, None)]
    model.clock(False, 3, 0x00f0, True)
    assert model.clock(False, 3, 0, False) == 0x00f0


def test_stuck_bit_holds_its_value():
    model = MacroModel(figures(), Defect("stuck_at", word=2, bit=4, value=1))
    model.write(2, 0, True)
    assert model.read(2) == 1 << 4
    model = MacroModel(figures(), Defect("stuck_at", word=2, bit=4, value=0))
    model.write(2, MASK, True)
    assert model.read(2) == MASK & ~(1 << 4)


def test_coupling_flips_the_next_word_on_a_change():
    model = MacroModel(figures(), Defect("coupling", word=6, bit=10))
    model.write(6, 0, True)
    model.write(7, 0, True)
    model.write(6, 0, True)
    assert model.read(7) == 0
    model.write(6, MASK, True)
    assert model.read(7) == 1 << 10


def test_decoder_fault_maps_two_addresses_to_one_word():
    model = MacroModel(figures(), Defect("decoder", word=10))
    model.write(10, 0, True)
    model.write(11, MASK, True)
    assert model.read(10) == MASK
    assert model.word_of(12) == 12


def test_weak_cell_follows_its_own_decisions():
    model = MacroModel(figures(), Defect("assist_only", word=13, bit=5))
    model.write(13, 0, False)
    model.write(13, 1 << 5, False)
    assert model.read(13) == 1 << 5
    model.write(13, 0, False)
    assert model.read(13) == 0
    model.write(13, MASK, True)
    assert model.read(13) == MASK & ~(1 << 5)


def test_defect_outside_the_array_is_refused():
    with pytest.raises(ValueError):
        Defect("coupling", word=15)
    with pytest.raises(ValueError):
        Defect("stuck_at", word=0, bit=16)


def test_corner_figures_ask_the_model_for_every_decision(tmp_path):
    # writes when fewer than four bits flip in the field, never under TM once the cell is shifted
    model = SimpleNamespace(
        read_access_ns=lambda p: 2.5, assist_only_shift_mv=lambda p: -50.0,
        writes=lambda p, n, shift, test_mode: shift == 0.0 or (not test_mode and n < 4))
    found = corner_figures(model, None, "ss")
    assert found.read_access_ns == 2.5 and found.assist_shift_mv == -50.0
    assert found.writes["weak_field"][:5] == [True, True, True, False, False]
    assert not any(found.writes["weak_tm"]) and all(found.writes["good_tm"])
    save_figures(tmp_path / "figures.json", [found])
    assert load_figures(tmp_path / "figures.json") == [found]


def test_short_decision_table_is_refused():
    data = figures().to_json()
    data["writes"]["weak_tm"] = [False] * 3
    with pytest.raises(ValueError):
        CornerFigures.from_json(data)


def test_retention_loses_a_zero_after_its_limit():
    model = MacroModel(figures(), Defect("retention", word=15, bit=7, value=40))
    model.clock(True, 15, 0, True)
    for _ in range(39):
        model.clock(True, 0, 0, False)
    assert model.clock(True, 15, 0, False) == 0
    model.clock(True, 0, 0, False)
    assert model.clock(True, 15, 0, False) == 1 << 7


def test_only_the_last_read_sees_the_retention_case():
    model = MacroModel(figures(), CASES_BY_NAME["retention"])
    model.clock(True, 0, 0, False)
    # the run's reads see a solid word everywhere but in the last
    misses = []
    for number, (address, write, bit) in enumerate(march_c_minus(), 1):
        word = model.clock(True, address, bit or 0, write)
        if word is not None and word not in (0, MASK):
            misses.append(number)
    assert misses == [160]
