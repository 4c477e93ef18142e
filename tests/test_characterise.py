"""Characteriser tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ucp.views import characterise as ch
from ucp.views import edges as pad_edges
from ucp.views import jobs as setup
from ucp.views import liberty_writer
from ucp import sim
from ucp.netlist import read_netlist

from conftest import require, require_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VOLTS = {"iovdd": 3.3, "iovss": 0.0, "vdd": 1.2, "vss": 0.0}

# Junction and overlap coefficients of the kit's PSP cards in sg13g2_moshv_parm.lib at tt:
# cjorbot (F/m2), cjorsti and cjorgat (F/m), vbirbot (V), pbot, lov (m, less its pre_layout
# shrink) and toxovo (m)
CLAMP_CARDS = {
    "sg13_hv_nmos": {"bottom": 8.5856e-4, "sti": 2.4557e-11, "gate": 1.3846e-11, "built_in": 0.74373,
                     "grading": 0.27424, "overlap": 6.3866e-8 - 1e-8, "oxide": 7.4256e-9},
    "sg13_hv_pmos": {"bottom": 8.095e-4, "sti": 4.2583e-11, "gate": 3.1e-11, "built_in": 0.72606,
                     "grading": 0.33078, "overlap": 3.471e-8 - 2.4e-8, "oxide": 6.945e-9},
}
EPS_OX = 3.9 * 8.8541878e-12


# Corners and header

def test_corners_from_limits():
    corners = {corner["name"]: corner for corner in ch.read_corners()}
    names = {name: setup.library_name(corner) for name, corner in corners.items()}
    print(names)
    assert names == {"typ": "ucp_io_typ_1p20V_3p30V_25C", "slow": "ucp_io_slow_1p08V_3p00V_125C"}
    assert setup.rails(corners["slow"]) == {"iovdd": 3.0, "iovss": 0.0, "vdd": 1.08, "vss": 0.0}


def test_cold_corner_name():
    corner = {"name": "fast", "vdd": 1.32, "vddio": 3.6, "temp": -40}
    print(setup.library_name(corner))
    assert setup.library_name(corner) == "ucp_io_fast_1p32V_3p60V_m40C"


def test_corner_without_vddio_fails():
    with pytest.raises(sim.SimulationError, match="corner typ has no 'params'"):
        ch.read_corners(CASES / "characterise_limits.toml")
    print("corner without params.vddio rejected")


@pytest.mark.parametrize("name, models", [
    ("typ", ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", ".temp 25", "vdd=1.2", "vddio=3.3"]),
    ("slow", ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss", ".temp 125", "vdd=1.08", "vddio=3.0"]),
])
def test_header_is_signoffs(name, models):
    corner = next(corner for corner in ch.read_corners() if corner["name"] == name)
    lines = sim.header(corner, "$PDK_ROOT").splitlines()[1:]
    kit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    expected = [f".lib {kit}/cornerMOSlv.lib {models[0]}", f".lib {kit}/cornerMOShv.lib {models[1]}",
                f".lib {kit}/cornerRES.lib {models[2]}", f".lib {kit}/cornerCAP.lib {models[3]}",
                f".lib {kit}/cornerHBT.lib {models[4]}", f".lib {kit}/cornerDIO.lib {models[5]}",
                f".include {kit}/sg13g2_bondpad.lib", ".option seed=1", models[6], f".param {models[7]}",
                f".param {models[8]}"]
    print("\n".join(lines))
    assert lines == expected


# ngspice tables

def test_table_reads():
    table = sim.read_table(CASES / "characterise_table.txt", ["v(pad)", "v(p2c)"])
    print({name: list(column) for name, column in table.items()})
    assert list(table) == ["time", "v(pad)", "v(p2c)"]
    assert table["v(p2c)"][2] == 1.2


def test_missing_table_fails():
    with pytest.raises(sim.SimulationError, match="ngspice wrote no table"):
        sim.read_table(CASES / "characterise_nothere.txt")
    print("missing table rejected")


def test_garbled_table_fails():
    with pytest.raises(sim.SimulationError, match=r"characterise_garbled.txt:3: garbled row, not numbers"):
        sim.read_table(CASES / "characterise_garbled.txt")
    print("garbled row rejected")


def test_short_row_fails():
    with pytest.raises(sim.SimulationError, match=r"characterise_short.txt:3: garbled row of 2 values for 3 columns"):
        sim.read_table(CASES / "characterise_short.txt")
    print("short row rejected")


def test_missing_column_fails():
    with pytest.raises(sim.SimulationError, match=r"has no column i\(vpad\)"):
        sim.read_table(CASES / "characterise_table.txt", ["v(pad)", "i(vpad)"])
    print("missing column rejected")


# Edges from a drawn table

def drawn_table(slew, hold, delay=0.3e-9, transition=0.2e-9, final=None, start=0.0, capacitance=0.5e-12,
                current=1e-6):
    """Straight pad ramps, p2c ramps with the given delay and 10 to 90 % transition, and known currents."""
    times = pad_edges.edge_times(slew, hold)
    time = np.arange(0.0, times["stop"] + 1e-12, 1e-12)
    vdd, vddio = VOLTS["vdd"], VOLTS["iovdd"]
    pad = np.interp(time, [0, times["rise"], times["rise_end"], times["fall"], times["fall_end"]],
                    [0, 0, vddio, vddio, 0])
    ramp = transition / 0.8
    rise = times["rise"] + times["ramp"] / 2 + delay - ramp / 2
    fall = times["fall"] + times["ramp"] / 2 + delay - ramp / 2
    high = vdd if final is None else final
    out = np.interp(time, [0, rise, rise + ramp, fall, fall + ramp], [start, 0, high, high, 0])
    slope = vddio / times["ramp"]
    rising = (time > times["rise"]) & (time < times["rise_end"])
    falling = (time > times["fall"]) & (time < times["fall_end"])
    pad_current = np.where(rising, -capacitance * slope, 0.0) + np.where(falling, capacitance * slope, 0.0)
    vdd_current = np.where((time > times["rise"]) & (time < times["rise"] + 1e-9), -current, 0.0)
    table = {"time": time, "v(pad)": pad, "v(p2c)": out, "i(vpad)": pad_current, "i(viovdd)": np.zeros_like(time),
             "i(vvdd)": vdd_current}
    return table, times


def test_drawn_edges_measure():
    table, times = drawn_table(0.48e-9, 3e-9)
    edges = pad_edges.measure_edges(table, VOLTS, times)
    print(f"delays {edges.delay}, transitions {edges.transition}, capacitance {edges.capacitance}")
    for edge in setup.EDGES:
        assert edges.delay[edge] == pytest.approx(0.3e-9, abs=1e-13)
        assert edges.transition[edge] == pytest.approx(0.2e-9, abs=1e-13)
        assert edges.capacitance[edge] == pytest.approx(0.5e-12, rel=2e-3)
    assert edges.energy["rise", "vdd"] == pytest.approx(1.2 * 1e-6 * 1e-9, rel=2e-3)
    assert edges.energy["fall", "vdd"] == 0
    assert edges.window == pytest.approx(0.6e-9 + 3e-9)


@pytest.mark.parametrize("share, settles", [(0.0099, True), (0.0101, False)])
def test_settled_limit(share, settles):
    table, times = drawn_table(0.12e-9, 3e-9, final=1.2 * (1 - share))
    print(f"p2c {share:.2%} short of vdd: {'settled' if settles else 'unsettled'}")
    if settles:
        pad_edges.measure_edges(table, VOLTS, times)
    else:
        with pytest.raises(setup.Unsettled, match="p2c is at"):
            pad_edges.measure_edges(table, VOLTS, times)


@pytest.mark.parametrize("share, starts", [(0.0099, True), (0.0101, False)])
def test_start_limit(share, starts):
    table, times = drawn_table(0.12e-9, 3e-9, start=1.2 * share)
    print(f"p2c starts {share:.2%} of vdd above 0: {'accepted' if starts else 'rejected'}")
    if starts:
        pad_edges.measure_edges(table, VOLTS, times)
    else:
        with pytest.raises(setup.CharacterisationError, match="p2c starts at"):
            pad_edges.measure_edges(table, VOLTS, times)


def test_late_output_is_unsettled():
    table, times = drawn_table(0.12e-9, 3e-9, delay=4e-9)
    with pytest.raises(setup.Unsettled):
        pad_edges.measure_edges(table, VOLTS, times)
    print("p2c that crosses after the hold is unsettled")


def fake_job(tmp_path, kind="input", cell="ucp_in_cc"):
    corner = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25, "res": "typ", "cap": "typ", "vddio": 3.3}
    ports = ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"] if kind == "input" else ["iovdd", "iovss", "vdd", "vss"]
    return setup.Job(cell, kind, corner, tmp_path / f"{cell}.spice", ports, 14400.0, tmp_path / "header.spice",
                  tmp_path / cell, setup.SUPPLY_PADS.get(cell))


@pytest.mark.parametrize("late, succeeds", [(setup.HOLD_DOUBLINGS, True), (setup.HOLD_DOUBLINGS + 1, False)])
def test_hold_doublings(tmp_path, monkeypatch, late, succeeds):
    holds = []

    def run(folder, name, body, header, netlist, signals):
        hold = setup.HOLD * 2 ** len(holds)
        holds.append(hold)
        delay = hold + 1e-9 if len(holds) <= late else 0.3e-9
        return drawn_table(0.12e-9, hold, delay=delay)[0]

    monkeypatch.setattr(pad_edges, "run", run)
    job = fake_job(tmp_path)
    if succeeds:
        edges = pad_edges.simulate_edges(job, 0.12e-9, 0.024e-12)
        assert edges.delay["rise"] == pytest.approx(0.3e-9, abs=1e-13)
    else:
        with pytest.raises(setup.CharacterisationError, match="p2c"):
            pad_edges.simulate_edges(job, 0.12e-9, 0.024e-12)
    print(f"unsettled {late} times: holds {[f'{hold * 1e9:g} ns' for hold in holds]}")
    assert len(holds) == min(late + 1, setup.HOLD_DOUBLINGS + 1)


# Picks

@pytest.mark.parametrize("rise, fall", [(0.4e-9, 0.3e-9), (0.3e-9, 0.4e-9)])
def test_worst_transition(rise, fall):
    edges = pad_edges.Edges({}, {"rise": rise, "fall": fall}, {}, 1e-9, {})
    print(f"rise {rise * 1e9:g} ns, fall {fall * 1e9:g} ns: worst {pad_edges.worst_transition(edges) * 1e9:g} ns")
    assert pad_edges.worst_transition(edges) == 0.4e-9


@pytest.mark.parametrize("low, high", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_state_free_leakage_within_states(low, high):
    table = {"v-sweep": np.array([0.0, 3.3]), "i(viovdd)": np.array([-low / 3.3, -high / 3.3]),
             "i(vvdd)": np.array([-20e-12 / 1.2, -10e-12 / 1.2]), "i(vpad)": np.array([1e-12, -2e-12])}
    states = setup.leakage_states(table, {"!pad": 0, "pad": 1}, VOLTS)
    totals = [sum(values[pin][0] for pin in setup.POWER_PINS) for values in states.values()]
    print(f"states {totals}, state-free {setup.cell_leakage(states)}")
    assert states["pad"]["iovdd"][0] == pytest.approx(high + 3.3 * 2e-12)
    assert states["pad"]["iovdd"][1] == pytest.approx(high)
    assert min(totals) <= setup.cell_leakage(states) <= max(totals)
    for pin in setup.POWER_PINS:
        pins = [values[pin][0] for values in states.values()]
        assert min(pins) <= setup.state_free(states, pin) <= max(pins)


# Bend rule

def test_bend_estimate_is_exact_for_a_quadratic():
    index = [1.0, 2.0, 4.0]
    values = [x * x for x in index]
    deviation = abs(values[1] - values[0] - (values[2] - values[0]) * 1 / 3)
    first = deviation * 1 / (4 * 2)
    second = deviation * 2 / (4 * 1)
    print(f"estimated midpoint errors {first:g}, {second:g}")
    assert first == pytest.approx((values[0] + values[1]) / 2 - 1.5 ** 2)
    assert second == pytest.approx((values[1] + values[2]) / 2 - 3.0 ** 2)


@pytest.mark.parametrize("deviation, split", [(0.0878e-9, True), (0.0790e-9, False)])
def test_bend_threshold(deviation, split):
    # Put both middles off their chords by a quarter of the deviation, 2.1 % or 1.9 % of the value
    values = [1e-9, 1e-9 + deviation, 1e-9]
    share = deviation / 4 / ((values[0] + values[1]) / 2)
    points = pad_edges.bend_points([0.0, 1.0, 2.0], [values])
    print(f"midpoint error {share:.2%}: adds {points}")
    assert points == ([0.5, 1.5] if split else [])


@pytest.mark.parametrize("deviation, split", [(4.4e-12, True), (3.6e-12, False)])
def test_bend_floor(deviation, split):
    values = [10e-12, 10e-12 + deviation, 10e-12]
    points = pad_edges.bend_points([0.0, 1.0, 2.0], [values])
    print(f"midpoint error {deviation / 4 * 1e12:.2f} ps: adds {points}")
    assert points == ([0.5, 1.5] if split else [])


def test_refinements_read_every_table():
    points = {}
    for slew in setup.SLEWS:
        for load in setup.LOADS:
            bent = 0.5e-9 if (slew, load) == (0.6, 0.144) else 0.0
            points[slew, load] = pad_edges.Edges({"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9, "fall": 1e-9 + bent}, {},
                                          1e-9, {})
    slews, loads = pad_edges.refinements(points, list(setup.SLEWS), list(setup.LOADS))
    print(f"a kink in fall_transition at 0.6 ns, 0.144 pF adds slews {slews} and loads {loads}")
    assert {0.54, 0.9} <= set(slews) and 2.95 not in slews
    assert {0.12, 0.168} <= set(loads) and 0.036 not in loads


# max_capacitance search

@pytest.mark.parametrize("share, runs", [(0.004, 2), (-0.004, 2), (0.006, 3), (-0.006, 3)])
def test_search_tolerance(share, runs):
    loads = []

    def transition(load):
        loads.append(load)
        return 1.2 * (1 + share) * load / 0.7

    found = pad_edges.secant_search(transition, 1.2, (0.24, 0.7))
    print(f"{share:+.1%} off at the second load: {len(loads)} runs, {found:.4f} pF")
    assert len(loads) == runs
    assert abs(transition(found) - 1.2) <= setup.SEARCH_TOLERANCE * 1.2


def test_search_run_limit():
    loads = []

    def transition(load):
        loads.append(load)
        return 2.4 + 0.1 * load

    with pytest.raises(setup.CharacterisationError, match="after 8 runs"):
        pad_edges.secant_search(transition, 1.2, (0.24, 1.0))
    print(f"no convergence: {len(loads)} runs")
    assert len(loads) == setup.SEARCH_RUNS


@pytest.mark.parametrize("start", [(0.24, 1.0), (1.0, 0.24)])
def test_search_keeps_load_positive(start):
    loads = []

    def transition(load):
        loads.append(load)
        return 1.842 + 0.658 * load

    with pytest.raises(setup.CharacterisationError):
        pad_edges.secant_search(transition, 1.2, start)
    print(f"from {start}: third load {loads[2]} pF")
    assert loads[2] == 0.12


# Liberty

def liberty_jobs(tmp_path, slews=None):
    slews = slews or list(setup.SLEWS)
    states = {"!pad": {"iovdd": (40e-12, 39e-12), "vdd": (300e-12, 300e-12)},
              "pad": {"iovdd": (8e-12, 2e-12), "vdd": (260e-12, 260e-12)}}
    cell = fake_job(tmp_path)
    cell.slews, cell.leakage, cell.max_capacitance = slews, states, 0.697
    for slew in setup.SLEWS:
        for load in setup.LOADS:
            energy = {(edge, pin): 1e-13 for edge in setup.EDGES for pin in setup.POWER_PINS}
            capacitance = {"rise": 0.66e-12, "fall": 0.64e-12} if (slew, load) == (0.12, 0.024) else \
                {"rise": 2e-12, "fall": 2e-12}
            cell.points[slew, load] = pad_edges.Edges({"rise": slew * 1e-9, "fall": 0.3e-9}, {"rise": 0.1e-9, "fall": load * 1e-9},
                                               energy, 4e-9, capacitance)
    supply = fake_job(tmp_path, "supply", "ucp_clamp_iovdd")
    supply.leakage = {"": {"iovdd": (17e-12, 17e-12), "vdd": (0.0, 0.0)}}
    filler = fake_job(tmp_path, "filler", "ucp_fill10")
    filler.leakage = {"": {"iovdd": (0.0, 0.0), "vdd": (0.0, 0.0)}}
    return [cell, supply, filler]


def cell_text(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    return text[start:text.index("\n  }\n", start)]


def test_liberty_groups(tmp_path):
    corner = fake_job(tmp_path).corner
    text = liberty_writer.liberty(corner, liberty_jobs(tmp_path))
    print(text[:400])
    assert text.startswith("/* ucp_io_typ_1p20V_3p30V_25C: written by ucp/views/characterise.py")
    assert text == liberty_writer.liberty(corner, liberty_jobs(tmp_path))
    for line in ("voltage_map (iovdd, 3.3);", "voltage_map (vdd, 1.2);", "nom_voltage : 1.2;",
                 "default_max_transition : 1.2;", "default_operating_conditions : ucp_io_typ_1p20V_3p30V_25C;"):
        assert line in text
    cell = cell_text(text, "ucp_in_cc")
    assert 'when : "pad";' in cell and 'when : "!pad";' in cell
    assert "cell_leakage_power : 304;" in cell
    assert "capacitance : 0.65;" in cell and "max_capacitance : 0.697;" in cell
    assert "related_pg_pin : iovss" not in cell
    supply = cell_text(text, "ucp_clamp_iovdd")
    assert "pg_pin (iovdd) {\n      pg_type : primary_power;\n      voltage_name : \"iovdd\";\n      is_pad : true;" \
        in supply
    assert "pin (" not in supply.replace("pg_pin (", "")
    assert "pin (" not in cell_text(text, "ucp_fill10").replace("pg_pin (", "")


@pytest.mark.parametrize("slews", [list(setup.SLEWS), list(reversed(setup.SLEWS))])
def test_pad_capacitance_from_smallest_slew(tmp_path, slews):
    jobs = liberty_jobs(tmp_path, slews)
    jobs[0].loads = list(reversed(setup.LOADS)) if slews[0] > slews[-1] else list(setup.LOADS)
    text = liberty_writer.liberty(jobs[0].corner, jobs)
    print(f"slews from {slews[0]} ns: {[line.strip() for line in text.splitlines() if 'capacitance :' in line][:3]}")
    assert "      rise_capacitance : 0.66;" in text and "      fall_capacitance : 0.64;" in text


def test_internal_energy_less_load_and_leakage(tmp_path):
    job = liberty_jobs(tmp_path)[0]
    rise = pad_edges.internal_energy(job, 0.12, 0.24, "rise", "vdd")
    fall = pad_edges.internal_energy(job, 0.12, 0.24, "fall", "vdd")
    print(f"rise {rise * 1e15:.3f} fJ, fall {fall * 1e15:.3f} fJ")
    assert fall == pytest.approx(1e-13 - 280e-12 * 4e-9)
    assert rise == pytest.approx(fall - 0.24e-12 * 1.2 ** 2)


def test_unbuilt_cell_fails():
    done = subprocess.run([sys.executable, "-m", "ucp.views.characterise", "ucp_array_row"], capture_output=True,
                          text=True, cwd=ROOT)
    print(done.stderr, end="")
    assert done.returncode == 1
    assert "ucp_array_row" in done.stderr


# ngspice on the extracted ucp_in_cc

@pytest.fixture(scope="module")
def extracted():
    netlist = setup.EXTRACTED / "ucp_in_cc.spice"
    require((setup.LEF / "ucp_in_cc.lef").is_file(), "ucp_in_cc is not built; run make cells")
    if not netlist.is_file():
        require(shutil.which("signoff"), f"{netlist} is not extracted and signoff, which extracts it, is not on PATH; "
                                         "it comes with the machine's EDA image")
        print("extracting ucp_in_cc")
        subprocess.run(["signoff", "extract", "signoff/ucp_io.toml", "ucp_in_cc"], cwd=ROOT, check=True)
    return netlist


def typ_job(tmp_path):
    corner = next(corner for corner in ch.read_corners() if corner["name"] == "typ")
    job = setup.make_job("ucp_in_cc", corner, tmp_path)
    setup.write_header(job)
    return job


def hand_pad_capacitance(netlist, vddio):
    """Wiring on pad, and the clamps' drain junctions over the swing and their gate overlap."""
    cell = read_netlist(netlist, "ucp_in_cc")
    wiring = sum(cell.coupling("pad").values())
    junction = overlap = 0.0
    for device in cell.devices:
        if device.model not in CLAMP_CARDS or "pad" not in (device.nets[0], device.nets[2]):
            continue
        card, side, fingers = CLAMP_CARDS[device.model], "d" if device.nets[0] == "pad" else "s", device.params.get("m", 1)
        zero_bias = (card["bottom"] * device.params[f"a{side}"] + card["sti"] * device.params[f"p{side}"]
                     + card["gate"] * device.params["w"])

        # Average the junction's C(V) = C0 (1 + V / vbi)^-p over a swing from 0 to vddio
        grading, built_in = card["grading"], card["built_in"]
        average = built_in / ((1 - grading) * vddio) * ((1 + vddio / built_in) ** (1 - grading) - 1)
        junction += zero_bias * average * fingers
        overlap += EPS_OX / card["oxide"] * card["overlap"] * device.params["w"] * fingers
    return wiring, junction, overlap


def test_pad_capacitance_against_hand(extracted, tmp_path):
    require_ngspice()
    job = typ_job(tmp_path)
    edges = pad_edges.simulate_edges(job, setup.SLEWS[0] * 1e-9, setup.LOADS[0] * 1e-12)
    simulated = pad_edges.pad_capacitance(edges)
    wiring, junction, overlap = hand_pad_capacitance(extracted, setup.rails(job.corner)["iovdd"])
    hand = wiring + junction + overlap
    print(f"pad: wiring {wiring * 1e15:.1f} fF, junctions {junction * 1e15:.1f} fF, overlap {overlap * 1e15:.1f} fF, "
          f"hand {hand * 1e15:.1f} fF, ngspice {simulated * 1e15:.1f} fF "
          f"(rise {edges.capacitance['rise'] * 1e15:.1f}, fall {edges.capacitance['fall'] * 1e15:.1f})")
    assert simulated == pytest.approx(hand, rel=0.3)


def crossing_time(time, values, level):
    i = np.flatnonzero((values[:-1] - level) * (values[1:] - level) <= 0)[0]
    return time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])


def test_max_capacitance_against_second_run(extracted, tmp_path):
    require_ngspice()
    job = typ_job(tmp_path)
    load = pad_edges.max_capacitance(job, lambda job, what, started: print(what, flush=True))
    vdd, vddio = setup.rails(job.corner)["vdd"], setup.rails(job.corner)["iovdd"]
    ramp = setup.PAD_MAX_TRANSITION * 1e-9 / 0.8

    # Time each edge on its own, from the DC state, with a finer step than the characteriser's. Keep
    # chgtol low: with its default, ngspice 45 can stop this deck at its last point, time step too small.
    transitions = {}
    for edge, (start, end) in {"rise": (0, vddio), "fall": (vddio, 0)}.items():
        body = "\n".join(setup.fixture(job) + [f"vpad pad 0 pwl(0 {start} 0.1n {start} {0.1e-9 + ramp:g} {end})",
                                            f"cload p2c 0 {load}p", ".option method=gear chgtol=1e-16", ".tran 10p 12n"])
        table = sim.run(tmp_path / "check", edge, body, job.header, job.netlist, ["v(p2c)"])
        levels = [0.1 * vdd, 0.9 * vdd] if edge == "rise" else [0.9 * vdd, 0.1 * vdd]
        first, last = (crossing_time(table["time"], table["v(p2c)"], level) for level in levels)
        transitions[edge] = (last - first) * 1e9
    print(f"max_capacitance {load} pF: transitions {transitions} ns against {setup.MAX_TRANSITION} ns")
    assert max(transitions.values()) == pytest.approx(setup.MAX_TRANSITION, rel=0.03)
