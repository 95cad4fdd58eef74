"""Tests for scripts/netlist_spice.py."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "netlist_spice.py"
KIT = CASES / "netlist_spice_kit.spice"

specification = importlib.util.spec_from_file_location("netlist_spice", SCRIPT)
netlist_spice = importlib.util.module_from_spec(specification)
specification.loader.exec_module(netlist_spice)


def run(netlist, output, kit=KIT):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--kit", str(kit), "-o", str(output)],
        capture_output=True, text=True)


def test_small_netlist_known_answer(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "netlist_spice_small.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "netlist_spice_small.spice").read_text()


def test_pin_order_comes_from_kit(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT.read_text().replace("sg13g2_inv_1 Y A VDD VSS", "sg13g2_inv_1 A VSS Y VDD"))
    text = netlist_spice.convert(CASES / "netlist_spice_small.v", kit)
    assert "X_2_ _0_ vss y vdd sg13g2_inv_1" in text.splitlines()


def test_missing_cell_fails(tmp_path):
    result = run(CASES / "netlist_spice_missing_cell.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "sg13g2_inv_3" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_line_fails(tmp_path):
    result = run(CASES / "netlist_spice_garbled.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "netlist_spice_garbled.v:19" in result.stderr


def test_unconnected_pin_fails(tmp_path):
    result = run(CASES / "netlist_spice_open_pin.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "pin 'D' of '_4_'" in result.stderr


def test_shorted_ports_fail(tmp_path):
    netlist = tmp_path / "short.v"
    netlist.write_text((CASES / "netlist_spice_small.v").read_text()
                       .replace("assign q[0] = \\x[0] ;", "assign q[0] = y;"))
    result = run(netlist, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "shorted" in result.stderr


def test_kit_pin_order_is_read():
    kit = Path(os.environ["PDK_ROOT"]) / netlist_spice.KIT_SPICE
    cells = netlist_spice.read_kit_pins(kit)
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert all(pins[-2:] == ["VDD", "VSS"] for pins in cells.values())
