import subprocess
import sys
from pathlib import Path

import pytest

from coquill.seqnet import NetlistError, convert, read_liberty_directions, read_subckt_pins, read_verilog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "seq"
CELLS = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__dfrtp_1",
         "sky130_fd_sc_hd__conb_1"]


def convert_case(name, ports=None):
    module = read_verilog((CASES / name).read_text(), name)["top"]
    pins = read_subckt_pins(CASES / "cells.spice")
    directions = read_liberty_directions(CASES / "cells.lib", set(CELLS))
    return convert(module, pins, directions, ports)


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_good_netlist():
    assert convert_case("good.v") == (CASES / "good.spice").read_text()


def test_kit_order_in_both_orders():
    text = convert_case("good.v")
    # _1_ lists its pins in Liberty order and _2_ in subcircuit order, and
    # both come out in the subcircuit order A0 A1 S, not X S A1 A0.
    assert instance_line(text, "X_1_").split()[1:] == ["vss", "a", "state_1", "vss", "vss", "vdd", "vdd", "_0_",
                                                        "sky130_fd_sc_hd__mux2_1"]
    assert instance_line(text, "X_2_").split()[1:] == ["q", "one", "a", "vss", "vss", "vdd", "vdd", "y",
                                                        "sky130_fd_sc_hd__mux2_1"]


def test_reader_orders():
    pins = read_subckt_pins(CASES / "cells.spice")
    assert pins["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
    directions = read_liberty_directions(CASES / "cells.lib", set(CELLS))
    assert list(directions["sky130_fd_sc_hd__mux2_1"]) == ["X", "S", "A1", "A0"]
    assert directions["sky130_fd_sc_hd__nand2_1"] == {"Y": "output", "B": "input", "A": "input"}


def test_port_order_checked():
    assert convert_case("good.v", ["clk", "rst_n", "a", "y", "q"]).startswith(".subckt top clk rst_n a y q vdd vss")
    with pytest.raises(NetlistError, match="expected clk a rst_n y q"):
        convert_case("good.v", ["clk", "a", "rst_n", "y", "q"])


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.v", "unknown cell"),
    ("missing_pin.v", "pin B is not connected"),
    ("extra_pin.v", "has no pin C"),
    ("missing_comma.v", "expected ','"),
    ("unparsable.v", "cannot parse '@"),
    ("port_alias.v", "one net"),
    ("bus_pin.v", "takes 2 bits"),
    ("undefined_constant.v", "undefined constant"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(NetlistError, match=message):
        convert_case(name)


def test_cell_missing_from_liberty():
    module = read_verilog((CASES / "good.v").read_text())["top"]
    pins = read_subckt_pins(CASES / "cells.spice")
    directions = read_liberty_directions(CASES / "cells.lib", {"sky130_fd_sc_hd__nand2_1"})
    with pytest.raises(NetlistError, match="missing from the Liberty"):
        convert(module, pins, directions)


def run_script(tmp_path, netlist):
    output = tmp_path / "top.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "seq_spice.py"), str(CASES / netlist), "--top", "top",
         "--cells", str(CASES / "cells.spice"), "--liberty", str(CASES / "cells.lib"), "-o", str(output)],
        capture_output=True, text=True)
    return result, output


def test_script_writes_subcircuit(tmp_path):
    result, output = run_script(tmp_path, "good.v")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "good.spice").read_text()


def test_script_fails_clearly(tmp_path):
    result, output = run_script(tmp_path, "unknown_cell.v")
    assert result.returncode != 0
    assert "unknown cell" in result.stderr
    assert not output.exists()
