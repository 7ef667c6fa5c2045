import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_pass.py"
CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("merge_pass", SCRIPT)
merge_pass = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_pass)


def parsed(text):
    """Resistors, the device's nodes and sizes, and capacitors of a merged netlist."""
    resistors, capacitors, device = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] == "R":
            resistors[(words[1], words[2])] = float(words[3])
        elif words[0][0] == "C":
            capacitors.append((words[1], words[2], float(words[3])))
        elif words[0][0] == "X":
            assert device is None, "more than one device"
            sizes = dict(word.split("=") for word in words[6:])
            device = (words[1:5], words[5], {key: float(value) for key, value in sizes.items()})
    return resistors, device, capacitors


def merged(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return parsed(merge_pass.merge(path)[0])


def reorder_devices(text):
    lines = text.replace("\n+", " ").splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = iter(line for line in lines if not line.startswith("X"))
    reversed_devices = iter(reversed(devices))
    return "\n".join(next(reversed_devices) if line.startswith("X") else next(others) for line in lines) + "\n"


# fingers joined straight to the ports, as a "c" extraction gives them

@pytest.mark.parametrize("order", ["as extracted", "reversed"])
def test_sizes_sum_on_the_drain_and_source_sides(tmp_path, order):
    text = (CASES / "pass_fingers.spice").read_text()
    if order == "reversed":
        text = reorder_devices(text)
    resistors, (nodes, model, sizes), capacitors = merged(tmp_path, text)

    assert resistors == {}
    assert nodes == ["vout", "pg", "vin", "vw"]
    assert model == "sky130_fd_pr__pfet_g5v0d10v5"
    # X1 is extracted with its drain on vin, so its as and ps count on the drain side
    assert sizes == pytest.approx({"w": 35, "l": 0.5, "nf": 3, "ad": 20, "as": 21, "pd": 46, "ps": 47}, rel=1e-6)
    assert sorted(capacitors) == sorted([("vin", "vout", 1e-15), ("pg", "vss", 2e-15)])


# a ladder on vin: 1 ohm to the first finger, two 4 ohm in parallel to the second, 4 ohm to the third
# With a third of an ampere into each finger the mean voltage is R1 + 4 R2 / 9 + R3 / 9.

@pytest.mark.parametrize("first, last, expected", [(1, 4, 1 + 8 / 9 + 4 / 9), (4, 1, 4 + 8 / 9 + 1 / 9)])
def test_ladder_lumps_to_its_known_value(tmp_path, first, last, expected):
    text = (CASES / "pass_ladder.spice").read_text()
    text = text.replace("R0 vin vin__n1 1\n", f"R0 vin vin__n1 {first}\n")
    text = text.replace("R3 vin__n2 vin__n3 4\n", f"R3 vin__n2 vin__n3 {last}\n")
    resistors, (nodes, _, sizes), capacitors = merged(tmp_path, text)

    assert resistors == pytest.approx({
        ("vin", "vin_device"): expected,
        ("vout", "vout_device"): 0.5,
        ("vw", "vw_device"): 3.0,
    }, rel=1e-6)
    assert nodes == ["vout_device", "pg", "vin_device", "vw_device"]
    assert sizes["w"] == pytest.approx(60)
    assert sizes["nf"] == 3
    assert sorted(capacitors) == sorted([
        ("vin_device", "vout_device", 1e-15),
        ("vin_device", "vss", 2e-15),
        ("pg", "vout_device", 4e-15),
    ])


def test_ladder_order_of_devices_does_not_matter(tmp_path):
    text = (CASES / "pass_ladder.spice").read_text()
    forward = merged(tmp_path, text)
    backward = merged(tmp_path, reorder_devices(text))
    assert forward[0] == pytest.approx(backward[0], rel=1e-9)
    assert forward[1] == backward[1]


def test_command_writes_the_netlist(tmp_path):
    target = tmp_path / "out" / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "pass_ladder.spice"), str(target)],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert "lumped" in target.read_text()
    assert ".subckt swaytrack_pass vin pg vout vw vss" in target.read_text()


# inputs that must be refused

@pytest.mark.parametrize("case, message", [
    ("pass_no_device.spice", "no sky130_fd_pr__pfet_g5v0d10v5"),
    ("pass_unparsed.spice", "isn't a device, resistor or capacitor"),
    ("pass_other_model.spice", "is a sky130_fd_pr__nfet_g5v0d10v5"),
    ("pass_garbled.spice", "is not a number"),
    ("pass_truncated.spice", "no complete .subckt"),
    ("pass_floating.spice", "neither a port nor on a port's resistors"),
])
def test_bad_input_fails(tmp_path, case, message):
    with pytest.raises(merge_pass.MergeError, match=message):
        merge_pass.merge(CASES / case)

    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
