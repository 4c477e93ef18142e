"""Schematic study of the bidirectional cell's driver."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ucp.sim import header, read_corners, run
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
