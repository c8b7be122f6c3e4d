import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_write_bench  # noqa: E402


def test_committed_benches_match_their_generator(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(sys, "argv", ["gen_write_bench.py", str(tmp_path)])
    gen_write_bench.main()
    for name in ("write.sp", "write_tm.sp", "write_r10.sp"):
        assert (tmp_path / "benches" / name).read_text() == (ROOT / "benches" / name).read_text()


def test_test_mode_deck_latches_tm_high_and_flips_the_whole_row():
    text = gen_write_bench.deck(overlap=False, test_mode=True)
    assert re.search(r"^xtiming clk low tm ", text, re.M)
    assert "vtm tm_drive 0 {vdd}" in text
    words = [gen_write_bench.INITIAL] + gen_write_bench.WRITES_TM
    assert all(before ^ after == 0xFFFF for before, after in zip(words, words[1:]))


def test_normal_deck_keeps_tm_low():
    text = gen_write_bench.deck(overlap=False)
    assert re.search(r"^xtiming clk low low ", text, re.M) and "vtm" not in text


def test_footer_read_late_after_each_wordline():
    text = gen_write_bench.deck(overlap=False, test_mode=True)
    for index in range(3):
        assert f"let late{index} = wl_rise{index} + {gen_write_bench.FOOTER_LATE_NS}n" in text
    normal = gen_write_bench.deck(overlap=False)
    assert f"let late = wl_rise2 + {gen_write_bench.FOOTER_LATE_NS}n" in normal
