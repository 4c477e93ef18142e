"""Load and hold study of the vdd rail clamp."""

from pathlib import Path

import pytest

from ucp.draw.supplies import LOAD_LOWER, LOAD_UPPER
from ucp.netlist import NetlistError, read_netlist
from ucp.study import vddsizing
from ucp.study.kitmodels import cmim_farads, kit, rhigh_ohms

from conftest import require

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ucp_clamp_vdd.spice"
RAIL = ROOT / "tests" / "cases" / "handcalc_rail.spice"


def drawn():
    require(EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extracted")
    return read_netlist(EXTRACTED, vddsizing.CELL)


def test_variant_adds_the_iovdd_loads_and_lengthens_the_hold():
    netlist, typ = drawn(), kit("typ")
    ohms = sum(rhigh_ohms(typ, d) for d in netlist.devices if d.model == "rhigh")
    for share, scale in ((1.0, 2.0), (0.5, 1.0)):
        changed = vddsizing.variant(netlist, share, scale)
        loads = [d for d in changed.devices if d.model == "cap_cmim"]
        areas = sorted(d.params["w"] * d.params["l"] * 1e12 for d in loads)
        expected = sorted(share * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in (LOAD_UPPER, LOAD_LOWER))
        farads = sum(cmim_farads(typ, d) for d in loads)
        longer = sum(rhigh_ohms(typ, d) for d in changed.devices if d.model == "rhigh")
        print(f"share {share}, hold x{scale}: loads {areas} um2, {farads * 1e15:.0f} fF; hold {longer / ohms:.3f} times")
        assert areas == pytest.approx(expected)
        assert all(d.nets == ["gc", "iovss"] for d in loads)
        # Each rhigh's contact ends stay, so the hold grows a little less than its length
        assert scale * 0.9 < longer / ohms <= scale + 1e-9

    # Check that no share adds no load and leaves the drawn netlist alone
    assert not [d for d in vddsizing.variant(netlist, 0.0, 1.0).devices if d.model == "cap_cmim"]
    assert not [d for d in netlist.devices if d.model == "cap_cmim"]


def test_a_netlist_with_a_load_is_refused():
    netlist = read_netlist(RAIL, "ucp_clamp_iovdd")
    with pytest.raises(NetlistError, match="already holds a load"):
        vddsizing.variant(netlist, 0.5, 1.0)
    print("a netlist that already holds a load refused")


def test_missing_netlist_fails(tmp_path, capsys):
    assert vddsizing.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.rst")]) == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
