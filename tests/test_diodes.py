"""Antenna diode hand calculation and bench tests."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ucp.netlist import NetlistError
from ucp.sim import SimulationError, header, read_corners
from ucp.study import diodes

from conftest import KIT, require, require_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IOVSS = CASES / "diodes_iovss.spice"
VSS = CASES / "diodes_vss.spice"
DLINES = CASES / "diodes_dlines.spice"
BENCH = ROOT / "benches" / "diodes.py"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# ngspice's own reltol: the hand drop at 1 mA lands within 1e-8 of ngspice's, while twice the area
# moves ngspice's by 30 % and an exchanged anode and cathode by 89 %
TOLERANCE = 1e-3

DECK = """* {name}: forced current from iovss to iovdd through ucp_ground_iovss
.lib {models}/cornerDIO.lib {section}
.include {netlist}
.temp {temp}
X1 iovdd iovss vdd vss ucp_ground_iovss
Iforce 0 iovss dc {amps}
Viovdd iovdd 0 0
Vvdd vdd 0 0
Vvss vss 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata {output} v(iovss) i(viovdd)
.endc
.end
"""


def simulate(folder, netlist, amps=1e-3, corner="typ"):
    """Anode voltage and cathode current of ucp_ground_iovss from a deck of the test's own."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    settings = diodes.CORNERS[corner]
    deck = DECK.format(name=folder.name, models=MODELS, section=settings["section"], netlist=netlist,
                       temp=settings["temp"], amps=amps, output="forward.txt")
    (folder / "forward.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "forward.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    names, values = (folder / "forward.txt").read_text().splitlines()[:2]
    table = dict(zip(names.split(), (float(value) for value in values.split())))
    return table["v(iovss)"], table["i(viovdd)"]


def planted(folder, name, old, new):
    """A copy of the ucp_ground_iovss case with one change planted in every diode line."""
    text = IOVSS.read_text()
    assert old in text
    path = folder / f"{name}.spice"
    path.write_text(text.replace(old, new))
    return path


def written(folder, body, cell="ucp_ground_iovss"):
    path = folder / "case.spice"
    path.write_text(f"* {cell}\n.subckt {cell} iovdd iovss vdd vss\n{body}\n.ends {cell}\n")
    return path


def load_bench():
    spec = importlib.util.spec_from_file_location("diodes_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Against a second simulation

def test_forward_against_ngspice(tmp_path):
    require_ngspice()
    kit = diodes.kit("typ")
    hand = diodes.forward_volts(kit, diodes.read_diodes(IOVSS), 1e-3)
    simulated, returned = simulate(tmp_path / "base", IOVSS)
    error = abs(hand - simulated) / simulated
    print(f"iovss to iovdd at 1 mA, typ: hand {hand:.6f} V, ngspice {simulated:.6f} V, "
          f"{error:.2e} apart, tolerance {TOLERANCE:g}")
    assert returned == pytest.approx(1e-3, rel=1e-6)
    assert error < TOLERANCE

    # Plant twice the area and an exchanged anode and cathode; each must land outside the tolerance
    doubled, _ = simulate(tmp_path / "doubled", planted(tmp_path, "doubled", "w=2u", "w=4u"))
    swapped, _ = simulate(tmp_path / "swapped", planted(tmp_path, "swapped", "iovss iovdd dpantenna",
                                                        "iovdd iovss dpantenna"))
    for name, volts in (("twice the area", doubled), ("anode and cathode exchanged", swapped)):
        print(f"{name}: ngspice {volts:.6f} V, {abs(hand - volts) / volts:.2e} from the hand figure")
        assert abs(hand - volts) / volts > 10 * TOLERANCE


def test_forward_of_the_extracted_cell(tmp_path):
    require_ngspice()
    extracted = ROOT / "build" / "extracted" / "ucp_ground_iovss.spice"
    require(extracted.is_file(), f"{extracted} is missing; run make extracted")
    kit = diodes.kit("typ")
    found = diodes.read_diodes(extracted, "ucp_ground_iovss")
    hand = diodes.forward_volts(kit, found, 1e-3)
    simulated, returned = simulate(tmp_path / "extracted", extracted)
    area = sum(diode.w * diode.l for diode in found) * 1e12
    print(f"ucp_ground_iovss, {len(found)} calls, {area:g} um2, at 1 mA, typ: hand {hand:.6f} V, "
          f"ngspice {simulated:.6f} V")
    assert returned == pytest.approx(1e-3, rel=1e-6)
    assert abs(hand - simulated) / simulated < TOLERANCE


def test_forward_slow_against_ngspice(tmp_path):
    require_ngspice()
    kit = diodes.kit("slow")
    hand = diodes.forward_volts(kit, diodes.read_diodes(IOVSS), 10e-3)
    simulated, _ = simulate(tmp_path / "slow", IOVSS, 10e-3, "slow")
    print(f"iovss to iovdd at 10 mA, slow: hand {hand:.6f} V, ngspice {simulated:.6f} V")
    assert abs(hand - simulated) / simulated < TOLERANCE


# Hand calculation

def test_junction_sizes():
    kit = diodes.kit("typ")
    diode = diodes.read_diodes(IOVSS)[0]
    parts = diodes.junctions(kit, diode)
    print(f"{diode.name} {diode.model} w {diode.w * 1e6:g} um l {diode.l * 1e6:g} um: {parts}")
    assert [card for card, _ in parts] == ["dparea", "dpperim", "dpcorner"]
    assert [factor for _, factor in parts] == pytest.approx([50.0, 54.0, 4.0])
    assert kit.cards["darea"]["ikf"] == pytest.approx(1.434e-7)
    assert kit.cards["darea"]["nbv"] == pytest.approx(48.9)
    assert kit.cards["dcorner"]["m"] == pytest.approx(0.5)


def test_area_and_perimeter_match_w_and_l():
    kit = diodes.kit("typ")
    drawn = diodes.read_diodes(IOVSS)
    written_out = diodes.read_diodes(DLINES)
    print(f"4 calls w 2 um l 25 um against 2 calls m=2 a=50p p=54u: "
          f"{diodes.forward_volts(kit, drawn, 1e-3):.6f} V, {diodes.forward_volts(kit, written_out, 1e-3):.6f} V")
    assert [diode.count for diode in written_out] == [2.0, 2.0]
    assert diodes.forward_volts(kit, written_out, 1e-3) == pytest.approx(diodes.forward_volts(kit, drawn, 1e-3),
                                                                          rel=1e-9)


def test_forward_rises_with_current_and_falls_with_temperature():
    group = diodes.read_diodes(IOVSS)
    typ, slow = diodes.kit("typ"), diodes.kit("slow")
    low, high = diodes.forward_volts(typ, group, 1e-3), diodes.forward_volts(typ, group, 10e-3)
    hot = diodes.forward_volts(slow, group, 1e-3)
    print(f"typ {low:.4f} V at 1 mA, {high:.4f} V at 10 mA; slow {hot:.4f} V at 1 mA")
    assert low < high and hot < low


def test_forward_volts_limits():
    kit = diodes.kit("typ")
    group = diodes.read_diodes(IOVSS)
    edge = diodes.diode_amps(kit, group, diodes.LIMIT_VOLTS)
    below = diodes.forward_volts(kit, group, edge * 0.999)
    print(f"{edge:.4f} A at {diodes.LIMIT_VOLTS:g} V; 0.1 % less needs {below:.2f} V")
    assert below < diodes.LIMIT_VOLTS
    with pytest.raises(ValueError, match="needs more than 1000 V"):
        diodes.forward_volts(kit, group, edge * 1.001)

    # Check the other end: the least positive current passes, zero fails
    assert 0 < diodes.forward_volts(kit, group, 1e-15) < 0.1
    with pytest.raises(ValueError, match="not positive"):
        diodes.forward_volts(kit, group, 0.0)
    print("currents at and past both ends checked")


# Netlist reading

def test_reads_both_cells():
    for path, cell, expected in ((IOVSS, "ucp_ground_iovss", {("iovss", "iovdd", "dpantenna"): 4}),
                                 (VSS, "ucp_ground_vss", {("iovss", "vss", "dantenna"): 4,
                                                          ("vss", "iovdd", "dpantenna"): 4})):
        groups = diodes.diode_groups(diodes.read_diodes(path, cell))
        found = [f"{len(group)} {model} {anode} to {cathode}" for (anode, cathode, model), group in groups.items()]
        print(f"{cell}: {', '.join(found)}")
        assert {key: len(group) for key, group in groups.items()} == expected


def test_other_kit_devices_pass_over(tmp_path):
    path = written(tmp_path, "X0 iovss iovdd dpantenna w=2u l=25u\n"
                             "X1 iovss gate iovss iovss sg13_hv_nmos w=2u l=0.6u\n"
                             "R0 gate iovss 1k")
    found = diodes.read_diodes(path)
    print(f"{len(found)} diode among a transistor and a resistor")
    assert [diode.name for diode in found] == ["X0"]


def test_cell_picks_its_subckt(tmp_path):
    path = tmp_path / "two_cells.spice"
    path.write_text(IOVSS.read_text() + VSS.read_text())
    assert {diode.model for diode in diodes.read_diodes(path)} == {"dpantenna"}
    assert len(diodes.read_diodes(path, "ucp_ground_vss")) == 8
    with pytest.raises(NetlistError, match="no .subckt ucp_clamp_vdd found"):
        diodes.read_diodes(path, "ucp_clamp_vdd")
    print("each cell read from a file of two")


def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="nothere.spice: netlist not found"):
        diodes.read_diodes(CASES / "nothere.spice")
    print("missing netlist rejected")


def test_garbled_device_line_fails():
    with pytest.raises(NetlistError, match=r"diodes_garbled.spice:4: .*not a number: 2x5u"):
        diodes.read_diodes(CASES / "diodes_garbled.spice")
    print("garbled size rejected")


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match=r"diodes_unknown.spice:4: .*unknown model dnokit"):
        diodes.read_diodes(CASES / "diodes_unknown.spice")
    print("unknown subcircuit rejected")


@pytest.mark.parametrize("line, message", [
    ("DD0 iovss iovdd dnokit a=50p p=54u", "unknown model dnokit"),
    ("X0 iovss dpantenna w=2u l=25u", "needs an anode and a cathode"),
    ("X0 iovss iovdd dpantenna m=1", "without w and l or a and p"),
    ("X0 iovss iovdd dpantenna w=2u", "without w and l or a and p"),
    ("Q0 iovss iovdd vss npn13G2", "unknown element"),
])
def test_unreadable_diode_line_fails(tmp_path, line, message):
    with pytest.raises(NetlistError, match=message):
        diodes.read_diodes(written(tmp_path, line))
    print(f"'{line}' rejected: {message}")


def test_size_just_past_zero(tmp_path):
    smallest = diodes.read_diodes(written(tmp_path, "X0 iovss iovdd dpantenna w=1n l=25u"))
    assert smallest[0].w == pytest.approx(1e-9)
    for line in ("X0 iovss iovdd dpantenna w=0 l=25u", "X0 iovss iovdd dpantenna w=2u l=25u m=0",
                 "DD0 iovss iovdd dpantenna a=0 p=54u"):
        with pytest.raises(NetlistError, match="not positive"):
            diodes.read_diodes(written(tmp_path, line))
    print("1 nm wide read, zero sizes and m=0 rejected")


# Kit reading

def test_missing_section_fails():
    with pytest.raises(NetlistError, match="no section dio_nokit"):
        diodes.kit_cards("dio_nokit", 25.0)
    with pytest.raises(NetlistError, match="unknown corner nokit"):
        diodes.kit("nokit")
    print("missing section and corner rejected")


def kit_copy(folder, file, old, new):
    """Copies of the two kit files, with the first place of old in one of them changed."""
    for name in ("cornerDIO.lib", "diodes.lib"):
        shutil.copy(MODELS / name, folder / name)
    text = (folder / file).read_text()
    assert old in text
    (folder / file).write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("file, old, new, message", [
    ("cornerDIO.lib", '.include "diodes.lib"', "* diodes.lib left out", "section dio_tt does not include diodes.lib"),
    ("diodes.lib", ".MODEL dparea D", "*.MODEL dparea D", "no .model dparea"),
    ("diodes.lib", "is=8.569E-020", "is=8.569E-0x20", "cannot read is=8.569e-0x20 of dparea"),
    ("diodes.lib", ".subckt dpantenna 1 2", ".subckt dpantennas 1 2", "no .subckt dpantenna"),
])
def test_garbled_kit_fails(tmp_path, file, old, new, message):
    folder = kit_copy(tmp_path, file, old, new)
    with pytest.raises(NetlistError, match=message):
        diodes.kit_cards("dio_tt", 25.0, folder)
    print(f"{file} changed: {message}")


def test_garbled_geometry_fails(tmp_path):
    kit = diodes.kit_cards("dio_tt", 25.0, kit_copy(tmp_path, "diodes.lib", "DEV_A=(l*w)/1p", "DEV_A=(l*q)/1p"))
    diode = diodes.Diode("X0", "iovss", "vss", "dantenna", w=2e-6, l=25e-6)
    with pytest.raises(NetlistError, match=r"dantenna: cannot evaluate \(l\*q\)/1p"):
        diodes.junctions(kit, diode)
    print("unknown name in the kit's DEV_A rejected")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        diodes.kit("typ")
    print("no PDK_ROOT rejected")


# Command line

def test_command_line():
    command = [sys.executable, "-m", "ucp.study.diodes", str(VSS), "--cell", "ucp_ground_vss", "--corner", "typ",
               "--amps", "1e-3"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"hand_fwd_iovss_vss_v", "hand_fwd_vss_iovdd_v"}
    group = diodes.diode_groups(diodes.read_diodes(VSS))[("iovss", "vss", "dantenna")]
    assert float(figures["hand_fwd_iovss_vss_v"]) == pytest.approx(
        diodes.forward_volts(diodes.kit("typ"), group, 1e-3), abs=1e-4)


@pytest.mark.parametrize("case, options, message", [
    ("nothere.spice", [], "netlist not found"),
    ("diodes_unknown.spice", [], "unknown model dnokit"),
    ("diodes_iovss.spice", ["--cell", "ucp_ground_vss"], "no .subckt ucp_ground_vss"),
    ("handcalc_rail.spice", [], "no kit diode"),
])
def test_command_line_fails(case, options, message):
    done = subprocess.run([sys.executable, "-m", "ucp.study.diodes", str(CASES / case), *options],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode == 2 and " = " not in done.stdout
    assert message in done.stderr


# Bench

def bench_environment(folder, netlist, corner="typ"):
    settings = next(entry for entry in read_corners() if entry["name"] == corner)
    path = folder / "header.spice"
    path.write_text(header(settings, os.environ["PDK_ROOT"]))
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    environment.update(PDK="ihp-sg13g2", SIGNOFF_HEADER=str(path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(settings["temp"]),
                       SIGNOFF_VDDIO=str(settings["vddio"]))
    return environment


@pytest.mark.parametrize("cell, netlist, names", [
    ("ucp_ground_iovss", IOVSS, ["iovss_iovdd"]),
    ("ucp_ground_vss", VSS, ["iovss_vss", "vss_iovdd"]),
])
def test_bench_runs(tmp_path, cell, netlist, names):
    require_ngspice()
    done = subprocess.run([sys.executable, str(BENCH), cell], cwd=ROOT, capture_output=True, text=True,
                          env=bench_environment(tmp_path, netlist))
    print(done.stdout, end="")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    expected = {f"{figure}_{name}_{unit}" for name in names
                for figure, unit in (("fwd_1ma", "v"), ("fwd_10ma", "v"), ("leak", "na"))}
    assert set(figures) == expected
    assert (tmp_path / f"fwd_{names[0]}" / ".spiceinit").is_file()

    # Expect the bench's 1 mA drop on the hand figure, and a leakage that was measured
    kit = diodes.kit("typ")
    for (anode, cathode, _), group in diodes.diode_groups(diodes.read_diodes(netlist, cell)).items():
        name = f"{anode}_{cathode}"
        hand = diodes.forward_volts(kit, group, 1e-3)
        assert abs(figures[f"fwd_1ma_{name}_v"] - hand) / hand < TOLERANCE
        assert figures[f"fwd_10ma_{name}_v"] > figures[f"fwd_1ma_{name}_v"]
        assert figures[f"leak_{name}_na"] > 0


def test_bench_fails_without_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), "ucp_ground_vss"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    print(done.stderr, end="")
    assert done.returncode != 0 and " = " not in done.stdout
    assert "SIGNOFF_HEADER" in done.stderr and "SIGNOFF_NETLIST" in done.stderr


@pytest.mark.parametrize("cell, old, new, message", [
    ("ucp_ground_iovss", "iovss iovdd dpantenna", "iovdd iovss dpantenna", "not the drawn ones"),
    ("ucp_ground_iovss", "X3 iovss iovdd dpantenna", "X3 iovss vss dantenna", "not the drawn ones"),
    ("ucp_ground_vss", "", "", "no .subckt ucp_ground_vss"),
    ("ucp_fill10", "", "", "give one cell of"),
])
def test_bench_refuses_other_diodes(tmp_path, cell, old, new, message):
    netlist = planted(tmp_path, "changed", old, new) if old else IOVSS
    done = subprocess.run([sys.executable, str(BENCH), cell], cwd=ROOT, capture_output=True, text=True,
                          env=bench_environment(tmp_path, netlist))
    print(done.stderr, end="")
    assert done.returncode == 1 and " = " not in done.stdout
    assert message in done.stderr


def test_bench_stray_current_limit():
    bench = load_bench()
    forced = 1e-3
    for sign in (-1, 1):
        bench.check_stray("inside", forced, forced * (1 + sign * 0.99 * bench.STRAY))
        with pytest.raises(SimulationError, match="another path carries the rest"):
            bench.check_stray("outside", forced, forced * (1 + sign * 1.01 * bench.STRAY))
    print(f"cathode current within {bench.STRAY:g} of the forced current passes, just past it fails, both sides")


def test_bench_holds_other_diode_at_zero_bias():
    bench = load_bench()
    ports = ["iovdd", "iovss", "vdd", "vss"]
    forward = bench.drives(ports, [("iovss", "vss")], "vss", "iovdd")
    reverse = bench.drives(ports, [("vss", "iovdd")], "iovss", "vss")
    print(f"vss to iovdd: {forward}; iovss to vss: {reverse}")
    assert forward == {"iovdd": None, "iovss": "vss", "vdd": "0", "vss": None}
    assert reverse == {"iovdd": "vss", "iovss": None, "vdd": "0", "vss": None}
