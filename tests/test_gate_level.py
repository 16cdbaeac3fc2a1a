# ----------------------------------------------------------------------------
# test_gate_level.py  Netlist reading and cell copies of the gate-level run
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import gate_level  # noqa: E402
from gate_level import GateLevelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gate_level"
KIT   = CASES / "kit"


# ---------------------------------------------------------------- netlist
def test_netlist_ports_and_cells():
    ports, cells = gate_level.read_netlist(CASES / "netlist_ok.v")
    assert ports == gate_level.PORTS
    assert cells == {"INVx1_ASAP7_75t_L": 1, "INVx1_ASAP7_75t_R": 1, "AND2x2_ASAP7_75t_R": 1,
                     "DFFHQx4_ASAP7_75t_R": 1}


def test_ports_are_those_of_the_rtl():
    text = (ROOT / "rtl" / "tx_logic.sv").read_text()
    header = text[text.index("module tx_logic"):text.index(");")]
    ports = {}
    for direction, msb, lsb, name in re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)",
                                                header):
        ports[name] = (direction, int(msb) - int(lsb) + 1 if msb else 1)
    assert ports == gate_level.PORTS


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateLevelError, match="no netlist"):
        gate_level.read_netlist(tmp_path / "6_final.v")


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text("// nothing\n")
    with pytest.raises(GateLevelError, match="empty"):
        gate_level.read_netlist(path)


def test_netlist_cut_short_fails():
    with pytest.raises(GateLevelError, match="cut short"):
        gate_level.read_netlist(CASES / "netlist_cut.v")


def test_garbled_statement_fails():
    with pytest.raises(GateLevelError, match="neither a declaration nor a cell"):
        gate_level.read_netlist(CASES / "netlist_garbled.v")


def test_cell_of_another_kit_fails():
    with pytest.raises(GateLevelError, match="INVx1_nokit is not an ASAP7"):
        gate_level.read_netlist(CASES / "netlist_nokit.v")


def test_narrow_port_fails():
    with pytest.raises(GateLevelError, match="ports differ"):
        gate_level.read_netlist(CASES / "netlist_narrow_port.v")


def test_other_top_module_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text((CASES / "netlist_ok.v").read_text().replace("module tx_logic", "module tx_lane"))
    with pytest.raises(GateLevelError, match="does not begin with module tx_logic"):
        gate_level.read_netlist(path)


def test_second_module_fails(tmp_path):
    path = tmp_path / "6_final.v"
    text = (CASES / "netlist_ok.v").read_text()
    path.write_text(text.replace("endmodule", "endmodule\nmodule spare (a);\n input a;\nendmodule"))
    with pytest.raises(GateLevelError, match="more than the one module"):
        gate_level.read_netlist(path)


# ---------------------------------------------------------------- LVT copies
def test_lvt_copy_renames_only_the_cells_used():
    _, modules = gate_level.kit_models(KIT)
    assert sorted(modules) == ["AND2x2", "DFFHQx4", "INVx1"]
    text, types = gate_level.lvt_models({"INVx1_ASAP7_75t_L": 2, "AND2x2_ASAP7_75t_R": 1}, modules)
    assert types == 1
    assert re.findall(r"^module (\w+)", text, re.M) == ["INVx1_ASAP7_75t_L"]
    assert "not (Y, A);" in text


def test_cell_without_model_fails():
    _, modules = gate_level.kit_models(KIT)
    with pytest.raises(GateLevelError, match="no RVT model of NOR2x1_ASAP7_75t_L"):
        gate_level.lvt_models({"NOR2x1_ASAP7_75t_L": 1}, modules)


def test_folder_without_models_fails(tmp_path):
    with pytest.raises(GateLevelError, match="no RVT cell models"):
        gate_level.kit_models(tmp_path)


# ---------------------------------------------------------------- Icarus
def test_netlist_compiles_with_kit_and_copies(tmp_path):
    _, cells = gate_level.read_netlist(CASES / "netlist_ok.v")
    files, modules = gate_level.kit_models(KIT)
    copies = tmp_path / "cells_lvt.v"
    copies.write_text(gate_level.lvt_models(cells, modules)[0])
    image = gate_level.compile_image("tx_logic", [CASES / "netlist_ok.v", *files, copies], tmp_path,
                                     "netlist", (str(KIT),))
    assert image.is_file()


def test_netlist_without_copies_fails(tmp_path):
    files, _ = gate_level.kit_models(KIT)
    with pytest.raises(GateLevelError, match="INVx1_ASAP7_75t_L"):
        gate_level.compile_image("tx_logic", [CASES / "netlist_ok.v", *files], tmp_path, "netlist",
                                 (str(KIT),))


def test_kit_note_outside_the_kit_fails(tmp_path):
    files, _ = gate_level.kit_models(KIT)
    with pytest.raises(GateLevelError, match="ifnone"):
        gate_level.compile_image("DFFHQx4_ASAP7_75t_R", files, tmp_path, "flop", ())


def test_missing_source_fails(tmp_path):
    with pytest.raises(GateLevelError, match="missing sources"):
        gate_level.compile_image("tx_logic", [tmp_path / "absent.v"], tmp_path, "absent")


# ---------------------------------------------------------------- comparison
def figures(**changes):
    values = {name: 0 for name in gate_level.COMPARED}
    values.update(done=1, bringup_time=273, loaded_2=83)
    values.update(changes)
    return values


def test_equal_bringups_differ_nowhere():
    assert gate_level.compare_bringup(figures(), figures()) == []


@pytest.mark.parametrize("rtl, gate", [(figures(), figures(loaded_2=82)),
                                       (figures(loaded_2=82), figures())])
def test_code_one_apart_differs_in_both_orders(rtl, gate):
    assert gate_level.compare_bringup(rtl, gate) == ["loaded_2"]


def test_done_and_time_differ():
    assert gate_level.compare_bringup(figures(), figures(done=0, bringup_time=546)) == \
        ["done", "bringup_time"]


# ---------------------------------------------------------------- parameter files
def test_parameter_file_label():
    path = ROOT / "tests" / "cases" / "model_params.txt"
    assert gate_level.parameter_file(f"synthetic={path}") == ("synthetic", path)
    assert gate_level.parameter_file(str(path)) == ("model_params", path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(GateLevelError, match="no model parameter file"):
        gate_level.parameter_file(f"tt={tmp_path / 'model_params.txt'}")


def test_label_that_is_not_a_name_fails():
    with pytest.raises(GateLevelError, match="not a plain name"):
        gate_level.parameter_file(f"tt corner={ROOT / 'tests' / 'cases' / 'model_params.txt'}")


# ---------------------------------------------------------------- whole run
def test_run_without_netlist_fails(tmp_path, capsys):
    status = gate_level.main(["--netlist", str(tmp_path / "6_final.v"), "--cells", str(KIT),
                              "--workdir", str(tmp_path / "run")])
    assert status == 1
    assert "FAIL no netlist" in capsys.readouterr().err


def test_run_with_repeated_label_fails(tmp_path, capsys):
    params = ROOT / "tests" / "cases" / "model_params.txt"
    status = gate_level.main(["--netlist", str(CASES / "netlist_ok.v"), "--cells", str(KIT),
                              "--params", f"nominal={params}", "--workdir", str(tmp_path / "run")])
    assert status == 1
    assert "labels repeat" in capsys.readouterr().err
