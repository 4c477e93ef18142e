# Ucoupe

Ucoupe is a library of pad cells for the IHP SG13G2 process. Its input cells protect a
thick-oxide receiver with the capacitor-coupled clamps of Ker et al. ("On-Chip ESD
Protection Using Capacitor-Couple Technique in 0.5-um 3-V CMOS Technology", section II).
A GatPoly plate under the bond pad couples a pad transient onto the gates of the NMOS and
PMOS clamps, and a poly resistor holds that voltage while the clamp fingers turn on. The
cells fit the ring of the kit's own `sg13g2_io` cells: 80 by 180 um on `sg13g2_ioSite`, with
the kit's rails, and a 70 by 70 um bond pad of their own hanging below the cell.

Every cell is drawn by Python that writes Magic Tcl and runs Magic in batch. Every figure
comes from ngspice on the netlist that `signoff extract` writes.

## Cells

| cell | LEF class | state | datasheet |
|---|---|---|---|
| `ucp_in_gg` | PAD INPUT | built: grounded-gate clamps, secondary protection, receiver to `p2c` | [ucp_in_gg](doc/datasheets/ucp_in_gg.rst) |
| `ucp_fill10` | PAD SPACER | built: 10 um filler | [ucp_fill10](doc/datasheets/ucp_fill10.rst) |
| `ucp_in_cc` | PAD INPUT | built: capacitor-coupled clamps (Cn 70.8 fF, Cp 105.9 fF extracted), secondary protection, receiver to `p2c` | [ucp_in_cc](doc/datasheets/ucp_in_cc.rst) |
| `ucp_clamp_iovdd` | PAD POWER | built: `iovdd` pad with a 480 um coupled rail clamp to `iovss` | [ucp_clamp_iovdd](doc/datasheets/ucp_clamp_iovdd.rst) |
| `ucp_ground_iovss` | PAD POWER | built: `iovss` pad, with a p+ diode from `iovss` to `iovdd` | [ucp_ground_iovss](doc/datasheets/ucp_ground_iovss.rst) |
| `ucp_ground_vss` | PAD POWER | built: `vss` pad, with an n+ diode from `iovss` to `vss` and a p+ diode from `vss` to `iovdd` | [ucp_ground_vss](doc/datasheets/ucp_ground_vss.rst) |
| `ucp_clamp_vdd` | PAD POWER | built: `vdd` pad with a 480 um coupled rail clamp to `iovss`, without a load | [ucp_clamp_vdd](doc/datasheets/ucp_clamp_vdd.rst) |
| `ucp_bidir_cc` | PAD INOUT | built: 4 mA class driver on `iovdd` with its decoding on `vdd`, level shifters and a `vdd` detector that holds the shifters released and both output gates off while the supplies come up, beside the input cell's coupled clamps and receiver ([sizing on the schematic](doc/bidir_sizing.rst)); three-state arcs in the Liberty files, a Verilog model whose `pad` is a `bufif1` of `c2p` under `c2p_en` with their delays; in `ucp_array_row` and the segment | [ucp_bidir_cc](doc/datasheets/ucp_bidir_cc.rst) |
| `ucp_fill1`, `ucp_fill2`, `ucp_fill5` | PAD SPACER | built: 1, 2 and 5 um fillers, rails only | [ucp_fill1](doc/datasheets/ucp_fill1.rst), [ucp_fill2](doc/datasheets/ucp_fill2.rst), [ucp_fill5](doc/datasheets/ucp_fill5.rst) |
| `ucp_corner` | PAD SPACER | built: 180 um corner on `sg13g2_cornerSite`, the rails turned through it | [ucp_corner](doc/datasheets/ucp_corner.rst) |

The open items are listed, each with its reason, in `signoff/pending`.

## Benches

The benches in `benches/` are command benches that signoff runs on the netlists it extracts, at the
typ and slow corners of the specification.

| bench | cell | what it measures |
|---|---|---|
| `couple` | `ucp_in_cc` | the 5.625 V PS and ND pulses coupled onto the clamp gates, their hold, and the hand calculation beside them (`benches/couple.py` with the cell's name; on a bidirectional cell also its output gates at each peak, the driver's inputs held low) |
| `signal` | `ucp_in_cc` | 3.3 V edges after a long idle: margins to threshold, residual gate offsets, DC pad leakage, clamp charge per edge (`benches/signalling.py` with the cell's name) |
| `monitor` | `ucp_in_cc` | the monitor NMOS of Ker et al. (section III): the gate voltage read back from the monitor's drain drop |
| `clamp`, `clamp_vdd` | `ucp_clamp_iovdd`, `ucp_clamp_vdd` | the 5.625 V pulse on the cell's supply pad, the 1 us power-up ramp to its supply and the DC leakage of the rail clamp, with the hand calculation beside them (`benches/clamp.py` with the cell's name) |
| `pad_cc`, `pad_gg` | `ucp_in_cc`, `ucp_in_gg` | pad capacitance, DC leakage and the NMOS clamp's current under the PS pulse, for the comparison in `doc/cc_vs_gg.rst` |
| `ground_iovss`, `ground_vss` | `ucp_ground_iovss`, `ucp_ground_vss` | each diode's forward drop at 1 and 10 mA and its reverse current at vddio, for the datasheets |
| `couple_bidir`, `signal_bidir` | `ucp_bidir_cc` | the `couple` and `signal` benches on the bidirectional cell, its driver held off |
| `drive_bidir` | `ucp_bidir_cc` | what only an output has (`benches/drive.py`): the current at 0.4 V from each rail, the clamp margins while the cell's own driver swings its unloaded pad, and the pad current after `iovdd` has come up with `vdd` at 0, and the charge through the output transistors while `iovdd` and then `vdd` ramp up with `c2p_en` held low |

`tests/test_bidir.py` runs the three benches of `ucp_bidir_cc` on its schematic too.
`tests/test_drive_hand.py` compares its drive currents with a hand calculation on the kit's PSP
cards (`ucp/study/drive.py`), and its clamp peaks at the driver's own edges with a second
simulation of the coupling network alone, driven by the full run's pad waveform.

`make reports` reruns the schematic sizing sweep (`doc/sizing.rst`), the monitor sweep
(`doc/monitor_sweep.csv`) and the comparison of
the coupled and grounded-gate cells (`doc/cc_vs_gg.rst`), and compares `ucp_clamp_iovdd` and
`ucp_clamp_vdd` with the kit's `sg13g2_IOPadIOVdd` and `sg13g2_IOPadVdd` (`doc/clamp_vs_kit.rst`). It also
writes the load and hold study of `ucp_clamp_vdd` (`doc/clamp_vdd_sizing.rst`, `python3 -m ucp.study.vddsizing`),
the driver study of `ucp_bidir_cc` on its schematic (`doc/bidir_sizing.rst`, `python3 -m ucp.study.bidir`)
and the timing report (`doc/timing.rst`) from the Liberty files in `lib/`. It takes several minutes.

## Receiver

Both input cells share one receiver. The pad reaches node `core` through a 580 ohm rppd resistor (typ),
which small grounded-gate hv clamps hold between the rails (the secondary protection). An hv
inverter on `iovdd` turns `core` into `inb` and sets the input threshold near the middle of the
3.3 V swing. A latch on `vdd` then shifts the level down. Two hv NMOS pull its sides low, one from
`core` and one from `inb`, and two cross-coupled lv PMOS pull them high with the whole of `vdd` as
overdrive. The side that `inb` pulls low is `p2c`. Every hv device keeps the kit's length for a
3.3 V gate (0.6 um NMOS, 0.5 um PMOS).

At the kit's smallest table point (0.12 ns input transition, 0.024 pF load) the typical Liberty
file gives these delays from `pad` to `p2c`. They come from `make liberty`, which wrote the files
in `lib/`.

| figure | `ucp_in_cc` | `ucp_in_gg` | kit's `sg13g2_IOPadIn` |
|---|---|---|---|
| rise delay, 0.12 ns input | 0.169 ns | 0.169 ns | 0.083 ns |
| fall delay, 0.12 ns input | 0.140 ns | 0.140 ns | 0.450 ns |
| rise delay, 3.5 ns input | 0.361 ns | 0.360 ns | 0.083 ns |
| fall delay, 3.5 ns input | 0.349 ns | 0.348 ns | 2.223 ns |
| pad capacitance | 0.685 pF | 0.616 pF | 0.221 pF |

The kit's cell switches at a low input threshold, so its fall delay grows with the input
transition. Ucoupe's threshold sits near mid-swing, and both edges grow alike. The pad
capacitance of a Ucoupe cell includes its own bond pad and clamps, while the kit's excludes its
separate bond pad. `doc/timing.rst` gives more table points at both corners.

## Liberty files and Verilog models

| command | what it writes |
|---|---|
| `make liberty` (`python3 -m ucp.views.characterise [--jobs N] [--out DIR] [CELL ...]`) | `build/lib/ucp_io_typ_1p20V_3p30V_25C.lib` and `build/lib/ucp_io_slow_1p08V_3p00V_125C.lib`, from ngspice on the netlists that `signoff extract` writes into `build/extracted`, one run a folder under `build/characterise` and one ngspice thread a run |
| `make models` (`python3 -m ucp.views.verilog [--typ LIB] [--slow LIB] [--out build/verilog] [CELL ...]`) | `build/verilog/CELL.v`, a model of each cell that both Liberty files hold, with the ports of its LEF, an `assign` from each Liberty `function` (a `bufif1` where the pin has a `three_state`) and a `specify` path for each arc |
| `python3 -m ucp.docs.report timing [--typ LIB] [--slow LIB]` | `doc/timing.rst`, the pad capacitance and the `pad` to `p2c` tables of `ucp_in_cc` and `ucp_in_gg` beside the kit's `sg13g2_IOPadIn` at three table points |

The Liberty files follow the kit's own I/O library. Every built cell is in them, and the corners
are those of `signoff/ucp_io.limits.toml`. Characterisation runs eight workers by default
(`make liberty JOBS=N`), and the same netlists give the same bytes.

| figure | how it is found |
|---|---|
| delay and transition tables | a straight pad ramp from the DC state, rising and then falling, on the kit's `sg13g2_IOPadIn` indices, timed from `pad` at vddio/2 to `p2c` at vdd/2 and from 10 to 90 % of the swing |
| extra index points | added where the curvature through three neighbouring points puts linear interpolation more than 2 % and 1 ps off in the middle of an interval |
| `max_capacitance` | the load at which the slower `p2c` transition reaches `default_max_transition` (1.2 ns) with the pad ramping in 3.5 ns, by the secant method |
| pad capacitance | the pad's charge over its swing, from the start of a 0.12 ns ramp until 2 ns after its end |
| leakage | every source at DC with the pad low and with it high, the pad's own source counted with `iovdd` |
| internal power | the energy in pJ that `iovdd` and `vdd` give for each edge, less their leakage and, on the rise, the load's CV² |

`ucp_bidir_cc` has the receive tables above, with `c2p` and `c2p_en` held low so that its driver is
off, and the driver's arcs of the kit's `sg13g2_IOPadInOut4mA` on that cell's own indices (`c2p` or
`c2p_en` slew 0.02 to 2.5 ns, `pad` load 1 to 10 pF).

| figure of `ucp_bidir_cc` | how it is found |
|---|---|
| `c2p` to `pad` | a straight `c2p` ramp with the driver enabled, rising and then falling, timed from `c2p` at vdd/2 to `pad` at vddio/2, each edge held 20 us |
| `c2p_en` to `pad`, `three_state_enable` | in the same run, the pad released low by `c2p_en`, `c2p` raised, and the pad enabled high by a `c2p_en` ramp, then the same from high to low, timed from `c2p_en` at vdd/2 |
| `c2p_en` to `pad`, `three_state_disable` | the driven pad released by a falling `c2p_en` ramp into 1 kohm to the other rail and the load, until the pad has moved 10 % of vddio; `cell_rise` from low, `cell_fall` from high; the transition is the released pad's, from 10 to 90 % of its way to the pull's rail |
| `c2p` to `p2c` | the path through the pad with no load on it but its own, on a 3 by 3 grid within the same ranges, under `when : "c2p_en"` |
| `pad` capacitance and max_capacitance of `p2c` | as an input cell's, with the driver off |
| `max_capacitance` of `pad` | the load at which the slower `pad` transition reaches 1.2 ns with `c2p` ramping in 2.5 ns |
| `c2p` and `c2p_en` capacitance | their sources' charge over the swing during their ramps at 0.02 ns and 1 pF |
| leakage | every supply at DC in each state of `c2p` and `c2p_en`, the pad floating while the driver is off |
| internal power of `c2p` to `pad` | the energy of each 20 us edge, less the leakage of the state that the edge leaves and, on the rise, the load's CV² on `iovdd`, since the coupled clamps conduct for microseconds after a pad edge |

The pad's capacitive current flows into `iovdd` on one edge and out of it on the other, so the
`iovdd` internal power of the input cells is negative on the rising edge. Only the sum of both
edges is meaningful there.

Each `specify` delay is one entry of the slow table, its smallest, where that entry also lies within
the typical table's range, so that one number stands for both corners. The driver's arcs of
`ucp_bidir_cc` are about twice as slow at slow as at typ, so their ranges do not meet. There the path
gives `min:typ:max`, the typical table's entry at that point as min and typ and the slow table's as
max, and a simulator picks the corner with its delay selection (Icarus: `-T min`, `typ` or `max`).
The writer stops where the slow entry lies below the typical one, and it names the cell, the arc and
both ranges. An enable and its disable form one path of six delays: 0 to 1 and z to 1 from the
enable's `cell_rise`, 1 to 0 and z to 0 from its `cell_fall`, 0 to z and 1 to z from the disable's
`cell_rise` and `cell_fall`. The comment beside each path names the entries, so that you can quote
them in a datasheet.

## Antenna figures in the LEF

Every signal pin of a Ucoupe LEF carries `ANTENNADIFFAREA`, and `ANTENNAMODEL OXIDE1` with
`ANTENNAGATEAREA` where its net reaches a gate, in the form of the kit's standard-cell LEF. The LEF
writer measures both on the built GDS with KLayout and joins the layers as the kit's antenna rule
deck does, from GatPoly and Cont up through every metal and via to TopMetal2. A gate is GatPoly
over Activ, and a diffusion is Activ outside GatPoly. Magic writes a poly resistor's body on
PolyRes alone, which the antenna deck does not read, while the kit's extra deck takes GatPoly and
PolyRes together as drawn poly. The writer follows the extra deck, so the `pad` pin of an input
cell reaches the receiver's gates through its rppd resistor. The committed LEF files hold these
figures.

| cells | pin | `ANTENNAGATEAREA` (um2) | `ANTENNADIFFAREA` (um2) |
|---|---|---|---|
| `ucp_in_cc`, `ucp_in_gg` | `pad` | 10.32 | 163.2 |
| `ucp_in_cc`, `ucp_in_gg` | `p2c` | 0.1625 | 5.12 |

`tests/test_lef.py` finds the same areas by a second route, from the transistors of the extracted
netlist with the poly resistors taken as joins. Supply pins carry no antenna figures.

## Datasheets

Each built cell has a one-page datasheet in `doc/datasheets/`, written by `ucp/docs/datasheet.py`. A page
gives the cell's function and use in a ring, its pins, every row of the specification at typ and
slow beside its limit, its area and the checks it passed, and its Liberty figures beside the
kit's equivalent cell. The coupled cells add their coupling network, the hand calculation's
extremes and a plot of the clamp gate's peak against the pulse (`CELL_coupling.svg`). The page of
`ucp_bidir_cc` sets its driver's and receiver's arcs at one table point each, its pad capacitance,
leakage and drive beside those of the kit's `sg13g2_IOPadInOut4mA`. It also says what signoff does
not simulate for the cell and what stands in, and the generator stops where the run's arcs check
leaves out something other than what the page says.

| command | what it does |
|---|---|
| `make signoff` | the whole library run. When the run starts, it records the commit and the number of changed tracked files in `build/signoff/ucp_io/run.txt`, so leave the tracked files alone until the run ends. |
| `make datasheets` (`python3 -m ucp.docs.datasheet [CELL ...]`) | writes the pages from the last whole run (its `report.json` and `spec/values.csv`), the Liberty files in `lib/`, the LEF files in `lef/` and the run's extracted netlists. It runs the pad benches of `ucp_in_cc` and `ucp_in_gg` again with `signoff sim` and prints each page it writes. |
| `make pages` (`python3 -m ucp.docs.datasheet --check`) | writes the pages again into `build/datasheets/` after a fresh whole run, and fails where a committed page's words differ or one of its figures lies more than 1 % (or one unit of its last printed digit) from the run. It also fails where a page is estimated at more than one printed page (80 lines of 125 characters, A4 at 8 pt with 10 mm margins). |

The generator refuses a run that did not end in SIGNOFF PASS or SIGNOFF OPEN, a run that left
checks out, and a missing or garbled `values.csv`, and says which file and line it could not read.
Commit the pages after a run at a clean commit, so that the commit each page names is the one
that made its figures.

## Pad-frame segment

The segment in `segment/` is a small chip corner that proves the cells in a real layout. Its top,
`ucp_segment`, clocks two flip-flops `q` and `p` from a `ucp_in_cc` input and feeds them from the
`ucp_bidir_cc` pad `b_pad`. Gates after the flip-flops drive four of the kit's output pads.
OpenROAD-flow-scripts places the ring with OpenROAD's pad commands, routes the core and writes
a GDS on a die of 1 by 1 mm.

The core also drives `b_pad`. Whenever the pad's value differs from `q`, `p` rises, and `ucp_bidir_cc`
drives `q` onto the pad for one cycle with `p` as its `c2p_en`. The flip-flops read that value back
through `p2c`, which loads `q` again and clears `p`, so the core lets go of the pad in the next cycle.
The testbench drives `b_pad` only while its model of `p` is low, checks the pad against the core's
`q` while it is high, and fails a run in which either side never drives.

| file | holds |
|---|---|
| `segment/rtl/ucp_segment.v` | the top, with every pad instance of the ring |
| `segment/tb/ucp_segment_tb.sv` | the Verilator testbench, which checks every output pad and `b_pad` in both directions against a model of the core |
| `segment/ucp_segment.sdc` | a 20 ns clock on `clk_pad`, and budgets of 4 ns at each pad against the clock pin's edge, both ways at `b_pad` |
| `segment/config.mk` | the flow's configuration. It reads the kit's I/O cells from `$PDK_ROOT`, because the platform's copy of their Liberty lacks the analog pad, and the Ucoupe cells from `lef/`, `lib/` and `build/gds/` |
| `segment/footprint.tcl` | the ring, after the platform's `pad.tcl` |
| `segment/kit_groups.txt` | the kit's I/O cells grouped by their edge bands, written by `make kit-groups` |

The footprint script lists each side's cells in order from its corner, and places them so that
they abut. It calls `place_bondpad` for the kit's pads by their instance names, and
`place_io_terminals` for the pads of the Ucoupe signal cells, the supply pins of `ucp_clamp_iovdd` and `ucp_clamp_vdd`
and the ground pins of `ucp_ground_iovss` and `ucp_ground_vss`, whose bond pads are their own. It stops with a message such as
`Pad budget: IO_SOUTH needs 350.0 um, but a side of this die has 349.0 um between its corners.`
when a side's cells do not fit.

The segment is powered through `ucp_clamp_iovdd`, `ucp_clamp_vdd`, `ucp_ground_iovss` and
`ucp_ground_vss`. The ring also holds one kit cell of each edge-band group between two Ucoupe cells,
each kit filler width between two `ucp_fill10`, and the kit's corner with `u_pad_clk` and
`u_pad_iovdd` on its two sides. The kit's `sg13g2_IOPadIOVss`, `sg13g2_IOPadVss`,
`sg13g2_IOPadIOVdd` and `sg13g2_IOPadVdd` stand there only for their edge bands.

The ring holds 15 pad cells, the nine kit cells of the edge-band groups and six Ucoupe pads, in the
four 360 um sides of a die of 1 by 1 mm. They fit only because the kit fillers are spread over three
sides and the Ucoupe pads stand between kit pads, so that each side needs few `ucp_fill10`. There is
no room for a sixteenth pad, so `ucp_bidir_cc` is the only Ucoupe data pad and `ucp_in_cc` serves the
clock only. `ucp_in_gg` has no place in the ring. It stays in the library, where the abutment row and
the edge-band check prove it.

| side, from its corner | cells |
|---|---|
| south | `ucp_in_cc` (`clk_pad`), `sg13g2_IOPadOut16mA` (`q_pad`), `ucp_bidir_cc` (`b_pad`), `sg13g2_IOPadOut4mA` (`x4_pad`), then the 20 um kit filler between two `ucp_fill10` |
| east | `ucp_fill10`, `sg13g2_IOPadOut30mA` (`x30_pad`), `ucp_ground_iovss`, `sg13g2_IOPadTriOut30mA` (`t30_pad`), `ucp_fill10`, `sg13g2_IOPadAnalog` (`ana_pad`), two `ucp_fill10` |
| north | the 50, 10 and 1 um kit fillers, each between two `ucp_fill10`, then `sg13g2_IOPadIOVss`, `ucp_clamp_vdd`, `sg13g2_IOPadVdd`, `ucp_fill10`, `ucp_fill5` and two `ucp_fill2` |
| west | `ucp_clamp_iovdd`, `sg13g2_IOPadIOVdd`, `ucp_ground_vss`, `sg13g2_IOPadVss`, then the 5 and 2 um kit fillers, each between two `ucp_fill10`, then `ucp_fill2` and `ucp_fill1` |

Ucoupe fillers close every side to its 360 um, so `place_io_fill` finds nothing to fill. The footprint
stops with `[ERROR PAD-0904]` if it ever places a kit filler outside the junction row. The corners stay
the kit's `sg13g2_Corner`, because `place_corners` puts one master at all four corners and the kit's corner
would otherwise leave the only run that checks it; `ucp_corner` is proven by its own array.

The analog pad stands in the ring for its edge
band. It brings `ana_pad` to its bond pad and leaves its core side open.

| command | what it does |
|---|---|
| `make segment` | runs the flow afresh into `build/segment`, one stage at a time with its time and log, then the junction check on the final DEF and on the routed GDS |
| `make segment-signoff` | the above, then the segment's whole sign-off, `signoff run signoff/segment.toml` |
| `make kit-drc` (`python3 -m ucp.checks.kitdrc GDS --kit-lef LEF --lef LEF ... [--jobs N] [--decks DIR] [--out DIR]`) | `make segment`, then the kit's own DRC decks on every junction of a kit cell with a Ucoupe cell in the routed GDS and in rows of the Ucoupe fillers and corner between kit cells (below). Exit 1 on a marker that no kit master makes alone, 2 on a missing deck, a missing or garbled file or a report it cannot read. |
| `python3 -m ucp.checks.kitrows --kit-gds GDS --kit-lef LEF --lef LEF ... --gds GDS ... [--groups FILE] [--fillers CELL ...] [--no-corner] [--base GDS] [--out GDS]` | writes the rows of Ucoupe fillers and corner between kit cells, below the top cell of the base layout or alone. Exit 2 on a missing or garbled file or a cell that no LEF or layout given holds. |
| `make kit-groups` (`python3 -m ucp.checks.edgeband --groups --lef LEF [--cell NAME ...] [--width NAME=W] [--out FILE] LIBRARY.gds`) | groups the named cells of one library layout, or every macro of the LEF, and prints a group a line with its members in the LEF's order. Cells whose left and right bands (every layer within 2 um inside and 1 um outside a side edge) are both equal form one group. The kit's 15 pad cells fall into 9 groups, and each filler and the corner stand alone. Exit 2 on a missing or garbled file or a cell that the layout lacks. |
| `python3 -m ucp.checks.junctions LAYOUT --groups segment/kit_groups.txt --lef LEF ...` | reads the placed components of a DEF, or the instances of LEF masters in the top cell of a GDS when LAYOUT ends in `.gds`, and the sizes of their masters, and checks that some member of each pad group has both side edges (those of the cell height) covered by abutting Ucoupe cells, each kit filler by narrow Ucoupe cells (`CLASS PAD SPACER`), and some `sg13g2_Corner` two of its edges. It prints each requirement with the instances that meet it, or those that came closest. Exit 1 when one is missing, 2 on a missing or garbled file, a DEF line it cannot parse or a master that no LEF given holds. |

Abutment means equal edge coordinates, so a 1 nm gap or overlap is no junction. Give the LEF of
every master in the DEF, including the standard cells' LEF when the DEF holds the core.

`signoff/segment.toml` is a block configuration. It includes `signoff/segment.limits.toml`, which
holds only what the specification fixes: the kind, the kit, the die bound (1 mm2 as a goal on
`die_area_um2`), the clock, the pad budgets and the corners. The Ucoupe cells are `[[macro]]`
entries with their LEF, GDS, Liberty, schematic and Verilog model, and the kit's I/O cells are the
kit's own black boxes. The board's 5 pF load lies within the delay tables of the kit output pads and
of `ucp_bidir_cc` (1 to 10 pF) but above their `max_capacitance`, so their `pad` pins are listed
under `[[timing.macro_pin]]`. The Ucoupe cells have no fast Liberty yet, so the segment is timed at
the slow and typical corners only, and that item is open in `signoff/pending`. Its electrical check
holds the inout port `b_pad` to the `max_capacitance` of the board's driver while the board's own 5
pF sits on the same port, which no pad can meet, so that item stands in `signoff/pending` as a
`tool:` row. The main figures of the segment's last recorded run are in `runs/signoff.csv`, and each
whole run must lie within 2 % of them. After a change that moves them, run `signoff run
signoff/segment.toml --record` and commit the file.

### Kit junctions in full geometry

signoff's drc of the segment takes the kit's I/O cells as black boxes. It keeps their metal and
NWell shapes within 3 um of the rest of the layout, so metal and well spacing across a junction is
judged, but the Activ, pSD, nSD, GatPoly, Cont and implants of a kit cell are never set beside a
Ucoupe cell's. The kit draws Activ strips up to its cell edge and pushes pSD 0.18 um and NWell
0.62 um past it. `make kit-drc` judges those junctions with the kit's own decks, and
`brief:segment_kit_junctions` in `signoff/pending` names it as the stand-in.

The segment never sets a Ucoupe filler between two kit cells, nor `ucp_corner` beside one, so the
target first writes rows below the routed die into a copy of its GDS (`python3 -m ucp.checks.kitrows`).
Each row runs from one `ucp_corner` to the next through five kit cells, taken in turn from the
edge-band groups of `segment/kit_groups.txt`, with `ucp_fill1`, `ucp_fill2`, `ucp_fill5` and
`ucp_fill10` between them in that order. Every kit cell takes each place of a row once, so each of
its sides meets each filler and the corner. The rows alternate between the orientations of the
segment's south and west sides, so the corner meets kit cells on both of its arms, and the kit's
corner gets a filler on each arm with a kit cell beyond it. Each kit pad stands on the platform's
bond pad where the segment's ring sets it, so that one run of its master alone serves the segment
and the rows.

The target then reads that GDS, which holds every cell's whole geometry, and cuts one clip for each
set of kit instances that abut Ucoupe cells. Kit instances on the two sides of a Ucoupe filler or
corner belong to one set, because a narrow filler sets them within reach of each other. A clip holds
the set, every cell that abuts one of its kit instances, and the bond pads that the ring placed
against them. Several clips are placed 200 um
apart in one layout, and the kit's `run_drc.py` runs its main deck (`ihp-sg13g2.drc`) and its extra
deck (`sg13g2_maximal.drc`) on each layout, one thread a run and `JOBS` runs in parallel. Each kit
master of a clip that holds a marker is then run alone, with its bond pad where the ring gave it
one. A clip's marker passes only where the same rule marks the same place of that master alone,
taken in the master's own frame, within 0.01 um on each side of the marker's box. Any other marker
fails the target, which prints its rule, its place on the die and the nearest junction.

| setting | reason |
|---|---|
| `--no_density` | the segment has no Activ or GatPoly fill, and the kit's GFil.g marks any such die. Density is therefore not judged on the segment. A density marker that still shows fails and names density. |
| `--run_mode=flat` | in deep mode the decks report a marker inside a cell placed more than once at one of its places only |

The kit's pads make markers of their own with the bond pad (Pad.kR, Pad.fR, Pad.d1R) and have
off-grid Metal1 pins, so every pad clip holds markers that its master alone makes too.

## The project's own checks

`signoff` is the project's sign-off, and only its last line of SIGNOFF PASS signs a run off. Some
things that a pad library needs judged lie outside what it looks at, so `ucp/checks` holds the
project's own checks beside it. signoff's `original` check compares each cell with the kit's
standard cells only, so `make original` compares every Ucoupe cell with every cell of the kit's
I/O library and with the platform's bond pad. signoff's block drc takes the kit's I/O cells as
black boxes, so `make kit-drc` runs the kit's own DRC decks on the segment's junctions of kit and
Ucoupe cells in full geometry, as the section on kit junctions describes. The edge-band and
junction checks make sure that the cells can abut one another and the kit's cells in a ring,
which no check of signoff asks.

| check | command | what signoff leaves out |
|---|---|---|
| likeness to the kit's I/O cells and the bond pad | `make original` (`python3 -m ucp.checks.original`) | its `original` check knows the kit's standard cells only |
| equal edge bands | `make edgeband` (`python3 -m ucp.checks.edgeband`) | no check compares the bands that abutting pad cells set against each other |
| ring junctions | `python3 -m ucp.checks.junctions`, run by `make segment` | no check asks that the ring abuts each kind of kit cell to Ucoupe cells |
| kit DRC of the segment's junctions | `make kit-drc` (`python3 -m ucp.checks.kitdrc`) | its block drc keeps only the metal and NWell of a kit I/O cell |
| receive path of `ucp_bidir_cc` | `python3 -m ucp.checks.receive NETLIST [--corners typ slow]` | its logic check takes an inout pin with a function as an output only, so it never drives `pad` |
| Liberty arcs of `ucp_bidir_cc` | `make bidir-arcs` (`python3 -m ucp.checks.bidir_arcs NETLIST --typ LIB --slow LIB [--corners typ slow]`) | its arcs check takes `pad` as an output only, so it skips the `three_state_disable` arcs, finds no input sequence for the `three_state_enable` arcs, measures no capacitance on `pad` and does not simulate the `pad` to `p2c` arc |

`make bidir-arcs` simulates the extracted `ucp_bidir_cc` again at typ and slow, with decks of its own, and
compares each figure below with the Liberty file at one table point. It exits 1 when a figure disagrees, and 2 when
a file is missing or cannot be read or a simulation fails.

| figure | table point | second simulation | agreement |
|---|---|---|---|
| `pad` to `p2c` `cell_rise`, `cell_fall` and both transitions | 0.12 ns, 0.024 pF | each pad ramp on its own from the DC state, `c2p` and `c2p_en` at 0 V | 5 % or 2 ps |
| `c2p_en` to `pad` `three_state_enable` `cell_rise`, `cell_fall` and both transitions | 0.02 ns, 1 pF | the pad set at the other rail by an initial condition with the driver off, then enabled by a `c2p_en` ramp | 5 % or 2 ps |
| `c2p_en` to `pad` `three_state_disable` `cell_rise`, `cell_fall` and both transitions | 0.02 ns, 1 pF | the driver enabled against 1 kohm to the other rail until `c2p_en` falls, timed until the pad has moved 0.1 of vddio, and the pad's way to the pull's rail from 10 to 90 % | 5 % or 2 ps |
| `pad` `capacitance`, `rise_capacitance` and `fall_capacitance` | | the small-signal capacitance at 100 MHz, averaged over 16 bias points across the swing, plus the coupled NMOS clamp's conduction over the characteriser's 2 ns window, from the pad current held after a 1 ns ramp | 1 % |
| `pad` `capacitance` | | a hand calculation: the wiring on `pad`, and the junctions and gate overlaps of the transistors on `pad` from their AD, PD and W and the kit's PSP cards | 25 % |

The hand calculation leaves out the receiver behind the rppd resistor, the clamp gates that follow the pad through
their plates, the bias of the gate overlaps and the junctions' temperature. It only has to catch a factor of 2.

## Using the cells in your own ring

Ucoupe cells place in the same IO rows as the kit's `sg13g2_io` cells, so you can put them into an
OpenROAD-flow-scripts design on the `ihp-sg13g2` platform beside the kit's pads. `segment/config.mk`
and `segment/footprint.tcl` are a complete example.

1. Build the cells with `make`. The GDS files are in `build/gds/`, and the LEF and Liberty files in
   `lef/` and `lib/`.
2. In your `config.mk`, turn off the platform's own copies of the I/O views and list the kit's, as
   the segment does, because the platform's copy of the I/O Liberty lacks `sg13g2_IOPadAnalog`. List
   the kit's I/O LEF before the Ucoupe LEF files, because a Ucoupe LEF takes its site
   `sg13g2_ioSite` from it, and give the Ucoupe GDS and Liberty files beside the kit's:

   ```make
   export LOAD_ADDITIONAL_FILES = 0
   KIT_IO = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io
   UCOUPE = /path/to/ucoupe
   export ADDITIONAL_LEFS = $(KIT_IO)/lef/sg13g2_io.lef $(PLATFORM_DIR)/lef/bondpad_70x70.lef \
     $(UCOUPE)/lef/ucp_in_cc.lef $(UCOUPE)/lef/ucp_fill10.lef
   export ADDITIONAL_GDS = $(KIT_IO)/gds/sg13g2_io.gds $(PLATFORM_DIR)/gds/bondpad_70x70.gds \
     $(UCOUPE)/build/gds/ucp_in_cc.gds $(UCOUPE)/build/gds/ucp_fill10.gds
   export ADDITIONAL_SLOW_LIBS = $(KIT_IO)/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib \
     $(UCOUPE)/lib/ucp_io_slow_1p08V_3p00V_125C.lib
   export ADDITIONAL_TYP_LIBS = $(KIT_IO)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib \
     $(UCOUPE)/lib/ucp_io_typ_1p20V_3p30V_25C.lib
   ```
3. In your Verilog, instantiate a Ucoupe cell as you would the kit's pad, for example
   `ucp_in_cc u_pad_a (.pad(a_pad), .p2c(a));`. Mark a supply pad, which has no signal pin, with
   `(* keep *)`, or Yosys drops it.
4. In your footprint script, place Ucoupe cells with `place_pad` like the kit's, and fillers with
   `place_pad -master`. Give `place_bondpad` only the kit's pads. A Ucoupe cell draws its own
   70 by 70 um bond pad below its origin, so call `place_io_terminals` on its `pad` pin (or on the
   supply pin of a supply or ground pad) instead. `place_corners` takes `ucp_corner` or the kit's
   `sg13g2_Corner`. Close each side with `ucp_fill10`, `ucp_fill5`, `ucp_fill2` and `ucp_fill1`, or
   leave the gaps to `place_io_fill` and the kit's fillers.
5. Check the routed ring. `python3 -m ucp.checks.junctions` shows which cells abut, and
   `python3 -m ucp.checks.kitdrc` runs the kit's decks on every junction of a kit cell with a Ucoupe
   cell. The `kit-drc` target of the `Makefile` gives the arguments.

`tests/test_ring_use.py` loads the platform's tech LEF, the kit's I/O LEF and Liberty and every
Ucoupe LEF and Liberty file into OpenROAD, links a netlist with one instance of each Ucoupe cell at
both corners, and fails on any warning that a master has no Liberty cell.

## Use

On a fresh machine, these two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | builds every cell (Magic Tcl, GDS, LEF), extracts and characterises it, writes the Verilog models, and copies the committed views into `magic/`, `lef/`, `lib/`, `verilog/` and `cells/` |
| `make test` | what CI runs: a rebuild and extraction of every cell, the likeness check against the kit's I/O cells, the edge-band check and `make receive`, then five parts side by side: the characterisation of the Liberty files and models followed by `make bidir-arcs`, the unit tests and the segment's flow, which read the committed views, then `signoff run signoff/ucp_io.toml` with the check of the committed datasheets against that run once the views are built, and, after the segment's flow, its whole sign-off and the kit DRC of its kit junctions |

`.ci/run` installs what CI needs and calls `make test`. The unit tests run one pytest-xdist worker a
core, each test in a run folder of its own. While the parts run side by side, each line of their
output starts with the step that wrote it (`unit`, `pages`, `segment`, `segment-signoff` or
`kit-drc`), and `make test` fails when any part fails.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, logic, Liberty and its arcs, and the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| Magic | drawing every cell from the Tcl in `magic/` |
| KLayout (Python module `klayout`) | finishing the GDS, writing LEF, the likeness check |
| ngspice | benches and characterisation |
| Icarus Verilog (`iverilog`, `vvp`) | the unit test that runs a Verilog model with its `specify` delays |
| the IHP SG13G2 kit in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME` | the ring template and the bond pad, read at build time, and the segment's flow |
| OpenROAD, Yosys and Verilator | the segment's flow and its testbench |
| Python 3.10 or newer with numpy, and pytest, pytest-xdist and docutils for the tests | the generators and tests |

## Layout of the repository

| path | holds |
|---|---|
| `ucp/kit.py`, `ucp/netlist.py`, `ucp/sim.py` | the ring template and the kit's paths, the netlist reader and the ngspice runner |
| `ucp/draw/` | the Magic writer, devices, rings, finishing, the LEF writer with its antenna figures, the abutment row and one module a cell family |
| `ucp/study/` | the hand calculations of the clamp gates and of the ground pads' diodes with the kit's model cards, the schematic sweep of the plates and its sizing report |
| `ucp/views/` | the characteriser, the Liberty writer and reader and the Verilog model writer |
| `ucp/checks/` | the project's own checks beside signoff (above) |
| `ucp/docs/` | the datasheets, their plot and readers, and the reports |
| `benches/` | command benches |
| `cells/` | schematics, written apart from the layout |
| `magic/`, `lef/`, `lib/`, `verilog/` | committed views, all generated |
| `signoff/` | `ucp_io.toml`, the locked `ucp_io.limits.toml`, `segment.toml`, `segment.limits.toml` and `pending` |
| `runs/signoff.csv` | the segment's recorded figures, written by `signoff run signoff/segment.toml --record` |
| `segment/` | the pad-frame segment: RTL, testbench, SDC, flow configuration and ring |
| `tests/` | pytest tests, with inputs under `tests/cases/` and the planted faults under `tests/faults/` |
| `doc/` | the project's table of the design review, the sizing report, the monitor sweep, the comparison of the input cells, the timing report and, in `doc/datasheets/`, the datasheets |

Build output goes to `build/` and is never committed.
