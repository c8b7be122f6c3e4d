from rgs.preset import preset_switches


def test_each_node_gets_its_level_and_one_release():
    lines = preset_switches([("xcore.x3_q", "vdd"), ("xcore.ar0", "0")])
    assert lines[0].startswith(".model preset_switch sw")
    assert lines[1] == "vpreset preset_hold 0 pwl(0 1 1p 0)"
    assert lines[2:] == ["spreset0 xcore.x3_q vdd preset_hold 0 preset_switch",
                         "spreset1 xcore.ar0 0 preset_hold 0 preset_switch"]


def test_the_switch_opens_once_the_release_falls():
    model = preset_switches([])[0]
    assert "vt=0.5" in model and "vh=0.1" in model and "roff=1e15" in model
