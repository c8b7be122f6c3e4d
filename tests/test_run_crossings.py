import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_crossings", ROOT / "tools" / "run_crossings.py")
run_crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_crossings)


def case(name):
    return (CASES / f"crossings_{name}.txt").read_text()


def crossing(name):
    return next(item for item in run_crossings.CROSSINGS if item.name == name)


def test_sense_offset_keeps_its_sign():
    figures, truncated = run_crossings.parse_figures(case("sense"), "sense")
    assert not truncated
    assert figures["offset_mv"] == pytest.approx(-1.5)
    assert figures["cpu_s"] == pytest.approx(2.98)


def test_snm_figures_after_other_figures():
    figures, _ = run_crossings.parse_figures(case("snm"), "snm")
    picked = run_crossings.pick(figures, ["snm_mv", "vg_far_mv"], "snm")
    assert picked == {"snm_mv": pytest.approx(528.01), "vg_far_mv": pytest.approx(29.568)}


def test_each_bench_reads_its_own_line():
    sense, _ = run_crossings.parse_figures(case("two_benches"), "sense")
    snm, _ = run_crossings.parse_figures(case("two_benches"), "snm")
    assert sense["offset_mv"] == pytest.approx(25.0)
    assert snm["snm_mv"] == pytest.approx(416.1)
    assert "snm_mv" not in sense


def test_schematic_note():
    assert run_crossings.schematic_note(case("snm")) == "rgs_bitcell"
    assert run_crossings.schematic_note(case("garbled")) == ""


def test_run_that_names_no_figure_fails():
    with pytest.raises(run_crossings.ParseError, match="unparsed"):
        run_crossings.parse_figures(case("missing_netlist"), "snm")


def test_garbled_number_fails():
    with pytest.raises(run_crossings.ParseError, match="unparsed"):
        run_crossings.parse_figures(case("garbled"), "sense")


def test_two_result_lines_fail():
    with pytest.raises(run_crossings.ParseError, match="2 result lines"):
        run_crossings.parse_figures(case("two_runs"), "snm")


def test_missing_figure_fails():
    figures, _ = run_crossings.parse_figures(case("no_offset"), "sense")
    with pytest.raises(run_crossings.ParseError, match="offset_mv"):
        run_crossings.pick(figures, ["offset_mv"], "sense")


def test_other_bench_only_fails():
    with pytest.raises(run_crossings.ParseError, match="no result line"):
        run_crossings.parse_figures(case("sense"), "snm")


def test_empty_output_fails():
    with pytest.raises(run_crossings.ParseError):
        run_crossings.parse_figures("", "sense")


def test_command_sets_supply_and_temperature():
    command = run_crossings.command_for("signoff/riegroundsram.toml", "sense", crossing("fast_hot_low"),
                                        pathlib.Path("build/crossings"))
    assert command[command.index("--corner") + 1] == "ff"
    assert "vdd=1.62" in command and "temp=125" in command
    assert command[command.index("--samples") + 1] == "0"
    assert command[-1] == "build/crossings/sense_fast_hot_low"


def test_passives_crossings_use_a_copy_with_two_more_corners(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "block.toml").write_text('include = "signoff/block.limits.toml"\n')
    (tmp_path / run_crossings.OUTPUT).mkdir(parents=True)
    monkeypatch.setattr(run_crossings, "ROOT", tmp_path)

    assert run_crossings.config_for("signoff/block.toml", crossing("sf_cold")) == "signoff/block.toml"
    copy = run_crossings.config_for("signoff/block.toml", crossing("slow_rc_low"))
    text = (tmp_path / copy).read_text()
    assert text.startswith('include = "signoff/block.limits.toml"\n')
    assert text.count("[[corner]]") == 2
    assert 'name = "ss_rc_low"' in text and 'name = "ff_rc_high"' in text
    assert (tmp_path / "signoff" / "block.toml").read_text().count("[[corner]]") == 0


def test_every_crossing_has_its_own_folder():
    folders = [run_crossings.command_for("c.toml", "snm", item, pathlib.Path("out"))[-1]
               for item in run_crossings.CROSSINGS]
    assert len(set(folders)) == len(run_crossings.CROSSINGS) == 8


def test_passives_corners_are_opposite_to_their_devices():
    text = run_crossings.EXTRA_CORNERS
    slow, fast = text.split('name = "ff_rc_high"')
    assert 'process = "ss"' in slow and 'res = "low"' in slow and 'cap = "low"' in slow
    assert 'process = "ff"' in fast and 'res = "high"' in fast and 'cap = "high"' in fast


def run_folder(root, bench, logs):
    folder = root / "spec" / bench / "ss_temp_125.0_vdd_1.62"
    folder.mkdir(parents=True)
    for name, source in logs.items():
        (folder / name).write_text((CASES / source).read_text())
    return root


def test_truncated_line_is_flagged_and_keeps_its_figures():
    figures, truncated = run_crossings.parse_figures(case("write_truncated"), "write")
    assert truncated
    assert figures["flip0"] == pytest.approx(3.0343e-09)
    assert figures["q0_0"] == pytest.approx(1.8)
    assert "t_write_ns" not in figures


def test_figures_cut_from_the_line_come_from_the_log(tmp_path):
    folder = run_folder(tmp_path, "write", {"run.log": "crossings_write_run.log"})
    figures = run_crossings.log_figures(folder, "write")
    assert figures["t_write_ns"] == pytest.approx(0.2157)
    assert figures["t_write_all_ns"] == pytest.approx(0.1983)
    assert figures["flip0"] == pytest.approx(3.0343e-09)
    assert "TEMP" not in figures


def test_a_figure_printed_twice_with_different_values_fails(tmp_path):
    folder = run_folder(tmp_path, "write", {"run.log": "crossings_write_twice.log"})
    with pytest.raises(run_crossings.ParseError, match="twice"):
        run_crossings.log_figures(folder, "write")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(run_crossings.ParseError, match="0 run folders"):
        run_crossings.log_figures(tmp_path, "write")


def test_figure_in_neither_line_nor_log_fails(tmp_path):
    folder = run_folder(tmp_path, "write", {"run.log": "crossings_write_run.log"})
    figures, _ = run_crossings.parse_figures(case("write_truncated"), "write")
    figures = {**run_crossings.log_figures(folder, "write"), **figures}
    with pytest.raises(run_crossings.ParseError, match="t_access_ns"):
        run_crossings.pick(figures, ["t_write_ns", "t_access_ns"], "write")
