"""Verilog model writer tests."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from ucp.views import liberty

from ucp.views import verilog
from ucp.views.verilog import ModelError

from conftest import require_kit_liberty, require_tool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYP = CASES / "verilog_typ.lib"
FIRST = "input transition 0.12 ns and load 0.024 pF"
LAST = "input transition 3.5 ns and load 0.24 pF"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"


def specify_lines(text):
    return [line.strip() for line in text.splitlines() if "=>" in line]


# Delays

@pytest.mark.parametrize("typ, slow, rise_at, fall_at", [
    ("verilog_typ.lib", "verilog_slow_below.lib", FIRST, LAST),
    ("verilog_typ_reversed.lib", "verilog_slow_reversed.lib", LAST, FIRST),
])
def test_slow_smallest_just_below_typ_largest(tmp_path, typ, slow, rise_at, fall_at):
    print(f"verilog: {typ} and {slow}")
    verilog.write(CASES / typ, CASES / slow, tmp_path, ["ucp_in_cc"])
    lines = specify_lines((tmp_path / "ucp_in_cc.v").read_text())
    print("verilog:", lines)
    assert lines == [f"(pad => p2c) = (0.299, 0.599);  // rise from slow cell_rise at {rise_at}, "
                     f"fall from slow cell_fall at {fall_at}"]


def test_slow_smallest_just_above_typ_largest_spreads(tmp_path):
    print("verilog: a slow cell_rise whose smallest entry exceeds the typ largest")
    verilog.write(TYP, CASES / "verilog_slow_above.lib", tmp_path, ["ucp_in_cc"])
    lines = specify_lines((tmp_path / "ucp_in_cc.v").read_text())
    print("verilog:", lines)
    assert lines == [f"(pad => p2c) = (0.1:0.1:0.301, 0.599);  // rise from typ:typ:slow cell_rise at {FIRST}, "
                     f"fall from slow cell_fall at {LAST}"]


def test_slow_faster_than_typ_fails(tmp_path):
    slow = tmp_path / "slow.lib"
    slow.write_text((CASES / "verilog_slow_below.lib").read_text().replace('values ("0.299, 0.40"', 'values ("0.05, 0.40"', 1))
    print("verilog: a slow cell_rise whose smallest entry lies below the typ smallest")
    with pytest.raises(ModelError) as caught:
        verilog.write(TYP, slow, tmp_path / "out", ["ucp_in_cc"])
    print(f"verilog: {caught.value}")
    assert str(caught.value) == ("ucp_in_cc: (pad => p2c) cell_rise: no one entry lies in both ranges, typ 0.1 to 0.3 ns "
                                 "and slow 0.05 to 0.5 ns, and the typ table has no smaller entry at the slow one's point")
    assert not (tmp_path / "out").exists()


def test_every_cell_of_both_files(tmp_path):
    print("verilog: every cell of the typ and slow cases")
    written = verilog.write(TYP, CASES / "verilog_slow_below.lib", tmp_path)
    assert [path.name for path in written] == ["ucp_in_cc.v", "ucp_in_gg.v", "ucp_fill10.v"]
    gg = (tmp_path / "ucp_in_gg.v").read_text()
    assert specify_lines(gg) == [f"(pad => p2c) = (0.3, 0.6);  // rise from slow cell_rise at {FIRST}, "
                                 f"fall from slow cell_fall at {LAST}"]


def test_kit_input_cell_delays():
    require_kit_liberty()
    print("verilog: the delays the rule takes from the kit's sg13g2_IOPadIn")
    typ = liberty.read(KIT_LIB / "sg13g2_io_typ_1p2V_3p3V_25C.lib")
    slow = liberty.read(KIT_LIB / "sg13g2_io_slow_1p08V_3p0V_125C.lib")
    assert verilog.delay("sg13g2_IOPadIn", "p2c", "pad", "cell_rise", typ, slow) == ("0.128437", FIRST)
    assert verilog.delay("sg13g2_IOPadIn", "p2c", "pad", "cell_fall", typ, slow) == ("0.678008", FIRST)


# Shape of the models

def test_models_match_committed_views(tmp_path):
    print("verilog: the models against today's verilog/*.v")
    verilog.write(TYP, CASES / "verilog_slow_below.lib", tmp_path)

    # Compare all but the header, the timescale and the specify block
    def body(lines):
        text = "\n".join(line for line in lines[1:] if "timescale" not in line) + "\n"
        return re.sub(r"\n  specify\n.*?  endspecify\n", "", text, flags=re.S)

    for cell in ("ucp_in_cc", "ucp_in_gg", "ucp_fill10"):
        lines = (tmp_path / f"{cell}.v").read_text().splitlines()
        assert lines[0] == (f"// {cell}: written by ucp/views/verilog.py from verilog_typ.lib and "
                            "verilog_slow_below.lib; do not edit")
        print(f"verilog: {cell} against verilog/{cell}.v")
        assert body(lines) == body((ROOT / "verilog" / f"{cell}.v").read_text().splitlines())

    # Write a timescale only where there is a specify block
    assert "`timescale 1ns / 1ps" in (tmp_path / "ucp_in_cc.v").read_text()
    fill = (tmp_path / "ucp_fill10.v").read_text()
    assert "timescale" not in fill and "specify" not in fill


def test_delays_in_simulation(tmp_path):
    require_tool("iverilog")
    require_tool("vvp")
    print("verilog: Icarus runs the model with its specify delays")
    verilog.write(TYP, CASES / "verilog_slow_below.lib", tmp_path, ["ucp_in_cc"])
    compiled = tmp_path / "bench.vvp"
    sources = [str(CASES / "verilog_tb.v"), str(tmp_path / "ucp_in_cc.v")]
    subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    print(done.stdout)
    assert re.findall(r"p2c (\w) at (\d+) ps", done.stdout) == [("0", "599"), ("1", "5299"), ("0", "10599")]


@pytest.mark.parametrize("function, expected", [("pad", "pad"), ("!(pad & !p2c) | 1", "~(pad & ~p2c) | 1'b1")])
def test_function(function, expected):
    print(f"verilog: {function!r}")
    assert verilog.expression(function, "ucp_in_cc", "p2c", {"pad": "input", "p2c": "output"}) == expected


@pytest.mark.parametrize("function", ["pad p2c", "pad'", "pad + p2c", "nokit", "pad &", "(pad"])
def test_function_not_translated(function):
    print(f"verilog: {function!r} is refused")
    with pytest.raises(ModelError, match="ucp_in_cc: the function"):
        verilog.expression(function, "ucp_in_cc", "p2c", {"pad": "input", "p2c": "output"})


# Three states

def test_three_state_from_liberty(tmp_path):
    print("verilog: a Liberty pad that is high impedance while c2p_en is high")
    verilog.write(CASES / "verilog_three_state.lib", CASES / "verilog_three_state.lib", tmp_path)
    text = (tmp_path / "ucp_bidir_cc.v").read_text()
    print(text)
    assert "  bufif1 (pad, c2p, ~(c2p_en));\n" in text and "  assign p2c = pad;\n" in text
    assert "specify" not in text and "timescale" not in text
    assert text.startswith("// ucp_bidir_cc: written by ucp/views/verilog.py from verilog_three_state.lib and "
                           "verilog_three_state.lib; do not edit")


@pytest.mark.parametrize("three_state, expected", [("!c2p_en", "c2p_en"), (" ! c2p_en ", "c2p_en"),
                                                   ("c2p_en", "~(c2p_en)"), ("!(c2p_en & c2p)", "~(~(c2p_en & c2p))")])
def test_enable(three_state, expected):
    print(f"verilog: three_state {three_state!r}")
    assert verilog.enable(three_state, "ucp_bidir_cc", "pad", {"c2p": "input", "c2p_en": "input"}) == expected


@pytest.mark.parametrize("three_state", ["!nokit", "c2p_en &", ""])
def test_enable_not_translated(three_state):
    print(f"verilog: three_state {three_state!r} is refused")
    with pytest.raises(ModelError, match="ucp_bidir_cc: the function"):
        verilog.enable(three_state, "ucp_bidir_cc", "pad", {"c2p": "input", "c2p_en": "input"})


def test_three_state_arcs_just_within_both_ranges(tmp_path):
    print("verilog: a slow disable cell_rise whose smallest entry lies just below the typ largest")
    verilog.write(CASES / "verilog_bidir_typ.lib", CASES / "verilog_bidir_slow_below.lib", tmp_path)
    lines = specify_lines((tmp_path / "ucp_bidir_cc.v").read_text())
    print("verilog:", lines)
    at = "input transition 0.02 ns and load 1 pF"
    assert lines == [f"(c2p => pad) = (2, 1.8);  // slow cell_rise and cell_fall at {at}",
                     f"(c2p_en => pad) = (2.1, 1.9, 2.999, 2.1, 2, 1.9);  // slow enable and disable tables at {at}",
                     f"(pad => p2c) = (0.17, 0.14);  // slow cell_rise and cell_fall at {at}"]


def test_three_state_arc_just_above_typ_spreads(tmp_path):
    print("verilog: a slow disable cell_rise whose smallest entry lies just above the typ largest")
    verilog.write(CASES / "verilog_bidir_typ.lib", CASES / "verilog_bidir_slow_above.lib", tmp_path)
    lines = specify_lines((tmp_path / "ucp_bidir_cc.v").read_text())
    print("verilog:", lines)
    assert lines[1] == ("(c2p_en => pad) = (2.1, 1.9, 2.4:2.4:3.001, 2.1, 2, 1.9);  // slow, or typ:typ:slow where the "
                        "ranges do not meet, enable and disable tables at input transition 0.02 ns and load 1 pF")


def test_three_state_delays_in_simulation(tmp_path):
    require_tool("iverilog")
    require_tool("vvp")
    print("verilog: Icarus runs the three-state model with its enable, disable and data delays")
    verilog.write(CASES / "verilog_bidir_typ.lib", CASES / "verilog_bidir_slow_below.lib", tmp_path)
    compiled = tmp_path / "bench.vvp"
    sources = [str(CASES / "verilog_bidir_delays_tb.v"), str(tmp_path / "ucp_bidir_cc.v")]
    subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    print(done.stdout)

    # Enable high at 5 ns, release at 10, enable low at 15, release at 20, enable low at 25, c2p high at 30
    assert re.findall(r"pad (\w) at (\d+) ps", done.stdout)[1:] == [
        ("1", "7100"), ("z", "12000"), ("0", "16900"), ("z", "22999"), ("0", "26900"), ("1", "32000")]


def test_other_arc_types_refused(tmp_path):
    typ = tmp_path / "typ.lib"
    typ.write_text((CASES / "verilog_bidir_typ.lib").read_text().replace("three_state_disable", "rising_edge"))
    print("verilog: an enable beside a rising_edge arc is refused")
    with pytest.raises(ModelError, match=r"\(c2p_en => pad\) has the arcs three_state_enable, rising_edge"):
        verilog.write(typ, typ, tmp_path / "out", ["ucp_bidir_cc"])


def test_three_state_without_function(tmp_path):
    library = tmp_path / "no_function.lib"
    library.write_text((CASES / "verilog_three_state.lib").read_text().replace('      function : "c2p";\n', ""))
    print("verilog: a three_state pin with no function")
    with pytest.raises(ModelError, match="ucp_bidir_cc: pad has a three_state and no function"):
        verilog.write(library, library, tmp_path / "out")


def test_three_state_in_simulation(tmp_path):
    require_tool("iverilog")
    require_tool("vvp")
    print("verilog: Icarus runs the bidirectional model without its delays, driving and released")
    verilog.write(CASES / "verilog_bidir_typ.lib", CASES / "verilog_bidir_slow_below.lib", tmp_path)
    compiled = tmp_path / "bench.vvp"
    sources = [str(CASES / "verilog_bidir_tb.v"), str(tmp_path / "ucp_bidir_cc.v")]
    subprocess.run(["iverilog", "-o", str(compiled), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    print(done.stdout)
    assert re.findall(r"pad (\w) p2c (\w)", done.stdout) == [("z", "z"), ("0", "0"), ("1", "1"), ("z", "z"),
                                                              ("0", "0"), ("1", "1")]


# Failures

def test_missing_liberty_file(tmp_path, capsys):
    missing = CASES / "verilog_absent.lib"
    print(f"verilog: --typ {missing}")
    status = verilog.main(["--typ", str(missing), "--slow", str(CASES / "verilog_slow_below.lib"), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1
    assert f"{missing}: no such Liberty file" in error
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("cells", [None, ["ucp_fill10"]])
def test_cell_lacking_in_other_corner(tmp_path, cells):
    print(f"verilog: a slow file without ucp_fill10, cells {cells or 'all'}")
    with pytest.raises(ModelError, match=re.escape(f"{CASES / 'verilog_slow_lacking.lib'}: no cell ucp_fill10")):
        verilog.write(TYP, CASES / "verilog_slow_lacking.lib", tmp_path, cells)
    assert not list(tmp_path.iterdir())


def test_cell_in_both_corners_written_alone(tmp_path):
    print("verilog: ucp_in_cc alone, which both files hold")
    written = verilog.write(TYP, CASES / "verilog_slow_lacking.lib", tmp_path, ["ucp_in_cc"])
    assert [path.name for path in written] == ["ucp_in_cc.v"]


def test_garbled_liberty(tmp_path):
    print("verilog: a garbled typ file")
    with pytest.raises(ModelError, match=re.escape(f"{CASES / 'liberty_garbled.lib'}:9: garbled attribute capacitance")):
        verilog.write(CASES / "liberty_garbled.lib", CASES / "verilog_slow_below.lib", tmp_path)
    assert not list(tmp_path.iterdir())
