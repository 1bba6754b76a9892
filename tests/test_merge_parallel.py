"""Tests of the merge of a drawn cell's parallel fingers"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "merge_parallel")
SCRIPT = os.path.join(HERE, "..", "extract", "merge_parallel.py")
sys.path.insert(0, os.path.join(HERE, "..", "extract"))
import merge_parallel  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    """Each device line of a merged netlist, as its name and fields."""
    out = {}
    for line in text.splitlines():
        if line and line[0] in "XC":
            tokens = line.split()
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            nets = [t for t in tokens[1:] if "=" not in t]
            out[tokens[0]] = (nets, params)
    return out


def test_three_fingers_merge_with_their_diffusion_on_each_net():
    print("three fingers, one flipped, become one device of m=3")
    text = merge_parallel.merged_netlist(read("fingers.flat.spice"), read("fingers.schematic.spice"), "fingers")
    found = devices(text)
    nets, params = found["X0"]
    assert nets == ["out", "g", "tail_", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert params["m"] == "3" and params["mult"] == "3"
    # Drain (out): 0.5 + 0.75 (X1's source) + 0.5; source (tail): 1 + 0.25 + 0.5; per finger
    assert float(params["ad"]) == pytest.approx(1.75 / 3)
    assert float(params["as"]) == pytest.approx(1.75 / 3)
    assert float(params["pd"]) == pytest.approx(10.5 / 3)
    assert float(params["ps"]) == pytest.approx(10.5 / 3)
    assert params["w"] == "2" and params["l"] == "0.5"
    assert "X1" not in found and "X2" not in found


def test_other_width_and_other_gate_stay_apart():
    print("a finger of another width or gate is not merged")
    found = devices(merge_parallel.merged_netlist(read("fingers.flat.spice"), read("fingers.schematic.spice"), "fingers"))
    assert found["X3"][1]["w"] == "4" and "m" not in found["X3"][1]
    assert found["X4"][0][1] == "h" and "m" not in found["X4"][1]


def test_capacitors_kept_and_ports_in_schematic_order():
    print("parasitics and MIM kept, ports from the schematic")
    text = merge_parallel.merged_netlist(read("fingers.flat.spice"), read("fingers.schematic.spice"), "fingers")
    found = devices(text)
    assert found["C0"][0] == ["out", "VSS", "1.5f"] and found["C0"][1] == {}
    assert found["C1"][0] == ["tail_", "VSS", "0.25f"]
    assert found["X5"][0][:2] == ["out", "VSS"]
    assert ".subckt fingers VSS out VDD g h" in text
    assert text.rstrip().endswith(".ends fingers")
    assert "3 transistor fingers merged" not in text
    assert "5 transistor fingers merged into 3 devices" in text


def test_port_without_a_net_fails():
    schematic = read("fingers.schematic.spice").replace("g h", "g h EN")
    with pytest.raises(merge_parallel.NetlistError, match="EN"):
        merge_parallel.merged_netlist(read("fingers.flat.spice"), schematic, "fingers")


def test_missing_cell_fails():
    with pytest.raises(merge_parallel.NetlistError, match="no subcircuit"):
        merge_parallel.merged_netlist(read("fingers.flat.spice"), read("fingers.schematic.spice"), "other")


def test_garbled_transistor_fails():
    garbled = read("fingers.flat.spice").replace("w=4 l=0.5", "w=four l=0.5")
    with pytest.raises(merge_parallel.NetlistError, match="no number"):
        merge_parallel.merged_netlist(garbled, read("fingers.schematic.spice"), "fingers")
    short = read("fingers.flat.spice").replace("X4 out h tail# VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5", "X4 out h sky130_fd_pr__pfet_01v8")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merged_netlist(short, read("fingers.schematic.spice"), "fingers")


def test_multiplied_device_fails():
    multiplied = read("fingers.flat.spice").replace("w=4 l=0.5", "w=4 l=0.5 m=2")
    with pytest.raises(merge_parallel.NetlistError, match="already multiplied"):
        merge_parallel.merged_netlist(multiplied, read("fingers.schematic.spice"), "fingers")


def test_command_fails_on_empty_and_missing_input(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    schematic = os.path.join(CASES, "fingers.schematic.spice")
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, "fingers", str(empty), schematic, str(out)], capture_output=True, text=True)
    assert result.returncode == 1 and "empty" in result.stderr and not out.exists()
    result = subprocess.run([sys.executable, SCRIPT, "fingers", str(tmp_path / "none.spice"), schematic, str(out)], capture_output=True, text=True)
    assert result.returncode == 1 and not out.exists()
    result = subprocess.run([sys.executable, SCRIPT, "fingers", os.path.join(CASES, "fingers.flat.spice"), schematic, str(out)], capture_output=True, text=True)
    assert result.returncode == 0 and out.read_text().startswith("* fingers, extracted by Magic")


def test_net_that_only_capacitors_touch_gets_a_resistor():
    print("shield touches only C2 and C3, so it is tied to ground through 1e15 ohm; out is not")
    text = merge_parallel.merged_netlist(read("fingers.flat.spice"), read("fingers.schematic.spice"), "fingers")
    ties = [line.split() for line in text.splitlines() if line.startswith("Rfloat")]
    assert ties == [["Rfloat0", "shield_", "0", "1e+15"]]
