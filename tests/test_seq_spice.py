import subprocess
import sys
from pathlib import Path

import pytest

from coquill.seqnet import (NetlistError, convert, read_cells, read_liberty_directions, read_models,
                            read_subckt_pins, read_verilog)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "seq"
CELLS = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__dfrtp_1",
         "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1",
         "sky130_fd_sc_hd__clkinv_1"]


def convert_case(name, ports=None):
    module = read_verilog((CASES / name).read_text(), name)["top"]
    cells = read_cells(CASES / "cells.spice")
    models = read_models(CASES / "models.spice")
    directions = read_liberty_directions(CASES / "cells.lib", set(CELLS))
    return convert(module, cells, directions, models, ports)


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def subckt_of(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(f".ends {name}", start) + 1]


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_good_netlist():
    assert convert_case("good.v") == (CASES / "good.spice").read_text()


def test_kit_order_in_both_orders():
    text = convert_case("good.v")
    # _1_ lists its pins in Liberty order and _2_ in subcircuit order, and
    # both come out in the subcircuit order A0 A1 S, not X S A1 A0.
    assert line_of(text, "X_1_").split()[1:] == ["vss", "a", "state_1", "vss", "vss", "vdd", "vdd", "_0_",
                                                 "coquill_sc_mux2_1"]
    assert line_of(text, "X_2_").split()[1:] == ["q", "one", "a", "vss", "vss", "vdd", "vdd", "y",
                                                 "coquill_sc_mux2_1"]


def test_reader_orders():
    pins = read_subckt_pins(CASES / "cells.spice")
    assert pins["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
    directions = read_liberty_directions(CASES / "cells.lib", set(CELLS))
    assert list(directions["sky130_fd_sc_hd__mux2_1"]) == ["X", "S", "A1", "A0"]
    assert directions["sky130_fd_sc_hd__nand2_1"] == {"Y": "output", "B": "input", "A": "input"}


def test_port_order_checked():
    assert ".subckt top clk rst_n a y q vdd vss\n" in convert_case("good.v", ["clk", "rst_n", "a", "y", "q"])
    with pytest.raises(NetlistError, match="expected clk a rst_n y q"):
        convert_case("good.v", ["clk", "a", "rst_n", "y", "q"])


# CELL COPIES

def test_cells_renamed_and_copied_once():
    text = convert_case("good.v")
    assert "sky130_fd_sc_hd__" not in text
    for cell in ("nand2_1", "mux2_1", "dfrtp_1", "conb_1"):
        assert text.count(f".subckt coquill_sc_{cell} ") == 1
    assert ".subckt coquill_sc_inv_1 " not in text


@pytest.mark.parametrize("device, width, length, area, perimeter", [
    ("X0", "0.42", "0.15", "0.1218", "1.42"),
    ("X1", "0.64", "0.15", "0.1856", "1.86"),
    ("X2", "0.36", "0.15", "0.1044", "1.3"),
    ("X4", "0.65", "0.15", "0.1885", "1.88"),
    ("X5", "1", "0.15", "0.29", "2.58"),
])
def test_junction_areas(device, width, length, area, perimeter):
    body = subckt_of(convert_case("good.v"), "coquill_sc_mux2_1")
    found = parameters(next(line for line in body if line.startswith(device + " ")))
    assert found == {"w": width, "l": length, "ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def test_continued_device_line():
    body = subckt_of(convert_case("good.v"), "coquill_sc_mux2_1")
    assert "X2 a_m# S A1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in body[3]


def test_resistor_cell_kept():
    body = subckt_of(convert_case("good.v"), "coquill_sc_conb_1")
    assert body == [".subckt coquill_sc_conb_1 VGND VNB VPB VPWR HI LO",
                    "XR0 VGND LO sky130_fd_pr__res_generic_po w=500000u l=50000u",
                    "XR1 HI VPWR sky130_fd_pr__res_generic_po w=500000u l=50000u",
                    ".ends coquill_sc_conb_1"]


def test_internal_wire_loads():
    body = subckt_of(convert_case("good.v"), "coquill_sc_nand2_1")
    assert [line for line in body if line.startswith("cwire_")] == ["cwire_a_n1 a_n1# VGND 0.2f"]
    body = subckt_of(convert_case("good.v"), "coquill_sc_mux2_1")
    assert [line.split()[1] for line in body if line.startswith("cwire_")] == ["a_sb#", "a_m#"]


def test_net_wire_loads():
    text = convert_case("good.v")
    # a reaches _1_, _2_ and _3_, and q reaches _2_, _3_ and the flip-flop
    assert line_of(text, "cwire_a") == "cwire_a a vss 2.5f"
    assert line_of(text, "cwire_q") == "cwire_q q vss 2.5f"
    assert line_of(text, "cwire_one") == "cwire_one one vss 2f"
    assert line_of(text, "cwire_y") == "cwire_y y vss 1.5f"
    assert "_4__LO_open vss" not in text
    assert "cwire_vss" not in text and "cwire_vdd" not in text


def test_kit_models_followed():
    models = read_models(CASES / "models.spice")
    assert models == {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__special_nfet_01v8": 4,
                      "sky130_fd_pr__pfet_01v8_hvt": 4, "sky130_fd_pr__res_generic_po": 2}


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.v", "unknown cell"),
    ("missing_pin.v", "pin B is not connected"),
    ("extra_pin.v", "has no pin C"),
    ("missing_comma.v", "expected ','"),
    ("unparsable.v", "cannot parse '@"),
    ("port_alias.v", "one net"),
    ("bus_pin.v", "takes 2 bits"),
    ("undefined_constant.v", "undefined constant"),
    ("garbled_cell.v", r"cell sky130_fd_sc_hd__inv_1 .*X0 has 3 nodes, model sky130_fd_pr__nfet_01v8 has 4"),
    ("unknown_model.v", r"cell sky130_fd_sc_hd__buf_1 .*model sky130_fd_pr__pfet_01v8_lvt is not in the kit"),
    ("plain_size.v", r"cell sky130_fd_sc_hd__clkinv_1 .*size '0.42' is not a number with the kit's u suffix"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(NetlistError, match=message):
        convert_case(name)


def test_cell_missing_from_liberty():
    module = read_verilog((CASES / "good.v").read_text())["top"]
    cells = read_cells(CASES / "cells.spice")
    directions = read_liberty_directions(CASES / "cells.lib", {"sky130_fd_sc_hd__nand2_1"})
    with pytest.raises(NetlistError, match="missing from the Liberty"):
        convert(module, cells, directions, read_models(CASES / "models.spice"))


def test_missing_model_file(tmp_path):
    library = tmp_path / "models.spice"
    library.write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(NetlistError, match="missing.spice does not exist"):
        read_models(library)


# SCRIPT

def run_script(tmp_path, netlist):
    output = tmp_path / "top.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "seq_spice.py"), str(CASES / netlist), "--top", "top",
         "--cells", str(CASES / "cells.spice"), "--models", str(CASES / "models.spice"),
         "--liberty", str(CASES / "cells.lib"), "-o", str(output)],
        capture_output=True, text=True)
    return result, output


def test_script_writes_subcircuit(tmp_path):
    result, output = run_script(tmp_path, "good.v")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "good.spice").read_text()


@pytest.mark.parametrize("netlist, message", [
    ("unknown_cell.v", "unknown cell"),
    ("garbled_cell.v", "has 3 nodes"),
])
def test_script_fails_clearly(tmp_path, netlist, message):
    result, output = run_script(tmp_path, netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
