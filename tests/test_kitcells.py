# ----------------------------------------------------------------------------
# test_kitcells.py  Kit cell copies from the extracted and schematic netlists
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kitcells  # noqa: E402
import netlist  # noqa: E402

INVERTERS = ["INVx4_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("N", "n")]


# ---------------------------------------------------------------- extracted view
def test_extracted_inverter_carries_its_parasitic_subcircuits():
    text = kitcells.extract(["INVx2_ASAP7_75t_R"])
    assert text.splitlines()[0] == ".subckt INVx2_ASAP7_75t_R VSS VDD A Y"
    assert ".subckt PM_INVx2_ASAP7_75t_R%A" in text and ".subckt PM_INVx2_ASAP7_75t_R%Y" in text
    assert len(devices(text)) == 4


# ---------------------------------------------------------------- junction areas
@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_every_kit_device_carries_its_junction_areas(view):
    text = kitcells.extract(INVERTERS, view=view)
    assert devices(text)
    assert netlist.devices_without_junctions(text) == []


def test_schematic_inverter_areas_follow_its_fins():
    line = next(words for words in devices(kitcells.extract(["INVx4_ASAP7_75t_R"], view="schematic"))
                if words[5] == "nmos_rvt")
    values = dict(word.split("=", 1) for word in line[6:])
    assert float(values["adej"]) == pytest.approx(12 * 27e-9 * 34e-9, rel=1e-3)
    assert float(values["pdej"]) == pytest.approx(2 * (12 * 27e-9 + 34e-9), rel=1e-3)


# ---------------------------------------------------------------- schematic view
def test_schematic_inverters_take_the_extracted_port_order():
    text = kitcells.extract(INVERTERS, view="schematic")
    heads = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [".subckt INVx4_ASAP7_75t_R VSS VDD A Y", ".subckt INVx2_ASAP7_75t_R VSS VDD A Y"]
    assert "PM_" not in text


def test_schematic_inverter_devices_and_fins():
    text = kitcells.extract(["INVx2_ASAP7_75t_R"], view="schematic")
    found = devices(text)
    assert [words[:5] for words in found] == [["NMM0", "Y", "A", "VSS", "VSS"],
                                              ["NMM1", "Y", "A", "VDD", "VDD"]]
    assert [words[5] for words in found] == ["nmos_rvt", "pmos_rvt"]
    assert all("nfin=6" in words for words in found)
    assert not any(word.lower().startswith("w=") for words in found for word in words)
    wide = devices(kitcells.extract(["INVx4_ASAP7_75t_R"], view="schematic"))
    assert all("nfin=12" in words for words in wide)


def test_write_names_its_view_and_takes_the_schematic_by_default(tmp_path):
    path = kitcells.write(INVERTERS, tmp_path)
    assert path.name == "kit_cells.spice"
    assert "from the schematic netlist" in path.read_text().splitlines()[0]
    assert "PM_" not in path.read_text()
    other = kitcells.write(INVERTERS, tmp_path, view="extracted", name="kit_extracted.spice")
    assert "from the extracted netlist" in other.read_text().splitlines()[0]
    assert "PM_INVx4_ASAP7_75t_R%A" in other.read_text()


def test_schematic_ports_that_differ_fail():
    with pytest.raises(kitcells.KitCellError, match="differ"):
        kitcells._schematic("CELL", [".SUBCKT CELL A VDD VSS Y", "MM0 Y A VSS VSS nmos_rvt"],
                            [".subckt CELL VSS VDD A Z"])


# ---------------------------------------------------------------- missing inputs
def test_unknown_cell_fails():
    with pytest.raises(kitcells.KitCellError, match="not in the kit netlist"):
        kitcells.extract(["NOCELL_ASAP7_75t_R"], view="schematic")


def test_unknown_view_fails():
    with pytest.raises(kitcells.KitCellError, match="unknown kit netlist view"):
        kitcells.extract(INVERTERS, view="layout")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitcells.KitCellError, match="PDK_ROOT"):
        kitcells.extract(INVERTERS)
