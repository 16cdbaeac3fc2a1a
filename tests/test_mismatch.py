# ----------------------------------------------------------------------------
# test_mismatch.py  Hierarchy expansion and seeded threshold offsets
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402

LIBRARY = """* leaf with a weighted pair and a tail
.subckt pair inp inn outp outn bias vss weight=1
Na outp inp tail vss nmos_slvt nfin='20*weight'
Nb outn inn tail vss nmos_slvt nfin='20*weight'
Ntail tail bias vss vss nmos_slvt nfin={40*weight}
Cwire_tail tail 0 'cwire*cspread'
.ends pair

* level above, passing its own parameter down
.subckt bank inp inn outp outn bias vss scale=2
X1 inp inn outp outn bias vss pair weight=1
X2 inp inn outp outn bias vss pair weight={scale}
Rload outp outn '100*rspread'
.ends bank
"""


def library(text=LIBRARY):
    return mismatch.parse_library(text)


def flat_bank(lines=("Xtop a b p n vb 0 bank scale=4",)):
    return mismatch.flatten(list(lines), library())


# ---------------------------------------------------------------- expansion
def test_known_hierarchy_gives_devices_and_fins():
    flat = flat_bank()
    assert [device.name for device in flat.devices] == [
        "NXtop.X1.a", "NXtop.X1.b", "NXtop.X1.tail", "NXtop.X2.a", "NXtop.X2.b", "NXtop.X2.tail"]
    assert [device.nfin for device in flat.devices] == [20, 20, 40, 80, 80, 160]


def test_default_parameter_is_used():
    flat = flat_bank(["Xtop a b p n vb 0 bank"])
    assert [device.nfin for device in flat.devices] == [20, 20, 40, 40, 40, 80]


def test_nodes_map_through_ports_and_stay_local_inside():
    device = flat_bank().devices[5]
    assert device.text.split()[:6] == ["NXtop.X2.tail", "Xtop.X2.tail", "vb", "0", "0", "nmos_slvt"]
    assert flat_bank().devices[0].text.split()[1:5] == ["p", "a", "Xtop.X1.tail", "0"]


def test_passives_keep_corner_parameters():
    flat = flat_bank()
    assert "RXtop.load p n '100*rspread'" in flat.others
    assert "CXtop.X2.wire_tail Xtop.X2.tail 0 'cwire*cspread'" in flat.others


def test_several_top_instances_expand_in_order():
    flat = flat_bank(["Xone a b p n vb 0 bank", "Xtwo a b p n vb 0 pair weight=3"])
    assert len(flat.devices) == 9
    assert [device.nfin for device in flat.devices[6:]] == [60, 60, 120]


def test_netlist_carries_one_offset_a_device():
    flat = flat_bank()
    values = mismatch.draw(flat.devices, 7)
    text = mismatch.netlist_text(flat, values, "check", "bank_seed", ["a", "b", "p", "n", "vb"])
    device_lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(device_lines) == 6
    assert all(line.count("delvtrand=") == 1 for line in device_lines)
    assert text.splitlines()[1] == ".subckt bank_seed a b p n vb"
    assert text.splitlines()[-1] == ".ends bank_seed"


# ---------------------------------------------------------------- groups
GROUPED = ["Xone a b p n vb 0 bank", "Xtwo a b q m vb 0 pair weight=3"]


def test_groups_keep_each_device_offset_in_its_own_subcircuit():
    flat = flat_bank(GROUPED)
    values = np.arange(1, 10) * 1e-3
    text = mismatch.grouped_text(flat, values, [("first", ["Xone"], ["a", "b", "p", "n", "vb"]),
                                                ("second", ["Xtwo"], ["a", "b", "q", "m", "vb"])],
                                 "check")
    lines = text.splitlines()
    assert lines[1] == ".subckt first a b p n vb"
    assert lines.index(".ends first") < lines.index(".subckt second a b q m vb")
    first = lines[2:lines.index(".ends first")]
    second = lines[lines.index(".subckt second a b q m vb") + 1:lines.index(".ends second")]
    assert sum(line.startswith("N") for line in first) == 6
    assert sum(line.startswith("N") for line in second) == 3
    assert "NXtwo.tail" in second[2] and second[2].endswith("delvtrand=9.000000e-03")
    assert "NXone.X1.a" in first[0] and first[0].endswith("delvtrand=1.000000e-03")
    assert "RXone.load p n '100*rspread'" in first


def test_a_net_shared_by_two_groups_must_be_a_port():
    flat = flat_bank(GROUPED)
    with pytest.raises(MismatchError, match="local to"):
        mismatch.grouped_text(flat, np.zeros(9), [("first", ["Xone"], ["a", "b", "p", "n"]),
                                                  ("second", ["Xtwo"], ["a", "b", "q", "m"])],
                              "check")


def test_an_element_outside_every_group_fails():
    flat = flat_bank(GROUPED)
    with pytest.raises(MismatchError, match="no group"):
        mismatch.grouped_text(flat, np.zeros(9), [("first", ["Xone"], ["a", "b", "p", "n", "vb"])],
                              "check")


def test_groups_need_one_offset_a_device():
    flat = flat_bank(GROUPED)
    with pytest.raises(MismatchError):
        mismatch.grouped_text(flat, np.zeros(8), [("all", ["Xone", "Xtwo"], [])], "check")


# ---------------------------------------------------------------- seeds
def test_same_seed_same_values_other_seed_other_values():
    devices = flat_bank().devices
    first = mismatch.draw(devices, 11)
    again = mismatch.draw(devices, 11)
    other = mismatch.draw(devices, 12)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_sample_sigma_follows_fin_count():
    text = ".subckt unit d g s\nNsmall d g s s nmos_slvt nfin=4\nNlarge d g s s nmos_slvt nfin=16\n.ends unit\n"
    lines = [f"X{k} d g s unit" for k in range(3000)]
    flat = mismatch.flatten(lines, mismatch.parse_library(text))
    values = mismatch.draw(flat.devices, 3)

    # 15 mV / sqrt(4) and 15 mV / sqrt(16)
    small, large = values[0::2], values[1::2]
    assert np.std(small, ddof=1) == pytest.approx(7.5e-3, rel=0.04)
    assert np.std(large, ddof=1) == pytest.approx(3.75e-3, rel=0.04)

    sigma = mismatch.one_fin_sigma(flat.devices, values)
    assert sigma == pytest.approx(15e-3, rel=0.04)
    assert mismatch.one_fin_sigma(flat.devices, 2 * values) != pytest.approx(15e-3, rel=0.04)
    assert mismatch.one_fin_sigma(flat.devices, values / 2) != pytest.approx(15e-3, rel=0.04)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("lines", [
    ["Xtop a b p n vb 0 nosuch"],
    ["Xtop a b p n vb bank"],
    ["Xtop a b p n vb 0 bank size=3"],
    ["Ntop a b c d nmos_slvt nfin=2"],
])
def test_bad_top_line_fails(lines):
    with pytest.raises(MismatchError):
        mismatch.flatten(lines, library())


@pytest.mark.parametrize("line", [
    "Vbad outp 0 0.7",
    "Nc outp inp tail vss nmos_slvt nfin='20*depth'",
    "Nc outp inp tail vss nmos_slvt",
    "Nc outp inp tail vss nmos_slvt nfin=2.5",
    "Nc outp inp tail vss nmos_slvt nfin=2 delvtrand=0.01",
    ".param depth=2",
    "garbage",
])
def test_unparsed_or_unsized_line_fails(line):
    text = LIBRARY.replace("Ntail tail", f"{line}\nNtail tail")
    with pytest.raises(MismatchError):
        mismatch.flatten(["Xtop a b p n vb 0 bank"], library(text))


@pytest.mark.parametrize("text", [
    ".subckt open a b\nNa a b 0 0 nmos_slvt nfin=2\n",
    ".ends\n",
    LIBRARY + LIBRARY,
])
def test_broken_library_fails(text):
    with pytest.raises(MismatchError):
        mismatch.parse_library(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.read_library([tmp_path / "absent.spice"])


def test_offset_count_must_match():
    flat = flat_bank()
    with pytest.raises(MismatchError):
        mismatch.netlist_text(flat, [0.0] * 5, "short")


# ---------------------------------------------------------------- the lane's DAC
def test_lane_weights_from_the_lane_netlists():
    weights = mismatch.lane_weights(ROOT / "spice" / "tx_lane.spice", ROOT / "spice" / "slice.spice")
    assert weights == [1, 2, 4, 8, 8, 8]


def test_changed_slice_weight_is_seen(tmp_path):
    lane = (ROOT / "spice" / "tx_lane.spice").read_text()
    changed = tmp_path / "tx_lane.spice"
    changed.write_text(lane.replace("d20 d21 d22 d23 vbias txp txn vdds vss slice weight=8",
                                    "d20 d21 d22 d23 vbias txp txn vdds vss slice weight=4"))
    weights = mismatch.lane_weights(changed, ROOT / "spice" / "slice.spice")
    assert weights == [1, 2, 4, 8, 8, 4]


def test_lane_without_its_slices_fails(tmp_path):
    lane = (ROOT / "spice" / "tx_lane.spice").read_text()
    changed = tmp_path / "tx_lane.spice"
    changed.write_text(lane.replace("Xslice5", "*Xslice5"))
    with pytest.raises(MismatchError):
        mismatch.lane_weights(changed, ROOT / "spice" / "slice.spice")


# ---------------------------------------------------------------- ngspice
def test_delvtrand_moves_the_device_by_its_value(tmp_path):
    """A device with +30 mV of delvtrand carries at Vg - 30 mV what a plain one carries at Vg."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "asap7/models/osdi/bsimcmg.osdi"
    models = Path(os.environ.get("PDK_ROOT", "")) / "asap7/models/ngspice/7nm_TT.pm"
    assert osdi.is_file() and models.is_file(), "the ASAP7 models are missing"

    text = ".subckt one d g s\nNdev d g s s nmos_slvt nfin=4\n.ends one\n"
    flat = mismatch.flatten(["Xdut d g 0 one"], mismatch.parse_library(text))
    device = mismatch.netlist_text(flat, [0.03], "moved").splitlines()[1]
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (tmp_path / "check.sp").write_text(f"""delvtrand check
.include {models}
Vd d 0 0.7
Vg g 0 0.32
Vref dref 0 0.7
Vgref gref 0 0.35
Nref dref gref 0 0 nmos_slvt nfin=4
{device}
.control
op
print i(vd) i(vref)
echo check_done
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("i(vd)", "i(vref)"):
            values[words[0]] = float(words[2])
    assert "check_done" in done.stdout and len(values) == 2, done.stdout[-2000:]
    assert values["i(vd)"] == pytest.approx(values["i(vref)"], rel=1e-3)
    assert abs(values["i(vref)"]) > 1e-6
