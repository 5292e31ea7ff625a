# ------------------------------------------------------------------------
# test_wirecap.py     Tests of the schematic wire loads from extraction
# ------------------------------------------------------------------------

import os
import subprocess
import sys
from collections import defaultdict

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL  = os.path.join(ROOT, "tools", "wirecap.py")
CASES = os.path.join(ROOT, "tests", "cases", "wirecap")

sys.path.insert(0, os.path.join(ROOT, "tools"))

from wirecap import read, schematic_loads  # noqa: E402


def loads(name, spurious):
    units = defaultdict(int)
    total, pair = read(os.path.join(CASES, name), units)
    return dict(schematic_loads(pair, units, spurious))


def test_units_counted_per_pair_either_way_round():
    units = defaultdict(int)
    read(os.path.join(CASES, "quad.spice"), units)
    assert units[frozenset(("si_p", "si_n"))] == 2
    assert units[frozenset(("si_p", "q_n"))] == 1


def test_spurious_part_taken_once_a_unit():
    values = loads("quad.spice", 0.5)
    assert values["cw_s"] == pytest.approx(3.2 - 2 * 0.5)
    assert values["cw_crossed_n"] == pytest.approx(2.5 - 0.5)
    assert values["cw_s_p"] == pytest.approx(10.0)
    assert values["cw_d_p"] == pytest.approx(5.0)


def test_no_spurious_part_leaves_the_extraction():
    values = loads("quad.spice", 0.0)
    assert values["cw_s"] == pytest.approx(3.2)
    assert values["plate_fringe_ff 0"] == pytest.approx(1.1)


def test_plate_loads():
    values = loads("quad.spice", 0.5)
    # vss and the trim line, not the other plates or the timing nodes
    assert values["plate_vss_a_ff 0"] == pytest.approx(1.25)
    assert values["plate_vss_b_ff 0"] == pytest.approx(0.3)
    assert values["plate_fringe_ff 0"] == pytest.approx((0.5 + 0.7) / 2)
    assert values["plate_link_ff 0"] == pytest.approx(0.7)
    assert values["plate_cross_ff 0"] == pytest.approx((0.4 + 0.2) / 2)


def test_spurious_part_above_the_coupling_fails():
    with pytest.raises(ValueError, match="below zero"):
        loads("quad.spice", 2.0)


def test_missing_bank_bit_fails():
    with pytest.raises(ValueError, match="bank bit 4"):
        loads("no_bit4.spice", 0.5)


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError):
        loads("garbled.spice", 0.5)


def test_command_prints_the_lists():
    out = subprocess.run([sys.executable, TOOL, "--schematic", "0.5", os.path.join(CASES, "quad.spice")],
                         capture_output=True, text=True, check=True).stdout
    assert "cw_s            2.2f" in out
    assert "set plate_link_ff    {0.70 0.00 0.00 0.00 0.00}" in out


def test_command_fails_on_a_missing_netlist():
    run = subprocess.run([sys.executable, TOOL, "--schematic", "0.5", os.path.join(CASES, "no_such.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
