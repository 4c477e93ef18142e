"""ngspice runs for the command benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from .kit import ROOT
from .netlist import NetlistError, read_netlist


LIMITS = ROOT / "signoff" / "ucp_io.limits.toml"


class SimulationError(Exception):
    pass


def read_corners(path=LIMITS):
    """Each [[corner]] of the locked limits file: {name, process, vdd, temp, res, cap, vddio}."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append({"name": entry["name"], "process": entry["process"], "vdd": entry["vdd"],
                            "temp": entry["temp"], "res": entry["res"], "cap": entry["cap"],
                            "vddio": entry["params"]["vddio"]})
        except KeyError as missing:
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
    if not corners:
        raise SimulationError(f"{path}: no [[corner]]")
    return corners


def signoff_sim(bench, root, config="signoff/ucp_io.toml", who="sim"):
    """Run one bench at every corner with signoff sim; return the folder of its runs."""
    print(f"{who}: signoff sim {config} {bench}", flush=True)
    done = subprocess.run(["signoff", "sim", config, bench], cwd=root, capture_output=True, text=True)
    print(done.stdout.strip(), flush=True)
    folder = Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    if done.returncode != 0 or not folder.is_dir():
        raise SimulationError(f"signoff sim {bench} failed:\n{done.stdout}\n{done.stderr}")
    return folder


def environment():
    """The bench's settings from signoff's environment."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDDIO"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"the bench needs {', '.join(missing)} from signoff")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in needed}


def header(corner, pdk_root):
    """The model lines of a corner: {name, process, res, cap, temp, vdd, vddio}, as signoff's benches get them."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    return "\n".join([f"* {corner['name']}",
                      f".lib {models}/cornerMOSlv.lib mos_{process}",
                      f".lib {models}/cornerMOShv.lib mos_{process}",
                      f".lib {models}/cornerRES.lib res_{corner['res']}",
                      f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
                      f".lib {models}/cornerHBT.lib hbt_typ",
                      f".lib {models}/cornerDIO.lib dio_{process}",
                      f".include {models}/sg13g2_bondpad.lib",
                      ".option seed=1",
                      f".temp {corner['temp']}",
                      f".param vdd={corner['vdd']}",
                      f".param vddio={corner['vddio']}", ""])


def run(folder, name, body, header, netlist=None, signals=(), rows=2):
    """Run one deck in its own folder; return {signal: column} with 'time' or the sweep first."""
    folder = (Path(folder) / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "data.txt"
    lines = [f"{name}", f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{netlist}"')
    lines += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data} {' '.join(signals)}", ".endc", ".end", ""]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))

    # Outside signoff, give ngspice the kit's start-up file beside the deck
    settings = dict(os.environ, PDK="ihp-sg13g2")
    if not settings.get("SPICE_USERINIT_DIR"):
        start = Path(settings.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not start.is_file():
            raise SimulationError(f"the kit's .spiceinit is not at {start}")
        (folder / ".spiceinit").write_text(start.read_text())
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1200,
                              stdin=subprocess.DEVNULL, env=settings)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad or not data.is_file():
        raise SimulationError(f"{deck}: ngspice failed: {'; '.join(bad[:3]) or 'no data written'}")
    return read_table(data, signals, rows)


def read_table(path, signals=(), rows=2):
    """A wrdata table with its vector names: {name: column}, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: the table is empty")
    names = lines[0]
    missing = [signal for signal in signals if signal.lower() not in (name.lower() for name in names)]
    if missing:
        raise SimulationError(f"{path}: the table has no column {', '.join(missing)}")
    values = []
    for line_number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{line_number}: garbled row, not numbers: {' '.join(words)[:80]}") from None
        if len(row) != len(names) or not all(np.isfinite(row)):
            raise SimulationError(f"{path}:{line_number}: garbled row of {len(row)} values for {len(names)} columns")
        values.append(row)
    if len(values) < rows:
        raise SimulationError(f"{path}: {len(values)} rows where at least {rows} are needed")
    table = np.array(values, ndmin=2)
    return {name: table[:, i] for i, name in enumerate(names)}


def netlist_of(path, cell=None):
    """The extracted netlist, read once by the project's one reader."""
    try:
        return read_netlist(path, cell)
    except NetlistError as error:
        raise SimulationError(str(error)) from None


def subckt_ports(netlist, cell):
    return netlist_of(netlist, cell).ports


def transistors(netlist, model, drain):
    """The transistors of this model with a source or drain on the given net."""
    return [device for device in netlist_of(netlist).devices
            if device.model == model and len(device.nets) >= 4 and drain in (device.nets[0], device.nets[2])]


def clamp_gate(netlist, model, drain="pad"):
    """The gate net of the primary clamp: the net that gates most of this model's fingers on the pad.

    The clamp is found by its devices, not by its gate's name, so that a fault which renames or
    removes the gate net is still measured.
    """
    count = {}
    for device in transistors(netlist, model, drain):
        count[device.nets[1]] = count.get(device.nets[1], 0) + int(device.params.get("m", 1))
    if not count:
        raise SimulationError(f"{netlist}: no {model} has a terminal on {drain}")
    return max(count, key=count.get)


def probe(netlist, cell, net, instance="xdut"):
    """The ngspice vector of a net of the instance: a port is seen from outside."""
    return f"v({net})" if net in subckt_ports(netlist, cell) else f"v({instance}.{net})"


def clamp_device(netlist, gate, model, drain="pad"):
    """(W, L, fingers) of the transistors on the pad whose gate is this net, from an extracted netlist."""
    found = [(device.params["w"], device.params["l"], int(device.params.get("m", 1)))
             for device in transistors(netlist, model, drain) if device.nets[1] == gate]
    if not found:
        raise SimulationError(f"{netlist}: no {model} has its gate on {gate}")
    if len({(w, l) for w, l, _ in found}) != 1:
        raise SimulationError(f"{netlist}: the {model} on {gate} have unequal sizes")
    return found[0][0], found[0][1], sum(m for _, _, m in found)


def threshold(folder, name, header, model, w, l, fingers, polarity):
    """Threshold by the max-gm method at |VDS| = 0.1 V: extrapolated VGS at peak gm, less VDS/2."""
    sign = 1 if polarity == "n" else -1
    body = "\n".join([f"vd d 0 {sign * 0.1}", "vg g 0 0",
                      f"x1 d g 0 0 {model} w={w * 1e6:g}u l={l * 1e6:g}u m={fingers}",
                      f".dc vg 0 {sign * 2.0} {sign * 0.002}"])
    table = run(folder, name, body, header, signals=["i(vd)"])
    gate = np.abs(table[next(iter(table))])
    current = np.abs(table["i(vd)"])
    slope = np.gradient(current, gate)
    peak = int(np.argmax(slope))
    return gate[peak] - current[peak] / slope[peak] - 0.05


def time_beyond(time, volts, level):
    """Time from the first crossing above level to the last sample above it."""
    above = np.flatnonzero(volts > level)
    if above.size == 0:
        return 0.0
    return float(time[above[-1]] - time[above[0]])


CLAMPS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
PULSE, RISE, HELD = 5.625, 10e-9, 2e-6


# A bidirectional cell's driver inputs, which the input benches hold at 0 V so that its pad is not driven
DRIVER_INPUTS = ("c2p", "c2p_en")


def dut(netlist, cell):
    """The cell's instance in its netlist's port order, its driver inputs held low."""
    ports = subckt_ports(netlist, cell) if netlist else ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"]
    return [f"xdut {' '.join(ports)} {cell}"] + [f"v{port} {port} 0 0" for port in DRIVER_INPUTS if port in ports]


def pulse_deck(cell, mode, peak=PULSE, rise=RISE, held=HELD, netlist=None):
    """The ESD-like pulse on an input cell's pad through 50 ohm.

    PS: positive, iovss and vss grounded, iovdd and vdd floating with 100 pF. ND: the mirror image.
    """
    sign = 1 if mode == "ps" else -1
    grounded, floating = (("iovss", "vss"), ("iovdd", "vdd")) if mode == "ps" else (("iovdd", "vdd"), ("iovss", "vss"))
    lines = [*dut(netlist, cell),
             f"vpulse src 0 pwl(0 0 {rise} {sign * peak} {held} {sign * peak})",
             "rsource src pad 50"]
    lines += [f"v{net} {net} 0 0" for net in grounded]
    lines += [f"c{net} {net} 0 100p" for net in floating]
    lines += ["cload p2c 0 10f", f".tran 1n {held + 0.2e-6} uic"]
    return "\n".join(lines)


def clamp_thresholds(folder, header, netlist):
    """({polarity: threshold}, {polarity: gate net}) of the two primary clamps."""
    found, gates = {}, {}
    for polarity, model in CLAMPS.items():
        gates[polarity] = clamp_gate(netlist, model)
        w, l, fingers = clamp_device(netlist, gates[polarity], model)
        found[polarity] = threshold(folder, f"vth_{polarity}", header, model, w, l, fingers, polarity)
    return found, gates


def with_sense(netlist, cell, target, gate, model, rail, drain=None, sense="clampsense"):
    """A copy of the netlist whose clamp returns its current to the rail through a 0 V source, v<sense>.

    The clamp's transistors are those of this model on the given gate net (or on any of a set of gate
    nets), or, with no gate, those with a terminal on the given drain net.
    """
    gates = {gate} if isinstance(gate, str) else gate
    lines, inside, moved = [], False, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside and words and words[0].lower() == ".ends":
            lines.append(f"v{sense} {sense} {rail} 0")
            inside = False
        chosen = inside and len(words) > 5 and words[0][0] in "xX" and words[5] == model
        chosen = chosen and (gates is None or words[2] in gates) and (drain is None or drain in (words[1], words[3]))
        if chosen:
            for position in (1, 3):
                if words[position] == rail:
                    words[position] = sense
                    moved += 1
                    break
            line = " ".join(words)
        lines.append(line)
    if not moved:
        named = "any gate" if gates is None else " or ".join(sorted(gates))
        raise SimulationError(f"{netlist}: no {model} on {named} has a terminal on {rail}")
    Path(target).write_text("\n".join(lines) + "\n")
    return target
