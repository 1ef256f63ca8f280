import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rotor_lines():
    text = (ROOT / "spice/rotor.spice").read_text()
    body = text[text.index("\n") + 1:text.index(".ends rotor")]
    body = body.replace("vss", "0")
    body = body.replace("xclock vdd railr railr railr railr 0", "xclock vdd_out rail_rx rail_seq rail_gate rail_drv 0")
    body = body.replace("railc 0 q0 q1 q2 q3 fb comp_array", "rail_array 0 q0 q1 q2 q3 fb comp_array")
    return [line for line in body.splitlines() if re.match(r"[xc]\w* ", line)]


def test_split_supply_carries_the_macro_netlist():
    # the split-supply bench writes the macro out at its own level; it must be the same netlist
    bench = (ROOT / "bench/split_supply.sp").read_text().splitlines()
    missing = [line for line in rotor_lines() if line not in bench]
    assert not missing, f"bench/split_supply.sp differs from spice/rotor.spice at: {missing}"


def test_rotor_lines_are_found():
    lines = rotor_lines()
    assert any(line.startswith("xclock ") for line in lines)
    assert any(line.startswith("xarray ") for line in lines)
