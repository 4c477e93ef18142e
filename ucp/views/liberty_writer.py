"""The Liberty file of one corner from the characterised jobs."""

from pathlib import Path

from .edges import internal_energy, pad_capacitance
from .jobs import (EDGES, MAX_TRANSITION, OUT, PAD_MAX_TRANSITION, POWER_PINS, cell_leakage, library_name, rails,
                   state_free)
from .outputs import INPUT_MAX_TRANSITION, drive_energy


# Liberty

def decimal(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def listing(values):
    return ", ".join(decimal(value) for value in values)


def table(name, template, slews, loads, rows, indent):
    space = " " * indent
    lines = [f"{space}{name} ({template}) {{", f'{space}  index_1 ("{listing(slews)}");',
             f'{space}  index_2 ("{listing(loads)}");', f"{space}  values ( \\"]
    lines += [f'{space}    "{listing(row)}"' + (", \\" if i < len(rows) - 1 else " \\") for i, row in enumerate(rows)]
    return lines + [f"{space}  );", f"{space}}}"]


def pg_pins(job):
    lines = []
    for pin in ("iovdd", "iovss", "vdd", "vss"):
        kind = "primary_power" if pin in POWER_PINS else "primary_ground"
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f'      voltage_name : "{pin}";']
        if pin == job.pad_pin:
            lines.append("      is_pad : true;")
        lines.append("    }")
    return lines


def leakage_groups(states):
    lines = []
    for state in [name for name in states if name] + [None]:
        for pin in POWER_PINS:
            value = state_free(states, pin) if state is None else states[state][pin][0]
            lines += ["    leakage_power () {", f"      value : {decimal(value * 1e12)};"]
            if state:
                lines.append(f'      when : "{state}";')
            lines += [f"      related_pg_pin : {pin};", "    }"]
    return lines


def timing_tables(job, points, slews, loads, template, edges=("rise", "fall"), indent=8):
    """cell_rise, rise_transition, cell_fall and fall_transition from {(slew, load): found} in ns."""
    lines = []
    for name, kind, edge in (("cell_rise", "delay", edges[0]), ("rise_transition", "transition", edges[0]),
                             ("cell_fall", "delay", edges[1]), ("fall_transition", "transition", edges[1])):
        rows = [[getattr(points[slew, load], kind)[edge] * 1e9 for load in loads] for slew in slews]
        lines += table(name, template, slews, loads, rows, indent)
    return lines


def receive_pins(job, direction="input"):
    """The pad as an input with its driver off, and p2c with its arc from the pad."""
    slews, loads = sorted(job.slews), sorted(job.loads)
    delay, power = f"delay_{job.cell}", f"power_{job.cell}"
    edges = job.points[min(slews), min(loads)]
    pad = [f"      direction : {direction};", "      is_pad : true;", '      input_voltage : "pad";',
           "      related_power_pin : iovdd;", "      related_ground_pin : iovss;",
           f"      max_transition : {decimal(PAD_MAX_TRANSITION)};",
           f"      capacitance : {decimal(pad_capacitance(edges) * 1e12)};",
           f"      rise_capacitance : {decimal(edges.capacitance['rise'] * 1e12)};",
           f"      fall_capacitance : {decimal(edges.capacitance['fall'] * 1e12)};"]
    p2c = ["      direction : output;", '      output_voltage : "core";', '      function : "pad";',
           "      related_power_pin : vdd;", "      related_ground_pin : vss;",
           f"      max_capacitance : {decimal(job.max_capacitance)};",
           "      timing () {", '        related_pin : "pad";', "        timing_sense : positive_unate;",
           "        timing_type : combinational;"]
    p2c += timing_tables(job, job.points, slews, loads, delay) + ["      }"]

    # Write energy per edge in pJ, the unit of 1 V and 1 pF
    for pin in POWER_PINS:
        p2c += ["      internal_power () {", '        related_pin : "pad";', f"        related_pg_pin : {pin};"]
        for edge in EDGES:
            rows = [[internal_energy(job, slew, load, edge, pin) * 1e12 for load in loads] for slew in slews]
            p2c += table(f"{edge}_power", power, slews, loads, rows, 8)
        p2c.append("      }")
    return pad, p2c


def input_pins(job):
    pad, p2c = receive_pins(job)
    return ["    pin (pad) {"] + pad + ["    }", "    pin (p2c) {"] + p2c + ["    }"]


def bidir_pins(job):
    """pad driven from c2p under c2p_en and received into p2c, and the driver's inputs."""
    pad, p2c = receive_pins(job, "inout")
    slews, loads = sorted(job.drive_slews), sorted(job.drive_loads)
    loop_slews, loop_loads = sorted(job.loop_slews), sorted(job.loop_loads)
    drive, loop, power = f"delay_{job.cell}_drive", f"delay_{job.cell}_loop", f"power_{job.cell}_drive"
    pad[1:1] = ['      function : "c2p";', '      three_state : "!c2p_en";', "      drive_current : 4;",
                '      output_voltage : "pad";', f"      max_capacitance : {decimal(job.pad_max_capacitance)};"]

    # The driver's arcs
    pad += ["      timing () {", '        related_pin : "c2p";', "        timing_sense : positive_unate;",
            "        timing_type : combinational;"]
    pad += timing_tables(job, job.drive, slews, loads, drive) + ["      }"]
    pad += ["      timing () {", '        related_pin : "c2p_en";', "        timing_sense : positive_unate;",
            "        timing_type : three_state_enable;"]
    pad += timing_tables(job, job.drive, slews, loads, drive, ("enable_rise", "enable_fall")) + ["      }"]
    pad += ["      timing () {", '        related_pin : "c2p_en";', "        timing_sense : negative_unate;",
            "        timing_type : three_state_disable;"]
    pad += timing_tables(job, job.disable, slews, loads, drive) + ["      }"]
    for pin in POWER_PINS:
        pad += ["      internal_power () {", '        related_pin : "c2p";', f"        related_pg_pin : {pin};"]
        for edge in EDGES:
            rows = [[drive_energy(job, slew, load, edge, pin) * 1e12 for load in loads] for slew in slews]
            pad += table(f"{edge}_power", power, slews, loads, rows, 8)
        pad.append("      }")

    # The path from c2p through the unloaded pad to p2c
    at = p2c.index("      internal_power () {")
    p2c[at:at] = (["      timing () {", '        related_pin : "c2p";', '        when : "c2p_en";',
                   '        sdf_cond : "c2p_en == 1\'b1";', "        timing_sense : positive_unate;",
                   "        timing_type : combinational;"]
                  + timing_tables(job, job.loop, loop_slews, loop_loads, loop) + ["      }"])

    # The driver's inputs
    inputs = []
    for pin in ("c2p", "c2p_en"):
        found = job.drive[min(slews), min(loads)].capacitance
        rise, fall = found[pin, "rise"] * 1e12, found[pin, "fall"] * 1e12
        inputs += [f"    pin ({pin}) {{", "      direction : input;", '      input_voltage : "core";',
                   "      related_power_pin : vdd;", "      related_ground_pin : vss;",
                   f"      max_transition : {decimal(INPUT_MAX_TRANSITION)};",
                   f"      capacitance : {decimal((rise + fall) / 2)};", f"      rise_capacitance : {decimal(rise)};",
                   f"      fall_capacitance : {decimal(fall)};", "    }"]
    return ["    pin (pad) {"] + pad + ["    }", "    pin (p2c) {"] + p2c + ["    }"] + inputs


def cell_group(job):
    lines = [f"  cell ({job.cell}) {{", f"    area : {decimal(job.area)};", "    pad_cell : true;",
             "    dont_touch : true;", "    dont_use : true;",
             f"    cell_leakage_power : {decimal(cell_leakage(job.leakage) * 1e12)};"]
    lines += pg_pins(job) + leakage_groups(job.leakage)
    if job.kind == "input":
        lines += input_pins(job)
    elif job.kind == "bidir":
        lines += bidir_pins(job)
    return lines + ["  }"]


def templates(jobs):
    lines = []
    for job in jobs:
        if job.kind not in ("input", "bidir"):
            continue
        grids = [("", job.slews, job.loads)]
        if job.kind == "bidir":
            grids += [("_drive", job.drive_slews, job.drive_loads), ("_loop", job.loop_slews, job.loop_loads)]
        for suffix, slews, loads in grids:
            for group, name, variable in (("lu_table_template", "delay", "input_net_transition"),
                                          ("power_lut_template", "power", "input_transition_time")):
                if name == "power" and suffix == "_loop":
                    continue
                lines += [f"  {group} ({name}_{job.cell}{suffix}) {{", f"    variable_1 : {variable};",
                          "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{listing(sorted(slews))}");',
                          f'    index_2 ("{listing(sorted(loads))}");', "  }"]
    return lines


def liberty(corner, jobs):
    name = library_name(corner)
    volts = rails(corner)
    vdd, vddio, temp = decimal(volts["vdd"]), decimal(volts["iovdd"]), decimal(float(corner["temp"]))
    lines = [f"/* {name}: written by ucp/views/characterise.py from the extracted netlists; do not edit */", "",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";']
    lines += [f"  voltage_map ({pin}, {decimal(volts[pin])});" for pin in ("vdd", "iovdd", "iovss", "vss")]
    lines += ["  voltage_map (GND, 0);", "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
              f"  default_max_transition : {decimal(MAX_TRANSITION)};"]
    for edge in EDGES:
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 10;", f"  slew_upper_threshold_pct_{edge} : 90;"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {temp};",
              f"  nom_voltage : {vdd};", f"  operating_conditions ({name}) {{", "    process : 1;",
              f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
              f"  default_operating_conditions : {name};"]
    for group, high, low in (("input_voltage", "vih", "vil"), ("output_voltage", "voh", "vol")):
        for level, top in (("pad", vddio), ("core", vdd)):
            lines += [f"  {group} ({level}) {{", f"    {high} : {top};", f"    {low} : 0;",
                      f"    {high[:2]}max : {top};", f"    {high[:2]}min : 0;", "  }"]
    lines += templates(jobs)
    for job in jobs:
        lines += cell_group(job)
    return "\n".join(lines + ["}", ""])


def write_libraries(found, corners, out=OUT):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        path = out / f"{library_name(corner)}.lib"
        path.write_text(liberty(corner, found[corner["name"]]))
        written.append(path)
    return written
