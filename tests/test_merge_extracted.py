import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_extracted", ROOT / "tools" / "merge_extracted.py")
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)


def merged(text):
    header, devices, capacitors, ends, counts = merge_extracted.merge(text)
    return devices, capacitors, counts


def junctions(device):
    # area and perimeter on each net, whichever way round the device was written
    drain, _, source, _ = device["nets"]
    params = device["params"]
    count = params.get("m", 1)
    return {drain: (params["ad"] * count, params["pd"] * count), source: (params["as"] * count, params["ps"] * count)}


def footer(devices):
    found = [device for device in devices if device["nets"][1] == "G"]
    assert len(found) == 1
    return found[0]


def test_known_answer():
    devices, capacitors, counts = merged((CASES / "merge_fingers.spice").read_text())
    assert counts == {"read": 10, "dropped": 2, "written": 5}
    assert len(capacitors) == 3

    device = footer(devices)
    assert device["params"]["m"] == 3 and device["params"]["mult"] == 3
    assert device["params"]["w"] == 2 and device["params"]["l"] == 0.15
    assert device["nets"] == ("VG", "G", "VSS", "VSS")
    assert device["params"]["ad"] == pytest.approx(0.3)
    assert device["params"]["as"] == pytest.approx(0.4)
    assert device["params"]["ps"] == pytest.approx(9.2 / 3)

    pull_up = [device for device in devices if device["model"].endswith("pfet_01v8_hvt")]
    assert len(pull_up) == 1 and pull_up[0]["params"]["m"] == 2
    assert junctions(pull_up[0])["VDD"][0] == pytest.approx(0.8)


def test_lengths_kept_apart_and_signal_dummy_kept():
    devices, _, _ = merged((CASES / "merge_fingers.spice").read_text())
    pull_downs = [device for device in devices if device["nets"] == ("Y", "A", "VSS", "VSS")]
    assert sorted(device["params"]["l"] for device in pull_downs) == [0.15, 0.3]
    assert all("m" not in device["params"] for device in pull_downs)
    assert any(device["nets"] == ("Y", "Y", "Y", "VSS") for device in devices)
    assert not any(set(device["nets"]) in ({"VSS"}, {"VDD"}) for device in devices)


@pytest.mark.parametrize("order", [[0, 1, 2], [1, 2, 0], [2, 1, 0]])
def test_fingers_in_either_orientation(order):
    lines = (CASES / "merge_fingers.spice").read_text().splitlines()
    fingers = [line for line in lines if line.split()[0] in ("X0", "X1", "X2")]
    rest = [line for line in lines if line not in fingers]
    text = "\n".join(rest[:2] + [fingers[index] for index in order] + rest[2:])
    device = footer(merged(text)[0])
    assert device["params"]["m"] == 3
    areas = junctions(device)
    assert areas["VG"][0] == pytest.approx(0.9) and areas["VSS"][0] == pytest.approx(1.2)
    assert areas["VG"][1] == pytest.approx(6.9) and areas["VSS"][1] == pytest.approx(9.2)


def test_garbled_line_fails():
    with pytest.raises(merge_extracted.MergeError, match="line 4"):
        merge_extracted.merge((CASES / "merge_garbled.spice").read_text())


@pytest.mark.parametrize("text", [
    "",
    ".subckt block A VSS\nX0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    ".subckt block A VSS\nR0 A VSS 10\n.ends block\n",
    ".subckt block A VSS\nX0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends block\n",
    ".subckt block A VSS\nX0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.ends block\n",
])
def test_incomplete_or_unknown_input_fails(text):
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge(text)


def test_command_writes_netlist(tmp_path):
    output = tmp_path / "block.spice"
    merge_extracted.main([str(CASES / "merge_fingers.spice"), str(output)])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* typed out by tools/merge_extracted.py")
    assert sum(line.startswith("X") for line in lines) == 5
    assert lines[-1] == ".ends block"


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        merge_extracted.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert raised.value.code
