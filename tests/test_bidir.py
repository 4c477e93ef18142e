"""Schematic study of the bidirectional cell's driver."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ucp.sim import SimulationError, header, read_corners, run
from ucp.study import bidir
from ucp.study.schematic import convert, read_schematic
from ucp.study.sweep import CHOSEN, with_plates

from conftest import require_ngspice

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def typ(tmp_path_factory):
    """The schematic with its plates and the typ corner's header, in a folder of their own."""
    require_ngspice()
    folder = tmp_path_factory.mktemp("bidir")
    corner = next(corner for corner in read_corners() if corner["name"] == "typ")
    head = folder / "header.spice"
    head.write_text(header(corner, os.environ["PDK_ROOT"]))
    netlist = folder / "ucp_bidir_cc.spice"
    netlist.write_text(with_plates(convert(read_schematic(bidir.SCHEMATIC), "schematic", bidir.CELL),
                                   CHOSEN["n"], CHOSEN["p"], bidir.CELL))
    return folder, head, netlist, float(corner["vddio"])


@pytest.mark.parametrize("deck, polarity", [("low", "n"), ("high", "p")])
def test_drive_against_one_finger(typ, deck, polarity):
    folder, head, netlist, vddio = typ
    name, body, signals, rows = next(entry for entry in bidir.decks() if entry[0] == deck)
    simulated = abs(float(run(folder, name, "\n".join(body), head, netlist, signals, rows)["i(vpad)"][-1]))
    hand = bidir.hand_drive(folder, head, netlist, polarity, vddio)
    print(f"{deck}: cell {simulated * 1e3:.3f} mA, one finger times the fingers {hand * 1e3:.3f} mA")
    assert hand == pytest.approx(simulated, rel=0.05)

    # Check that a finger count off by a factor of 2 falls outside
    assert abs(2 * hand - simulated) > 0.05 * simulated and abs(hand / 2 - simulated) > 0.05 * simulated


def test_missing_schematic_fails(tmp_path, capsys):
    assert bidir.main(["--schematic", str(tmp_path / "none.cdl"), "--out", str(tmp_path / "out.rst"),
                       "--work", str(tmp_path / "work")]) == 1
    assert "none.cdl" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


# The benches on the schematic, as signoff will run them on the extracted netlist

def bench(typ, script, *arguments):
    """A bench's printed figures, run with the settings that signoff gives it."""
    folder, head, netlist, vddio = typ
    work = folder / Path(script).stem
    work.mkdir(exist_ok=True)
    settings = dict(os.environ, SIGNOFF_HEADER=str(head), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(work),
                    SIGNOFF_CORNER="typ", SIGNOFF_TEMP="25", SIGNOFF_VDDIO=f"{vddio:g}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_drive_bench(typ):
    figures = bench(typ, "drive.py")
    assert figures["low_ma"] > 4 and figures["high_ma"] > 4 and figures["powerup_leak_na"] < 20
    assert figures["powerup_pg_v"] == pytest.approx(3.3, abs=0.01) and abs(figures["powerup_ng_v"]) < 0.01
    assert figures["p2c_high_v"] == pytest.approx(1.2, abs=0.01) and abs(figures["p2c_low_v"]) < 0.01


def test_couple_bench_holds_the_driver_off(typ):
    figures = bench(typ, "couple.py", bidir.CELL)
    assert {"overdrive_n_v", "overdrive_p_v", "hold_n_ns", "hold_p_ns"} <= set(figures)
    for mode in ("ps", "nd"):
        print(f"{mode}: ng {figures[f'driver_ng_{mode}_v']:.3f} V, pg {figures[f'driver_pg_{mode}_v']:.3f} V")
    assert {f"driver_{net}_{mode}_v" for net in ("ng", "pg") for mode in ("ps", "nd")} <= set(figures)


def test_signal_bench_on_the_cell(typ):
    figures = bench(typ, "signalling.py", bidir.CELL)
    assert figures["leak_na"] < 20
    assert {"margin_n_v", "margin_p_v", "residual_n_v", "residual_p_v"} <= set(figures)


# Charge through the output transistors while the supplies come up

SENSED = bidir.SENSED


def ramp_tables(pulses, end=bidir.POWERUP_END):
    """Power-up tables on a 10 ns grid: pulses {(pad, polarity): (start, length, amperes)}, zero elsewhere."""
    time = np.arange(0.0, end + 5e-9, 10e-9)
    tables = {}
    for pad in ("0", "vddio"):
        table = {"time": time}
        for polarity, vector in zip(bidir.SENSES, SENSED):
            start, length, amperes = pulses.get((pad, polarity), (0.0, 0.0, 0.0))
            table[vector] = np.where((time >= start) & (time < start + length), amperes, 0.0)
        tables[pad] = table
    return tables


def test_powerup_charge_and_peak_of_each_window():
    # 3 mA for 100 ns in the iovdd ramp, 20 mA for 10 us in the vdd ramp, the NMOS's 1 mA for 1 us with the pad high,
    # read as the sensed source's negative current
    tables = ramp_tables({("0", "p"): (0.5e-6, 0.1e-6, 3e-3), ("vddio", "n"): (60e-6, 1e-6, -1e-3)})
    tables["0"][SENSED[1]] += np.where((tables["0"]["time"] >= 50e-6) & (tables["0"]["time"] < 60e-6), 20e-3, 0.0)
    figures = bidir.powerup_figures(tables)
    assert figures["powerup_iovdd_pc"] == pytest.approx(300, rel=0.02)
    assert figures["powerup_iovdd_ma"] == pytest.approx(3)
    assert figures["powerup_vdd_low_pc"] == pytest.approx(200e3, rel=0.02)
    assert figures["powerup_vdd_high_pc"] == pytest.approx(1000, rel=0.02)
    assert figures["powerup_vdd_high_ma"] == pytest.approx(1)
    assert figures["powerup_drive_pc"] == figures["powerup_vdd_low_pc"]
    assert figures["powerup_drive_ma"] == pytest.approx(20)


@pytest.mark.parametrize("larger", ["iovdd", "vdd_high"])
def test_powerup_largest_window_in_both_orders(larger):
    big, small = (5e-3, 1e-3) if larger == "iovdd" else (1e-3, 5e-3)
    figures = bidir.powerup_figures(ramp_tables({("0", "p"): (0.2e-6, 0.5e-6, big),
                                                 ("vddio", "n"): (40e-6, 0.5e-6, small)}))
    assert figures["powerup_drive_pc"] == pytest.approx(figures[f"powerup_{larger}_pc"])
    assert figures["powerup_drive_pc"] == pytest.approx(2500, rel=0.05)
    assert figures["powerup_drive_ma"] == pytest.approx(5)


def test_powerup_figures_fail_without_a_run_or_a_column():
    tables = ramp_tables({})
    del tables["vddio"]
    with pytest.raises(SimulationError, match="pad at vddio"):
        bidir.powerup_figures(tables)
    tables = ramp_tables({})
    del tables["0"][SENSED[0]]
    with pytest.raises(SimulationError, match="pad at 0"):
        bidir.powerup_figures(tables)


def test_powerup_figures_fail_on_a_short_run():
    with pytest.raises(SimulationError, match="does not reach"):
        bidir.powerup_figures(ramp_tables({}, end=bidir.VDD_AT + bidir.VDD_RAMP))


def sensed_devices(text):
    """{sense source's node: [(gate, model)]} of the transistors moved onto a sense node."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        for sense, _ in bidir.SENSES.values():
            if len(words) > 5 and words[0][0] in "xX" and sense in (words[1], words[3]):
                found.setdefault(sense, []).append((words[2], words[5]))
    return found


def test_sensed_outputs_takes_the_driver_and_not_the_clamp(typ, tmp_path):
    _, _, netlist, _ = typ
    text = bidir.sensed_outputs(netlist, tmp_path / "sensed.spice").read_text()
    found = sensed_devices(text)
    assert found == {"outsense_n": [("ng", "sg13_hv_nmos")], "outsense_p": [("pg", "sg13_hv_pmos")]}
    assert "voutsense_n outsense_n iovss 0" in text and "voutsense_p outsense_p iovdd 0" in text


def test_sensed_outputs_takes_the_clamp_too_where_the_gates_are_joined(typ, tmp_path):
    _, _, netlist, _ = typ
    joined = tmp_path / "joined.spice"
    joined.write_text(" ".join(netlist.read_text().replace(" ng ", " gn ").split(" ")))
    found = sensed_devices(bidir.sensed_outputs(joined, tmp_path / "sensed.spice").read_text())
    assert sorted(found["outsense_n"]) == [("gn", "sg13_hv_nmos"), ("gn", "sg13_hv_nmos")]
    assert found["outsense_p"] == [("pg", "sg13_hv_pmos")]


def released_removed(text):
    """Deliberate test bug: the schematic without what holds the driver released while the supplies come up
    (the shifters' reset transistors and the detector's capacitor to iovdd), so that the driver conducts."""
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in (["XMR1"], ["XMR2"], ["XCD"])) + "\n"


def test_powerup_charge_against_the_pad_source(typ):
    """Second simulation: the charge read in the sensed output transistors against the pad source's, on a copy
    that conducts, over the vdd ramp with the pad held at 0, where the clamps are quiet."""
    folder, head, netlist, _ = typ
    work = folder / "powerup"
    work.mkdir(exist_ok=True)
    copy = work / "ucp_bidir_cc.spice"
    copy.write_text(released_removed(netlist.read_text()))
    sensed = bidir.sensed_outputs(copy, work / "sensed.spice")
    pad, body = bidir.powerup_decks()[0]
    assert pad == "0"
    table = run(work, "sensed", "\n".join(body), head, sensed, SENSED)
    figure = bidir.powerup_figures({"0": table, "vddio": table})["powerup_vdd_low_pc"]
    table = run(work, "plain", "\n".join(body), head, copy, ["i(vpad)"])
    time = table["time"]
    inside = (time >= bidir.VDD_AT) & (time <= bidir.POWERUP_END)
    second = abs(float(np.trapezoid(table["i(vpad)"][inside], time[inside]))) * 1e12
    print(f"vdd ramp, pad at 0: {figure:.1f} pC through the outputs, {second:.1f} pC from the pad source")
    assert second > 1e3, "the copy does not conduct, so the comparison would say nothing"
    assert figure == pytest.approx(second, rel=0.05)
    assert abs(2 * figure - second) > 0.05 * second and abs(figure / 2 - second) > 0.05 * second
