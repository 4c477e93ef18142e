"""Datasheet tests."""

import copy
import io
import json
import os
import re
import shutil
from pathlib import Path

import docutils.core
import pytest
from conftest import require

from ucp.docs import datasheet, readers
from ucp.docs import page as page_writer
from ucp.docs import plot as coupling_plot
from ucp.docs.readers import DatasheetError
from ucp.study import sizing
from ucp.views.liberty import read as read_liberty
from ucp.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PAGES = ROOT / "doc" / "datasheets"


def need(path, how):
    require(Path(path).exists(), f"{path} is missing; {how}")
    return Path(path)


# Committed pages

@pytest.mark.parametrize("cell", sorted(page_writer.SHEETS))
def test_page_reads_without_warnings(cell):
    page = need(PAGES / f"{cell}.rst", "run make signoff and make datasheets")
    print(f"reading {page.relative_to(ROOT)} with docutils")
    warnings = io.StringIO()
    docutils.core.publish_doctree(page.read_text(), source_path=str(page),
                                  settings_overrides={"warning_stream": warnings, "report_level": 2,
                                                      "halt_level": 5})
    assert warnings.getvalue() == ""
    for figure in re.findall(r"^\.\. figure:: (\S+)", page.read_text(), re.M):
        assert (PAGES / figure).is_file(), figure


@pytest.mark.parametrize("cell", sorted(page_writer.SHEETS))
def test_page_fits_one_printed_page(cell):
    text = need(PAGES / f"{cell}.rst", "run make signoff and make datasheets").read_text()
    print(f"{cell}: about {datasheet.printed_lines(text):.1f} printed lines")
    assert datasheet.fits(text)


def test_every_page_names_its_run():
    for cell in page_writer.SHEETS:
        text = need(PAGES / f"{cell}.rst", "run make signoff and make datasheets").read_text()
        assert text.startswith(".. written by ucp/docs/datasheet.py")
        assert re.search(r"``signoff run signoff/ucp_io.toml`` \*at commit\* ``[0-9a-f]{12}``", text), cell


def test_pages_with_clamps_say_what_is_not_simulated():
    for cell, sheet in page_writer.SHEETS.items():
        text = need(PAGES / f"{cell}.rst", "run make signoff and make datasheets").read_text()
        said = "no avalanche or snapback" in text and "drain ballast" in text and "5000 V" in text
        assert said == bool(sheet.clamps or cell == "ucp_in_gg"), cell


# Length estimate

def paragraphs(count):
    return "Title\n=====\n\n" + "".join("x" * 100 + "\n\n" for _ in range(count))


def test_length_just_inside_and_past_one_page():
    inside, past = paragraphs(52), paragraphs(53)
    assert datasheet.printed_lines(inside) == 80
    assert datasheet.fits(inside)
    assert datasheet.printed_lines(past) == 81.5
    assert not datasheet.fits(past)


def test_table_beside_a_plot_shares_its_height():
    table = "\n".join([".. list-table::", "   :header-rows: 1", ""] +
                      [f"   * - row {i}\n     - {i}" for i in range(3)]) + "\n"
    plot = ".. figure:: plot.svg\n   :align: right\n   :width: 40%\n\n   caption\n\n"
    alone = datasheet.printed_lines(plot)
    assert datasheet.printed_lines(plot + table) == pytest.approx(alone)
    assert datasheet.printed_lines(table) == 3


# Staleness

PAGE = "Figures\n=======\n\nAt commit ``0123456789ab`` the hold is 440.0 ns and the leak 0.000003 nA.\n"


def test_same_page_is_not_stale():
    assert datasheet.compare(PAGE, PAGE) == []


def test_other_commit_is_not_stale():
    assert datasheet.compare(PAGE, PAGE.replace("0123456789ab", "ba9876543210")) == []


def test_other_run_commit_in_the_page_line_is_not_stale(tmp_path):
    run = readers.read_run(copy_run(tmp_path))
    paths = {"typ": Path("lib/typ.lib"), "slow": Path("lib/slow.lib")}
    extra = "*, and the pad benches by* ``signoff sim`` *at commit* ``0123456789ab``"
    committed = "\n".join(page_writer.provenance(run, paths, "lef/ucp_in_cc.lef", extra))
    run.commit = "98300083d1a133f6f238712dc76eb34fd484d1cf"
    fresh = "\n".join(page_writer.provenance(run, paths, "lef/ucp_in_cc.lef", extra.replace("0123", "9830")))
    assert committed != fresh
    assert datasheet.compare(committed, fresh) == []
    run.changed = 1
    assert datasheet.compare(committed, "\n".join(page_writer.provenance(run, paths, "lef/ucp_in_cc.lef", extra))) != []


@pytest.mark.parametrize("fresh, stale", [("443.9", False), ("436.1", False), ("444.5", True), ("435.5", True)])
def test_figure_just_inside_and_past_one_percent(fresh, stale):
    problems = datasheet.compare(PAGE, PAGE.replace("440.0", fresh))
    print(problems)
    assert bool(problems) == stale


def test_figure_within_its_last_digit():
    assert datasheet.compare(PAGE, PAGE.replace("0.000003", "0.000004")) == []
    assert datasheet.compare(PAGE, PAGE.replace("0.000003", "0.000005")) != []
    assert datasheet.compare(PAGE.replace("0.000003", "0.000005"), PAGE) != []


def test_changed_words_are_stale():
    assert datasheet.compare(PAGE, PAGE.replace("the hold", "the NMOS hold")) != []
    assert datasheet.compare(PAGE, PAGE.replace(" 440.0 ns", " ns")) != []


# Figures as printed

def test_lone_mark_in_a_table_is_escaped():
    lines = sizing.list_table(["figure", "unit"], [["hand peak", "%"], ["margin", "V"]])
    assert "     - \\%" in lines and "     - V" in lines



@pytest.mark.parametrize("text, shown", [("0.1493", "0.1493"), ("2.4945", "2.494"), ("20000.0", "20000"),
                                         ("3e-06", "0.000003"), ("497.59", "497.6"), ("0", "0"),
                                         ("-0.00012345", "-0.0001234")])
def test_as_printed(text, shown):
    assert readers.as_printed(text) == shown


@pytest.mark.parametrize("values, met", [([0.1, 0.2], True), ([0.0999, 0.2], False), ([0.2, 0.0999], False)])
def test_lower_limit_met(values, met):
    row = readers.Row("couple_overdrive_n", "ucp_in_cc", "V", "", low=0.1)
    assert readers.met(row, values) == met


@pytest.mark.parametrize("values, met", [([10, 1], True), ([10.001, 1], False), ([1, 10.001], False)])
def test_upper_limit_met(values, met):
    row = readers.Row("couple_hand_peak_n", "ucp_in_cc", "%", "", high=10)
    assert readers.met(row, values) == met


# Inputs of the run

@pytest.mark.parametrize("case, message", [("datasheet_values_header.csv", "header"),
                                           ("datasheet_values_number.csv", "is not a number"),
                                           ("datasheet_values_short.csv", "fields where 5"),
                                           ("datasheet_values_empty.csv", "no rows"),
                                           ("datasheet_values_nan.csv", "is nan"),
                                           ("datasheet_values_missing.csv", "no such file")])
def test_garbled_values_fail(case, message):
    with pytest.raises(DatasheetError, match=message):
        readers.read_values(CASES / case)


def test_values_read():
    values = readers.read_values(CASES / "datasheet_run" / "spec" / "values.csv")
    assert values["couple_overdrive_n"]["slow"] == (0.1653, "V", "0.1653")
    assert values["area_in_cc"]["the bounding box of ucp_in_cc"][0] == 20000.0


def test_bench_log_read():
    assert readers.bench_figures(CASES / "datasheet_bench.txt") == {"vth_n_v": "0.7286", "peak_n_v": "0.8779"}


@pytest.mark.parametrize("case, message", [("datasheet_bench_garbled.txt", "'peak_n_v = no convergence' is not a figure"),
                                           ("datasheet_bench_missing.txt", "no such file")])
def test_garbled_bench_log_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        readers.bench_figures(CASES / case)


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    return run


def test_run_read(tmp_path):
    run = readers.read_run(copy_run(tmp_path))
    assert run.commit.startswith("0123456789ab") and run.changed == 0 and run.verdict == "OPEN"


@pytest.mark.parametrize("old, new, message", [('"OPEN"', '"PARTIAL"', "whole run"),
                                               ('"not_run": []', '"not_run": ["drc"]', "whole run"),
                                               ('"verdict"', '"outcome"', "cannot be read")])
def test_partial_or_garbled_report_fails(tmp_path, old, new, message):
    run = copy_run(tmp_path)
    report = run / "report.json"
    report.write_text(report.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        readers.read_run(run)


def test_run_without_commit_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "run.txt").write_text("command = signoff run signoff/ucp_io.toml\ncommit = \nchanged files = 0\n")
    with pytest.raises(DatasheetError, match="no commit"):
        readers.read_run(run)
    (run / "run.txt").unlink()
    with pytest.raises(DatasheetError, match="no record"):
        readers.read_run(run)


def test_generator_fails_on_garbled_values(tmp_path, capsys):
    run = copy_run(tmp_path)
    shutil.copy(CASES / "datasheet_values_number.csv", run / "spec" / "values.csv")
    assert datasheet.main(["--run", str(run), "--out", str(tmp_path / "pages")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "values.csv:3: 'zero point one' of couple_overdrive_n is not a number" in error
    assert not (tmp_path / "pages").exists()


def test_cell_checks_sort_items(tmp_path):
    run = readers.read_run(copy_run(tmp_path))
    passed, idle, failed = readers.cell_checks(run, "ucp_in_cc")
    assert passed == ["drc"]
    assert failed == ["lvs ucp_in_cc/port_order"]
    assert "pex" in idle


# Figures derived here, each against a second derivation

def test_leakage_is_the_mean_of_the_states():
    library = read_liberty(ROOT / "lib" / "ucp_io_typ_1p20V_3p30V_25C.lib")
    for cell in ("ucp_in_cc", "ucp_in_gg", "ucp_clamp_iovdd"):
        total = float(library.cell(cell).get("cell_leakage_power")) / 1000
        print(f"{cell}: {readers.leakage_nw(library, cell):.4f} nW, cell_leakage_power {total:.4f} nW")
        assert readers.leakage_nw(library, cell) == pytest.approx(total, rel=1e-4)


def test_clamp_widths_of_the_coupled_cell():
    netlist = read_netlist(need(ROOT / "build" / "extracted" / "ucp_in_cc.spice", "run make extracted"))
    assert readers.clamp_width(netlist, "gn", "sg13_hv_nmos") == (pytest.approx(160.0), [0.6])
    assert readers.clamp_width(netlist, "gp", "sg13_hv_pmos") == (pytest.approx(160.0), [0.5])
    with pytest.raises(DatasheetError, match="no sg13_hv_nmos finger on gp"):
        readers.clamp_width(netlist, "gp", "sg13_hv_nmos")


def test_plate_coupling_against_the_drawn_plates():
    from ucp.draw.inputs import CN_PLATE, CP_PLATE

    netlist = read_netlist(need(ROOT / "build" / "extracted" / "ucp_in_cc.spice", "run make extracted"))
    for net, box in (("gn", CN_PLATE), ("gp", CP_PLATE)):
        width, height = box[2] - box[0], box[3] - box[1]

        # Metal1 over GatPoly: 78.7 aF/um2 and 49.4 aF/um of edge, the kit's Magic coefficients
        hand = (78.7 * width * height + 49.4 * 2 * (width + height)) * 1e-18
        extracted = netlist.coupling(net)["pad"]
        print(f"{net}: extracted {extracted * 1e15:.1f} fF, drawn plate {hand * 1e15:.1f} fF")
        assert extracted == pytest.approx(hand, rel=0.15)


def test_kit_clamp_width_against_its_finger_count():
    root = os.environ.get("PDK_ROOT")
    require(root, "PDK_ROOT is not set")
    spice = (Path(root) / readers.KIT_NETLIST).read_text()
    body = spice.split(".subckt sg13g2_Clamp_N43N43D4R")[1].split(".ends")[0]
    fingers = len(re.findall(r"(?m)^Xclamp_g\d+_r\d+ .*sg13_hv_nmos l=0.6um w=4.4um", body))
    assert readers.kit_clamp_width(root) == pytest.approx(fingers * 4.4)


# Plot

def polylines(svg):
    return {corner: [tuple(map(float, point.split(","))) for point in points.split()]
            for corner, points in re.findall(r'<polyline class="(\w+)"[^>]* points="([^"]+)"', svg)}


def levels(svg):
    return [float(level) for level in re.findall(r'<path d="M[0-9.]+,([0-9.]+) H[0-9.]+"[^>]*stroke-dasharray', svg)]


@pytest.mark.parametrize("higher", ["typ", "slow"])
def test_plot_keeps_corners_axes_and_thresholds(tmp_path, higher):
    lower = "slow" if higher == "typ" else "typ"
    series = {higher: [(1, 0.2), (4, 0.7), (8, 1.1)], lower: [(1, 0.1), (4, 0.5), (8, 0.9)]}
    thresholds = {higher: 0.7, lower: 0.5}
    svg = coupling_plot.plot(series, thresholds, tmp_path / "plot.svg", "test").read_text()
    lines = polylines(svg)
    assert set(lines) == {"typ", "slow"}

    # Rising pulse moves right and a higher gate moves up
    assert [x for x, _ in lines[higher]] == sorted(x for x, _ in lines[higher])
    assert all(a[1] < b[1] for a, b in zip(lines[higher], lines[lower]))

    # Each dashed threshold lies level with the point of its own corner at that voltage
    dashed = dict(zip(readers.CORNERS, levels(svg)))
    assert dashed[higher] == pytest.approx(lines[higher][1][1], abs=0.11)
    assert dashed[lower] == pytest.approx(lines[lower][1][1], abs=0.11)


# The kit's ground pads' diodes

def test_kit_diodes_follow_the_ports():
    pdk_root = os.environ.get("PDK_ROOT", "/nonexistent")
    found = [(diode.anode, diode.cathode, diode.model, round(diode.w * 1e6, 4), round(diode.l * 1e6, 4))
             for diode in readers.kit_diodes(pdk_root, "sg13g2_IOPadVss")]
    print(found)
    assert sorted(found) == sorted([("iovss", "vss", "dantenna", 27.78, 1.26)] * 2
                                   + [("vss", "iovdd", "dpantenna", 27.78, 1.26)] * 2)
    shorted = readers.kit_diodes(pdk_root, "sg13g2_IOPadIOVss")
    assert sorted({(diode.anode, diode.cathode, diode.model) for diode in shorted}) == [
        ("iovss", "iovdd", "dpantenna"), ("iovss", "iovss", "dantenna")]


def test_kit_diodes_of_a_cell_without_any_fail(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "/nonexistent")
    with pytest.raises(DatasheetError, match="no .subckt ucp_unknown"):
        readers.kit_diodes(pdk_root, "ucp_unknown")
    with pytest.raises(DatasheetError, match="no such file"):
        readers.kit_diodes(tmp_path, "sg13g2_IOPadVss")

    # A kit netlist whose pad holds a clamp and no diode
    netlist = tmp_path / readers.KIT_NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt pad vss vdd iovss iovdd\nXclamp iovdd g iovss iovss sg13_hv_nmos l=0.6um w=20um\n.ends\n")
    with pytest.raises(DatasheetError, match="no antenna diode under pad"):
        readers.kit_diodes(tmp_path, "pad")


def test_array_members_from_the_committed_schematics(tmp_path, monkeypatch):
    row, corner = readers.array_members("ucp_array_row"), readers.array_members("ucp_array_corner")
    print(f"row: {sorted(row)}; corner array: {sorted(corner)}")
    assert {"ucp_in_cc", "ucp_fill1", "ucp_clamp_vdd"} <= row and "ucp_corner" not in row
    assert corner == {"ucp_corner", "ucp_fill1", "ucp_fill2", "ucp_fill5", "ucp_fill10"}

    # Read a member whose instance line runs on, and fail on a missing schematic
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ucp_array_x.cdl").write_text(".SUBCKT ucp_array_x iovdd\nXa iovdd\n+ ucp_fill5\n.ENDS\n")
    monkeypatch.setattr(readers, "ROOT", tmp_path)
    assert readers.array_members("ucp_array_x") == {"ucp_fill5"}
    with pytest.raises(DatasheetError, match="ucp_array_none.cdl: no such file"):
        readers.array_members("ucp_array_none")


# The bidirectional cell

BIDIR = "ucp_bidir_cc"
TYP_LIB = ROOT / "lib" / "ucp_io_typ_1p20V_3p30V_25C.lib"
SLOW_LIB = ROOT / "lib" / "ucp_io_slow_1p08V_3p00V_125C.lib"
DRIVE_LOG = "low_ma = 9.1234\nhigh_ma = 7.5678\nmargin_n_v = 0.3012\nmargin_p_v = 0.2987\npowerup_leak_na = 1.4720\n"
COUPLE_LOG = "vth_n_v = 0.7286\nvth_p_v = 0.6645\npeak_n_v = 0.8839\n"


# The arcs check as a run of the present signoff reports the bidirectional cell
ARCS_CHECK = {"status": "pass", "items": [{"name": f"{BIDIR}/{corner}/capacitance/{pin}", "status": "pass"}
                                          for corner in ("typ", "slow") for pin in ("c2p", "c2p_en")],
              "notes": ["no Liberty arc to simulate: ucp_clamp_iovdd, ucp_fill10 and 3 more",
                        "entry types that are not simulated: three_state_disable",
                        f"not simulated, since no allowed input sequence shows them: {BIDIR} energy/p2c, "
                        f"{BIDIR} c2p_en-pad~pos/fall, {BIDIR} c2p_en-pad~pos/rise, {BIDIR} pad-p2c/fall, "
                        f"{BIDIR} pad-p2c/rise"]}


def specification():
    return readers.read_rows(ROOT / readers.LIMITS, ROOT / readers.CONFIG)


def bidir_run(tmp_path):
    """A whole run of the cell alone: its netlist, every row at both corners, and its couple and drive logs."""
    run = copy_run(tmp_path)
    lines = ["row,where,value,unit,netlist"]
    for row in specification():
        places = ["the bounding box"] if row.name.startswith("area_") else list(readers.CORNERS)
        lines += [f"{row.name},{where},{20000.0 if row.name.startswith('area_') else 0.25},{row.unit},layout"
                  for where in places]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    report = run / "report.json"
    data = json.loads(report.read_text())
    data["figures"] = {f"{BIDIR}.area_um2": 20000.0}
    data["checks"]["arcs"] = ARCS_CHECK
    report.write_text(json.dumps(data))
    netlist = need(ROOT / "build" / "extracted" / f"{BIDIR}.spice", "run make extracted")
    (run / "netlists").mkdir()
    shutil.copy(netlist, run / "netlists" / f"{BIDIR}.spice")
    for bench, text in (("couple_bidir", COUPLE_LOG), ("drive_bidir", DRIVE_LOG)):
        for corner in readers.CORNERS:
            (run / "spec" / bench / corner).mkdir(parents=True)
            (run / "spec" / bench / corner / "command.log").write_text(text)
    return run


def kit_libraries():
    root = os.environ.get("PDK_ROOT")
    require(root, "PDK_ROOT is not set")
    return {corner: read_liberty(Path(root) / path) for corner, path in readers.KIT_LIBERTY.items()}


def test_rows_of_the_configuration_follow_the_specification(tmp_path):
    limits, config = tmp_path / "limits.toml", tmp_path / "config.toml"
    limits.write_text('[[spec]]\nname = "locked"\nfigure = "drive.a"\nmin = 1\n')
    config.write_text('[[bench]]\nname = "drive"\ncell = "ucp_bidir_cc"\n\n'
                      '[[spec]]\nname = "own"\nfigure = "drive.b"\nmax = 2\nunit = "pC"\n')
    rows = readers.read_rows(limits, config)
    assert [(row.name, row.cell, row.low, row.high) for row in rows] == [("locked", "ucp_bidir_cc", 1, None),
                                                                         ("own", "ucp_bidir_cc", None, 2)]
    config.write_text('[[spec]\nname = "garbled"\n')
    with pytest.raises(readers.DatasheetError, match="config.toml"):
        readers.read_rows(limits, config)


def test_every_bidir_row_has_a_short_name():
    rows = [row for row in specification() if row.name.startswith("bidir_")]
    print(f"{len(rows)} bidir_ rows")
    assert rows
    assert [row.name for row in rows if row.name not in page_writer.SHORT] == []
    assert {row.cell for row in rows} == {BIDIR}


def test_every_bidir_row_lands_on_its_page(tmp_path):
    run = readers.read_run(bidir_run(tmp_path))
    table = page_writer.figure_table(specification(), run, BIDIR)
    shown_rows = [entry[0].strip("`") for entry in table]
    wanted = [row.name for row in specification() if row.name.startswith("bidir_")] + ["area_bidir_cc"]
    print(shown_rows)
    assert sorted(shown_rows) == sorted(wanted)

    # Fail on a row of the cell without a value
    del run.values["bidir_drive_low"]
    with pytest.raises(DatasheetError, match="no value of bidir_drive_low"):
        page_writer.figure_table(specification(), run, BIDIR)


def test_own_falling_edge_cites_its_row_at_typ_then_slow(tmp_path):
    run = readers.read_run(bidir_run(tmp_path))
    row = page_writer.OWN_EDGE_AFTER_LONG_HIGH
    for typ, slow in (("0.1694", "0.1723"), ("0.1723", "0.1694")):
        run.values[row] = {"typ": (float(typ), "V", typ), "slow": (float(slow), "V", slow)}
        assert f"(typ {typ}, slow {slow} V)" in page_writer.own_edges(run)

    # Fail without the row, or without one of its corners
    del run.values[row]["slow"]
    with pytest.raises(DatasheetError, match=f"no value of {row}"):
        page_writer.own_edges(run)
    del run.values[row]
    with pytest.raises(DatasheetError, match=f"no value of {row}"):
        page_writer.own_edges(run)


def test_bidir_beside_the_kit_against_the_first_table_entries():
    ours = {"typ": read_liberty(TYP_LIB), "slow": read_liberty(SLOW_LIB)}
    kit = kit_libraries()
    drive = {"typ": {"low_ma": 9.1, "high_ma": 7.5}, "slow": {"low_ma": 6.2, "high_ma": 5.1}}
    names, rows = page_writer.bidir_rows(BIDIR, "sg13g2_IOPadInOut4mA", ours, kit, drive)
    assert names == [BIDIR, "sg13g2_IOPadInOut4mA"]
    found = {row[0]: row[2:] for row in rows}
    print("\n".join(f"{label}: {entries}" for label, entries in found.items()))

    # Each arc's point is its tables' first, so its entry is the first value of each table
    for pin, related, timing_type, arc, _, point, slewed in page_writer.BIDIR_ARCS:
        kinds = [("cell_rise", "cell_fall", "delay")] + ([("rise_transition", "fall_transition", "transition")]
                                                         if slewed else [])
        for rise, fall, what in kinds:
            label = f"{arc} rise, fall {what} at {readers.plain(point[0])} ns, {readers.plain(point[1])} pF"
            expected = []
            for corner in readers.CORNERS:
                for library, cell in ((ours, BIDIR), (kit, "sg13g2_IOPadInOut4mA")):
                    tables = [library[corner].table(cell, pin, related, kind, timing_type) for kind in (rise, fall)]
                    assert all((table.index_1[0], table.index_2[0]) == point for table in tables)
                    expected.append(", ".join(readers.shown(table.values[0][0]) for table in tables))
            assert found[label] == expected

    assert found["``pad`` capacitance"][0] == readers.shown(ours["typ"].capacitance(BIDIR, "pad"))
    assert found[page_writer.DRIVE_LABEL] == ["9.100, 7.500", "4.000, 4.000", "6.200, 5.100", "4.000, 4.000"]


def test_kit_without_drive_current_fails(tmp_path):
    kit = kit_libraries()
    source = Path(kit["typ"].path).read_text()
    assert source.count("drive_current") > 0
    bare = tmp_path / "kit.lib"
    bare.write_text(re.sub(r"\n\s*drive_current\s*:[^;]*;", "", source))
    kit["typ"] = read_liberty(bare)
    ours = {"typ": read_liberty(TYP_LIB), "slow": read_liberty(SLOW_LIB)}
    drive = {corner: {"low_ma": 9.1, "high_ma": 7.5} for corner in readers.CORNERS}
    with pytest.raises(DatasheetError, match="sg13g2_IOPadInOut4mA has no drive_current on pin pad"):
        page_writer.bidir_rows(BIDIR, "sg13g2_IOPadInOut4mA", ours, kit, drive)


def specify_paths(model):
    """{(related, pin): [delay text]} of a Verilog model's specify block."""
    return {(related, pin): [entry.strip() for entry in delays.split(",")]
            for related, pin, delays in re.findall(r"\((\w+) => (\w+)\) = \(([^)]*)\);", model)}


def test_model_delays_against_the_committed_model():
    libs = {"typ": read_liberty(TYP_LIB), "slow": read_liberty(SLOW_LIB)}
    arcs = [(pin, related, timing_type, words, point)
            for pin, related, timing_type, _, words, point, _ in page_writer.BIDIR_ARCS]
    text = page_writer.model_delays(BIDIR, arcs, libs)
    print(text)
    paths = specify_paths(need(ROOT / "verilog" / f"{BIDIR}.v", "run make views").read_text())

    # The driver's delays are typ:typ:slow of the entries that the table shows
    assert ("gives the driver's arcs as min:typ:max, the typ entries above as min and typ and the slow ones as max"
            in text)
    for related, timing_types, positions in (("c2p", ("combinational",) * 2, (0, 1)),
                                             ("c2p_en", ("three_state_enable",) * 2 + ("three_state_disable",) * 2,
                                              (0, 1, 2, 4))):
        kinds = ("cell_rise", "cell_fall") * (len(timing_types) // 2)
        for timing_type, kind, position in zip(timing_types, kinds, positions):
            low, typical, high = map(float, paths[(related, "pad")][position].split(":"))
            first = [libs[corner].table(BIDIR, "pad", related, kind, timing_type).values[0][0]
                     for corner in ("typ", "slow")]
            assert (low, typical, high) == pytest.approx((first[0], first[0], first[1]), rel=1e-6)

    # The receive delays are the slow entries that the table shows
    assert "It takes the slow entries above for ``pad`` to ``p2c``, the smallest of their tables." in text
    rise, fall = map(float, paths[("pad", "p2c")])
    assert (rise, fall) == pytest.approx([libs["slow"].table(BIDIR, "p2c", "pad", kind).values[0][0]
                                          for kind in ("cell_rise", "cell_fall")], rel=1e-6)


def test_model_delays_not_in_the_table_name_their_values():
    libs = {"typ": read_liberty(TYP_LIB), "slow": read_liberty(SLOW_LIB)}
    text = page_writer.model_delays("ucp_in_cc", [("p2c", "pad", None, "", None)], libs)
    print(text)
    rise, fall = map(float, specify_paths((ROOT / "verilog" / "ucp_in_cc.v").read_text())[("pad", "p2c")])
    assert text == (f"``verilog/ucp_in_cc.v`` takes the slow table's smallest entries, {readers.shown(rise)} ns rise "
                    f"and {readers.shown(fall)} ns fall, at input transition 0.12 ns and load 0.024 pF.")
    spread = page_writer.model_delays(BIDIR, [("pad", "c2p", "combinational", "", None)], libs)
    assert spread == ("``verilog/ucp_bidir_cc.v`` gives its delays as min:typ:max, the typ entries at input transition "
                      "0.02 ns and load 1 pF as min and typ and the slow ones as max.")


def test_bidir_plates_are_the_input_cells():
    import klayout.db as db

    from ucp.draw.inputs import CN_PLATE, CP_PLATE

    layout = db.Layout()
    layout.read(str(need(ROOT / "build" / "gds" / f"{BIDIR}.gds", "run make cells")))
    poly = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(5, 0))).merged()

    # Cut the leads off each plate: below y = -12.4 only the plates lie under the pad
    microns = 1 / layout.dbu
    below = db.Region(db.Box(-100 * microns, -100 * microns, 100 * microns, -12.4 * microns))
    plates = db.Region()
    for box in (CN_PLATE, CP_PLATE):
        plates.insert(db.Box(*(round(value * microns) for value in box)))
    print(f"GatPoly under the pad: {[str(polygon) for polygon in (poly & below).each()]}")
    assert ((poly & below) ^ (plates & below)).is_empty()
    assert page_writer.PLATES[(BIDIR, "gn")] == CN_PLATE and page_writer.PLATES[(BIDIR, "gp")] == CP_PLATE


def test_bidir_page_from_a_run(tmp_path, capsys):
    run = bidir_run(tmp_path)
    out = tmp_path / "pages"
    assert datasheet.main([BIDIR, "--run", str(run), "--out", str(out)]) == 0
    text = (out / f"{BIDIR}.rst").read_text()
    print(capsys.readouterr().out)
    print(text)
    warnings = io.StringIO()
    docutils.core.publish_doctree(text, settings_overrides={"warning_stream": warnings, "report_level": 2,
                                                            "halt_level": 5})
    assert warnings.getvalue() == ""
    assert datasheet.fits(text)
    for row in [row.name for row in specification() if row.cell == BIDIR]:
        assert f"``{row}``" in text
    assert "Beside the kit's sg13g2_IOPadInOut4mA" in text and "9.123, 7.568" in text
    svg = out / f"{BIDIR}_coupling.svg"
    assert svg.is_file() and "threshold 0.729 V" in svg.read_text()

    # Each stand-in that the page names is a target of the Makefile
    targets = set(re.findall(r"(?m)^([\w-]+):", (ROOT / "Makefile").read_text()))
    named = set(re.findall(r"``make ([\w-]+)``", text))
    print(f"targets named: {sorted(named)}")
    assert named and named <= targets


@pytest.mark.parametrize("bench, text, message", [
    ("drive_bidir", None, "drive_bidir/typ/command.log: no such file"),
    ("drive_bidir", "low_ma = no convergence\n", "'low_ma = no convergence' is not a figure"),
    ("drive_bidir", "high_ma = 7.5\n", "drive_bidir/typ/command.log: no low_ma"),
    ("couple_bidir", "vth_p_v = 0.6645\n", "couple_bidir/typ/command.log: no vth_n_v")])
def test_bidir_page_fails_on_a_missing_or_garbled_bench_log(tmp_path, capsys, bench, text, message):
    run = bidir_run(tmp_path)
    log = run / "spec" / bench / "typ" / "command.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    out = tmp_path / "pages"
    assert datasheet.main([BIDIR, "--run", str(run), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not (out / f"{BIDIR}.rst").exists()


def test_arcs_gaps_from_the_report(tmp_path):
    run = readers.read_run(copy_run(tmp_path))
    run.checks["arcs"] = copy.deepcopy(ARCS_CHECK)
    skipped, unshown, measured = readers.arcs_gaps(run, BIDIR)
    assert skipped == {"three_state_disable"}
    assert unshown == {"energy/p2c", "c2p_en-pad~pos/fall", "c2p_en-pad~pos/rise", "pad-p2c/fall", "pad-p2c/rise"}
    assert measured == {"c2p", "c2p_en"}
    assert readers.arcs_gaps(run, "ucp_in_cc") == ({"three_state_disable"}, set(), set())

    # Fail on a note cut short, an entry without its item, and a run without the check
    note = run.checks["arcs"]["notes"][2]
    run.checks["arcs"]["notes"][2] = note + " and 2 more"
    with pytest.raises(DatasheetError, match="note is cut short"):
        readers.arcs_gaps(run, BIDIR)
    run.checks["arcs"]["notes"][2] = note + ", ucp_bidir_cc"
    with pytest.raises(DatasheetError, match="names no cell and item"):
        readers.arcs_gaps(run, BIDIR)
    del run.checks["arcs"]
    with pytest.raises(DatasheetError, match="no arcs check"):
        readers.arcs_gaps(run, BIDIR)


def without_c2p_en(arcs):
    arcs["items"] = [item for item in arcs["items"] if not item["name"].endswith("/c2p_en")]


@pytest.mark.parametrize("change, found", [
    (lambda arcs: arcs["notes"].pop(1), f"of {BIDIR} none; c2p_en-pad"),
    (lambda arcs: arcs["items"].append({"name": f"{BIDIR}/typ/capacitance/pad", "status": "pass"}),
     "pad-p2c/rise; none ("),
    (without_c2p_en, "pad-p2c/rise; c2p_en, pad ("),
    (lambda arcs: arcs["notes"].__setitem__(2, arcs["notes"][2].replace(f", {BIDIR} pad-p2c/rise", "")),
     "pad-p2c/fall; pad (")])
def test_page_words_must_match_what_the_run_leaves_out(tmp_path, change, found):
    run = readers.read_run(copy_run(tmp_path))
    libs = {"typ": read_liberty(TYP_LIB), "slow": read_liberty(SLOW_LIB)}
    run.checks["arcs"] = copy.deepcopy(ARCS_CHECK)
    assert page_writer.bidir_not_simulated(run, BIDIR, libs) == page_writer.BIDIR_NOT_SIMULATED
    change(run.checks["arcs"])
    with pytest.raises(DatasheetError, match="where the page states three_state_disable") as error:
        page_writer.bidir_not_simulated(run, BIDIR, libs)
    print(error.value)
    assert found in str(error.value)
