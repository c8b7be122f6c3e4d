import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from rgs import bist_current, bist_flow  # noqa: E402
from rgs.bist_current import check_ports, currents_from_log, kit_subcircuits  # noqa: E402
from rgs.bist_flow import FlowError, route_violations, worst_over_corners, worst_slack  # noqa: E402
from rgs.spiceout import SimulationError  # noqa: E402
from verilog_to_spice import NetlistError, convert  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_setup_and_hold_of_one_corner():
    assert worst_slack(read("bist_flow_slow.txt")) == (0.125, 0.4)
    assert worst_slack(read("bist_flow_fast.txt")) == (2.5, 0.05)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(read("bist_flow_negative.txt")) == (-0.3125, 0.2)


def test_worst_setup_at_slow_and_worst_hold_at_fast():
    slacks = {"slow": worst_slack(read("bist_flow_slow.txt")), "fast": worst_slack(read("bist_flow_fast.txt"))}
    assert worst_over_corners(slacks) == (0.125, 0.05)


def test_worst_setup_at_fast_and_worst_hold_at_slow():
    slacks = {"slow": worst_slack(read("bist_flow_fast.txt")), "fast": worst_slack(read("bist_flow_slow.txt"))}
    assert worst_over_corners(slacks) == (0.125, 0.05)
    slacks = {"fast": (-0.3125, 0.2), "slow": (0.125, 0.4)}
    assert worst_over_corners(slacks) == (-0.3125, 0.2)


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        worst_over_corners({"slow": (0.125, 0.4)})


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError):
        worst_slack(read("bist_flow_no_hold.txt"))
    with pytest.raises(FlowError):
        worst_slack(read("bist_flow_garbled.txt"))
    with pytest.raises(FlowError):
        worst_slack("")


def test_route_violations_read_the_final_count():
    assert route_violations(CASES / "bist_flow_route.json") == 2


def test_missing_or_garbled_route_metrics_fail(tmp_path):
    for name in ("bist_flow_route_no_count.json", "bist_flow_route_garbled.json"):
        with pytest.raises(FlowError):
            route_violations(CASES / name)
    with pytest.raises(FlowError):
        route_violations(tmp_path / "5_2_route.json")
    (tmp_path / "text.json").write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(FlowError):
        route_violations(tmp_path / "text.json")


def test_command_fails_without_the_flow(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        bist_flow.main()
    assert stop.value.code not in (0, None)


def convert_case(verilog=None):
    return convert(verilog if verilog is not None else read("bist_flow_netlist.v"), read("bist_flow_kit.spice"))


def test_netlist_keeps_cells_with_devices_and_drops_fill_and_taps():
    text, dropped = convert_case()
    lines = text.splitlines()
    assert lines[1].split()[1:] == (["rgs_bist", "VDD", "VSS", "CLK", "TM"] + [f"Q{bit}" for bit in range(16)]
                                    + [f"TA{bit}" for bit in range(4)] + ["TD", "TWE", "BIST_DONE", "BIST_PASS"])
    assert dropped == 2
    assert "xFILLER_0_2 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3" in lines
    assert not any("fill_1" in line or "tapvpwrvgnd" in line for line in lines)
    assert lines[-1] == ".ends rgs_bist"


def test_netlist_pins_follow_the_kit_order_with_power():
    lines = convert_case()[0].splitlines()
    assert "xclock_inv CLK VSS VSS VDD VDD count_2 sky130_fd_sc_hd__inv_1" in lines
    assert "xsense3 Q3 VSS VSS VDD VDD sink sky130_fd_sc_hd__inv_1" in lines
    assert "xaddress2 sink VSS VSS VDD VDD TA2 sky130_fd_sc_hd__inv_1" in lines
    assert "xload count_2 VSS VSS VDD VDD unconnected_load_X sky130_fd_sc_hd__buf_2" in lines


def test_netlist_port_driven_through_an_assign_takes_the_driver():
    lines = convert_case()[0].splitlines()
    assert "xflag TM VSS VSS VDD VDD BIST_DONE sky130_fd_sc_hd__inv_1" in lines
    assert "xpass BIST_DONE VSS VSS VDD VDD BIST_PASS sky130_fd_sc_hd__inv_1" in lines
    assert not any("done_int" in line for line in lines)


def test_garbled_or_incomplete_netlists_fail():
    good = read("bist_flow_netlist.v")
    broken = [good.replace(" sky130_fd_sc_hd__inv_1 data (.A(done_int),", " sky130_fd_sc_hd__inv_1 data (.A(done_int,"),
              good.replace("sky130_fd_sc_hd__inv_1 write", "sky130_fd_sc_hd__nand9_1 write"),
              good.replace("    .Y(ta[3]));", "    .Y(ta[7]));"),
              good.replace(" sky130_fd_sc_hd__inv_1 flag (.A(tm),", " sky130_fd_sc_hd__inv_1 flag ("),
              good.replace("module rgs_bist", "module other"),
              good.replace(" sky130_fd_sc_hd__inv_1 write (.A(done_int),\n    .Y(twe));\n", "")]
    for text in broken:
        assert text != good
        with pytest.raises(NetlistError):
            convert_case(text)


def test_controller_currents_by_name():
    assert currents_from_log(read("bist_flow_current.log")) == {"active": 3.5174, "sleep": 3.5094}


def test_missing_or_failed_current_fails():
    for name in ("bist_flow_current_no_active.log", "bist_flow_current_failed.log"):
        with pytest.raises(SimulationError):
            currents_from_log(read(name))


def test_current_windows_hold_q_in_sleep_and_toggle_it_every_other_cycle():
    (sleep_start, sleep_end), (active_start, active_end) = bist_current.windows()
    period = bist_current.PERIOD
    assert (sleep_end - sleep_start) / period == (active_end - active_start) / period == bist_current.WINDOW_CYCLES
    assert bist_current.WINDOW_CYCLES % 2 == 0
    lines, stop = bist_current.stimulus()
    assert stop > active_end
    for bit in range(16):
        source = next(line for line in lines if line.startswith(f"vq{bit} "))
        times = [float(time) for time in re.findall(r"([\d.]+)n ", source)[1::2]]
        assert not [time for time in times if sleep_start <= time <= sleep_end]
        inside = [time for time in times if active_start <= time <= active_end]
        assert len(inside) == bist_current.WINDOW_CYCLES // 2
        assert all(later - earlier == pytest.approx(2 * period) for earlier, later in zip(inside, inside[1:]))
    clock = next(line for line in lines if line.startswith("vclk "))
    rises = [float(time) for time in re.findall(r"([\d.]+)n \{0\*vdd\} [\d.]+n \{1\*vdd\}", clock)]
    assert rises[:2] == [bist_current.FIRST_RISE, bist_current.FIRST_RISE + period]


def test_current_needs_the_controller_ports_and_kit_cells():
    netlist = convert_case()[0]
    check_ports(netlist)
    with pytest.raises(SimulationError):
        check_ports(netlist.replace("TD TWE", "TWE TD"))
    assert ".subckt sky130_fd_sc_hd__buf_2" in kit_subcircuits(netlist, read("bist_flow_kit.spice"))
    with pytest.raises(SimulationError):
        kit_subcircuits(netlist, read("bist_flow_kit.spice").replace("sky130_fd_sc_hd__decap_3", "decap"))
