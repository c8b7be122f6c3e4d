from pathlib import Path

import pytest

from rgs import bist_reset
from rgs.bist_reset import LogError, raised_flags, read_log, unknown_outputs

CASES = Path(__file__).parent / "cases"


def log(name):
    return read_log((CASES / name).read_text())


def test_clean_log_has_nothing_unknown():
    lanes = log("bist_reset_clean.log")
    assert unknown_outputs(lanes) == 0
    assert raised_flags(lanes) == 0
    assert [len(lanes[lane]) for lane in ("tm_high", "tm_low")] == [7, 5]


def test_unknown_outputs_counted_once_for_each_lane():
    # tm_high: ta twice and td once, tm_low: pass once
    lanes = log("bist_reset_unknown.log")
    assert unknown_outputs(lanes) == 3
    assert raised_flags(lanes) == 0


def test_flags_not_low_while_tm_low():
    # a raised done in reset and a raised pass at exit, and an unknown done in reset
    lanes = log("bist_reset_flags.log")
    assert raised_flags(lanes) == 3
    assert unknown_outputs(lanes) == 1


@pytest.mark.parametrize("name", ["bist_reset_garbled.log", "bist_reset_truncated.log", "bist_reset_one_lane.log",
                                  "bist_reset_miscounted.log", "bist_reset_no_exit.log"])
def test_bad_logs_fail(name):
    with pytest.raises(LogError):
        log(name)


def test_empty_log_fails():
    with pytest.raises(LogError):
        read_log("")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogError, match="not installed"):
        bist_reset.simulate(tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bist_reset, "SOURCES", [CASES / "bist_reset_broken.sv"])
    with pytest.raises(LogError):
        bist_reset.simulate(tmp_path)


def test_command_exits_non_zero_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["bist_reset", str(tmp_path)])
    with pytest.raises(SystemExit) as exit_info:
        bist_reset.main()
    assert exit_info.value.code not in (0, None)
