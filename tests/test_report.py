"""Timing report tests."""

import re
from pathlib import Path

import pytest

from ucp.docs import report

from conftest import require_kit_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYP = CASES / "verilog_typ.lib"
SLOW = CASES / "verilog_slow_below.lib"


def rows(text, section):
    """{(figure, transition, load): [values]} of one corner's list-table."""
    part = text.split(section, 1)[1].split("Slow corner", 1)[0]
    found = {}
    for block in re.split(r"\n   \* - ", part)[2:]:
        cells = [cell.strip() for cell in re.split(r"\n     -", block.split("\n\n")[0])]
        found[tuple(cells[:3])] = cells[3:]
    return found


def test_timing_report(tmp_path):
    require_kit_liberty()
    target = tmp_path / "timing.rst"
    print(f"report: timing from {TYP.name} and {SLOW.name} to {target}")
    report.timing(target, TYP, SLOW)
    text = target.read_text()
    print(text)

    # Name the generator, the command and the four files
    assert text.startswith(".. written by ucp/docs/report.py (python3 -m ucp.docs.report timing --typ tests/cases/verilog_typ.lib "
                           "--slow tests/cases/verilog_slow_below.lib); do not edit\n")
    for name in ("tests/cases/verilog_typ.lib", "tests/cases/verilog_slow_below.lib",
                 "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib",
                 "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib"):
        assert name in text.split("\n\n")[0]

    # Check values read at a point and interpolated between points
    typ, slow = rows(text, "Typical corner"), rows(text, "Slow corner")
    assert len(typ) == len(slow) == 13
    assert typ[("pad capacitance (pF)", "", "")] == ["0.25", "0.22", "0.2207"]
    assert typ[("``cell_rise`` (ns)", "0.12", "0.024")] == ["0.1", "0.11", "0.08293"]
    assert slow[("``cell_fall`` (ns)", "3.5", "0.24")] == ["0.599", "0.6", "2.649"]
    u, v = (0.6 - 0.12) / (3.5 - 0.12), (0.096 - 0.024) / (0.24 - 0.024)
    expected = (1 - u) * (1 - v) * 0.10 + (1 - u) * v * 0.20 + u * (1 - v) * 0.15 + u * v * 0.30
    middle = typ[("``cell_rise`` (ns)", "0.6", "0.096")]
    print(f"report: interpolated {middle[0]}, expected {expected:.4g}")
    assert middle[0] == f"{expected:.4g} *"
    assert middle[2] == "0.1358"


def test_timing_missing_file(tmp_path):
    require_kit_liberty()
    missing = CASES / "report_absent.lib"
    target = tmp_path / "timing.rst"
    print(f"report: timing from {missing.name}")
    with pytest.raises(SystemExit, match=re.escape(f"report: {missing}: no such Liberty file")):
        report.timing(target, missing, SLOW)
    assert not target.exists()
