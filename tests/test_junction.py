# ----------------------------------------------------------------------------
# test_junction.py  Drain capacitance with and without junction areas
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import junction  # noqa: E402

# BSIM-CMG defaults, which the ASAP7 cards leave in place
CJS, CJSWS, PBS, MJS, MJSWS = 5e-4, 5e-10, 1.0, 0.5, 0.33


def hand_junction(fins, reverse):
    """Drain junction capacitance (F) of one unshared drain at a reverse bias."""
    area = fins * 27e-9 * 34e-9
    perimeter = 2 * (fins * 27e-9 + 34e-9)
    return (CJS * area * (1 + reverse / PBS) ** -MJS
            + CJSWS * perimeter * (1 + reverse / PBS) ** -MJSWS)


@pytest.fixture(scope="module")
def caps(tmp_path_factory):
    return junction.run("tt", tmp_path_factory.mktemp("junction"))


def test_areas_add_their_hand_value(caps):
    added = caps["nmos_slvt_areas"] - caps["nmos_slvt_bare"]
    assert added == pytest.approx(hand_junction(20, 0.5), rel=0.01)
    assert hand_junction(20, 0.5) == pytest.approx(0.51e-15, rel=0.02)


def test_bare_drain_is_the_overlap_alone(caps):
    assert caps["nmos_slvt_bare"] == pytest.approx(0.226e-15, rel=0.03)
    assert caps["pmos_slvt_bare"] == pytest.approx(0.226e-15, rel=0.03)


def test_every_flavour_gains_the_same_junction(caps):
    for polarity in ("nmos", "pmos"):
        for flavour in junction.FLAVOURS:
            added = caps[f"{polarity}_{flavour}_areas"] - caps[f"{polarity}_{flavour}_bare"]
            assert added == pytest.approx(hand_junction(20, 0.5), rel=0.01)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(junction.JunctionError):
        junction.run("nokit", tmp_path)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "junction.dat"
    path.write_text(" frequency vx#branch vx#branch\n 1e9 1 0\n")
    with pytest.raises(junction.JunctionError):
        junction.capacitance(path, "nmos_slvt_bare")
    path.write_text("")
    with pytest.raises(junction.JunctionError):
        junction.capacitance(path, "nmos_slvt_bare")
