# ----------------------------------------------------------------------------
# test_wire_caps.py   Known answers for the wire capacitance table
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wire_caps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wire_caps"
SCHEMATIC = CASES / "top.spice"
NETS = ("vg", "ia")


def table(folder, nets=NETS):
    return wire_caps.wire_caps(folder, SCHEMATIC, nets)


def copy_good(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES / "good", folder)
    return folder


# ============================================================================
# Known answers
# ============================================================================

def test_each_net_sums_every_capacitor_on_it_in_the_macro_and_in_the_blocks():
    result = table(CASES / "good")
    # vg: 10 + 2 in the macro, 3 in left and 4 + 0.5 on right's g
    assert result["vg"] == pytest.approx((12.0, 7.5, 4.5))
    # ia: 2 + 5 in the macro, 1 in left and 1.5 + 0.5 on right's d
    assert result["ia"] == pytest.approx((7.0, 3.0, 4.0))


def test_the_block_ports_are_read_in_the_order_of_their_own_subcircuit(tmp_path):
    # right's ports written as d g: its 4 fF now lands on ia, not vg
    folder = copy_good(tmp_path)
    right = (folder / "right.spice").read_text().replace(".subckt right g d vss", ".subckt right d g vss")
    (folder / "right.spice").write_text(right)
    result = table(folder)
    assert result["vg"] == pytest.approx((12.0, 5.0, 7.0))
    assert result["ia"] == pytest.approx((7.0, 5.5, 1.5))


def test_the_table_names_its_commit_and_gives_one_row_a_net():
    text = wire_caps.rst(table(CASES / "good"), "abc1234")
    assert "commit abc1234" in text
    assert "   * - vg\n     - 12.0\n     - 7.5\n     - 4.5\n" in text
    assert "   * - ia\n     - 7.0\n     - 3.0\n     - 4.0\n" in text


def test_the_command_prints_the_table_and_fails_on_a_missing_net(tmp_path):
    command = [sys.executable, str(ROOT / "layout" / "wire_caps.py")]
    folder = copy_good(tmp_path)
    for name in wire_caps.NETS:
        with open(folder / "top.spice", "a") as handle:
            handle.write(f"C{name} {name} vss 1f\n")
    # the Cx lines fall after .ends, so the macro's netlist is refused
    run = subprocess.run(command + [str(folder), str(SCHEMATIC), "abc1234"], capture_output=True, text=True)
    assert run.returncode != 0 and "outside the subcircuit" in run.stderr

    run = subprocess.run(command + [str(CASES / "good"), str(SCHEMATIC), "abc1234"], capture_output=True, text=True)
    assert run.returncode != 0 and "top: no capacitance on vcas" in run.stderr


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_a_net_missing_from_the_macro_fails():
    with pytest.raises(wire_caps.NetlistError, match="no capacitance on vcas"):
        table(CASES / "good", ("vg", "vcas"))


def test_a_garbled_capacitance_fails():
    with pytest.raises(wire_caps.NetlistError, match="not a number"):
        table(CASES / "garbled")


def test_a_missing_block_extraction_fails():
    with pytest.raises(wire_caps.NetlistError, match="right"):
        table(CASES / "missing_block")


def test_a_capacitor_line_of_the_wrong_length_fails(tmp_path):
    folder = copy_good(tmp_path)
    top = (folder / "top.spice").read_text().replace("Cw3 vdd vss 100f", "Cw3 vdd 100f")
    (folder / "top.spice").write_text(top)
    with pytest.raises(wire_caps.NetlistError, match="3 fields"):
        table(folder)


def test_a_block_port_without_capacitance_fails(tmp_path):
    folder = copy_good(tmp_path)
    left = (folder / "left.spice").read_text().replace("Cw1 ia vss 1f\n", "")
    (folder / "left.spice").write_text(left)
    with pytest.raises(wire_caps.NetlistError, match="left: no capacitance on its port ia"):
        table(folder)


def test_a_net_inside_one_block_is_no_wire_between_blocks():
    with pytest.raises(wire_caps.NetlistError, match="vg joins 1 block"):
        wire_caps.wire_caps(CASES / "good", CASES / "one_block.spice", ("vg",))
