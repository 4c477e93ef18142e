Design review findings
======================

Ucoupe protects the pad of its input cell with capacitor-coupled clamps, and
the design review of the pad library plan examined that scheme and its limits
as they were planned. The tables below record each finding of that review, how
the Ucoupe pad library architecture was changed, and which test or run of this
project must show that the fix works. Every figure quoted here is the review's.

Serious findings
----------------

Findings 1 to 4 are graded high because each one makes a specification limit
fail directly. Findings 5 and 6 are graded medium because they make a
sign-off check or a fault entry fail without moving any limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the planned clamp (NMOS, W 160 um, L 1.5 um) no value of Cn met
       both limits. The signalling margin capped Cn at about 50 fF, while the
       overdrive at 5.625 V needed 65 to 70 fF. The MOS gate capacitance about
       doubles across threshold, so a 3.3 V step couples a larger fraction of
       its swing than the ESD pulse does.
     - high
     - A cap_cmim load of about twice the MOS gate is placed from each clamp
       gate to its source rail. The clamps take the shortest length rated for
       3.3 V (0.6 um NMOS, 0.5 um PMOS), thresholds are taken from the clamp's
       own device, and both overdrive and margin are set at 0.1 V. The review's
       sweeps then give Cn from 70 to 100 fF and Cp from 130 to 170 fF.
     - The ``couple`` and ``signal`` benches at both corners, in
       ``signoff run signoff/ucp_io.toml``. With the loads that fit the free
       rail bands (cap_cmim 40 x 3.12 um on ``gn``, 58.5 x 4.12 um on ``gp``)
       and a 160 um PMOS clamp, ``signoff sim signoff/ucp_io.toml couple`` and
       ``signal`` give an NMOS overdrive of 0.149 V (typ) and 0.165 V (slow)
       with margins of 0.142 V and 0.180 V, and a PMOS overdrive of 0.212 V and
       0.241 V with margins of 0.169 V and 0.172 V. The schematic sweep of Cn
       and Cp is ``doc/sizing.rst`` (``python3 -m ucp.study.sizing``). The datasheet
       of ``ucp_in_cc`` gives the drawn plates and loads and the extracted
       coupling.
   * - 2
     - The planned hand calculation, based on W L Cox and the specification's
       overlap, put the NMOS peak 36 % low (0.55 V against 0.86 V simulated)
       and found no hold at all. The extracted ``pre_layout=0`` models have a
       much smaller overlap (0.23 fF/um NMOS, 0.05 fF/um PMOS), and near the
       minimum overdrive a peak error grows about fivefold in the hold.
     - high
     - The peak is found by charge balance with a two-region gate charge model
       and the ``pre_layout=0`` overlap. The hold uses the incremental
       capacitance between threshold and peak, and rhigh takes TC1 and TC2 at
       the corner's temperature. The linear load of finding 1 keeps the MOS a
       minor part of the gate node.
     - The ``couple_hand_*`` rows are met at both corners: on the last
       ``signoff sim signoff/ucp_io.toml couple`` the peak differs by 1.8 to
       2.8 % (NMOS) and 0.3 to 0.6 % (PMOS), the hold by 6.4 to 6.7 % and 2.2
       to 2.7 %. ``tests/test_handcalc.py`` compares the calculation with a
       second ngspice run below and above threshold, in PS and ND mode. The
       ``clamp_hand_*`` rows wait for ``ucp_clamp_iovdd`` (not yet built).
   * - 3
     - In ND mode ``iovss`` floats and follows the pad down to about -5.1 V.
       A Cp plate over that substrate then couples the pad onto the PMOS gate a
       second time, which gave 1.17 to 1.28 V instead of 0.71 to 0.80 V. The
       PMOS hand rows failed and the PMOS window was misjudged.
     - high
     - The Cp plate lies over an NWell tied to ``iovdd`` and the Cn plate over
       the ``iovss`` substrate. Each plate's lower capacitance then goes to the
       source rail that is grounded in the mode where its clamp works.
     - ``couple_hand_peak_p`` and ``couple_hand_hold_p``, met at both
       corners. Building the cell showed a second path of the same kind (see
       the findings from building ``ucp_in_cc`` below).
   * - 4
     - An Rn sized from the planned tau of 0.5 to 0.7 us held the gate for only
       56 to 80 ns, because the gate node holds about 850 fF near threshold
       rather than 1400 fF. The locked corners also never simulate the
       low-resistance hot rhigh (193 kohm against 326 kohm typ and 322 kohm
       slow), which shortens the hold by about 40 %. Magic extracts the plates
       only at nominal, although they spread by 9 %.
     - high
     - Rn is sized from the capacitance near threshold. The hold limit is
       raised to 200 ns, so the unsimulated extreme keeps 100 ns. The hand
       calculation reports the hold at that extreme and the margins at both
       ends of the plate spread.
     - ``couple_hold_n`` and ``couple_hold_p`` are met (440 and 484 ns,
       585 and 707 ns at typ and slow). ``python3 -m ucp.study.handcalc
       build/extracted/ucp_in_cc.spice --report`` gives the hold at the
       low-resistance rhigh at 125 C (294 ns NMOS, 466 ns PMOS, with the
       clamp's own current through the pulse source) and the figures at both
       ends of the plate spread. At typ the NMOS overdrive at the low end is
       0.087 V by that calculation, which reads about 3 % low. The
       datasheets of ``ucp_in_cc`` and ``ucp_clamp_iovdd`` (``make
       datasheets``) give these extremes for each clamp.
   * - 5
     - An abutment array that contains the kit's ``sg13g2_IOPadIn`` or
       ``sg13g2_Filler200`` can never pass lvs, because Magic finds ``iovss``
       and ``vss`` shorted through the substrate of those kit cells. An array
       listed as a cell also fails logic without a Verilog model, and arrays of
       every pair would cost 50 to 65 core-minutes of DRC.
     - medium
     - Every Ucoupe cell draws one common edge band, which the project's own
       test compares. Two arrays of Ucoupe cells only are listed, each with a
       schematic and a Verilog model made from its members'. Abutment with the
       kit's cells is proven in the segment. Ucoupe cells never continue the
       kit's ``vss`` substrate strips.
     - The edge-band check ``ucp/checks/edgeband.py`` runs in ``make test`` and
       finds every built cell's bands equal, and ``tests/test_edgeband.py``
       covers a changed, an added and a missing shape on each side. Building
       it showed that Magic cut the port shapes of the stacked rails at the
       first via, on the left only, so each rail is now labelled within both
       edge bands. The row ``ucp_array_row`` (``ucp/draw/array.py``) places
       ``ucp_fill10``, ``ucp_in_gg``, ``ucp_in_cc`` and ``ucp_clamp_iovdd``
       once upright and once mirrored and is judged by signoff's drc, lvs and
       logic. The corner with fillers on both sides and the segment with the
       kit's cells are not yet built.
   * - 6
     - A planted fault that ties a clamp gate to its source removes the gate
       net, and the hand calculation then rejects the netlist. A bench that
       exits non-zero at that point reports an error, and signoff counts an
       error as no catch.
     - medium
     - The bench still prints its simulated figures and leaves out the hand
       lines, so the rows that lack a value fail.
     - The ``gate_tied_n_couple`` and ``gate_tied_n_lvs`` fault entries, both
       caught in ``signoff run signoff/ucp_io.toml``. The benches find each
       clamp's gate by its devices, not by the gate's name, so a fault that
       renames or removes the gate net is still measured.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - failing case
     - fix
   * - 7
     - A 1 um filler whose rails are as wide as the cell has TopMetal1 and
       TopMetal2 rails 1.0 um wide, below the deck's minimum widths of 1.64
       and 2.0 um.
     - The rail writer widens TopMetal1 and TopMetal2 past the edges of any
       cell narrower than those widths, as the kit's 1 um filler does.
       ``ucp_fill1`` is not built yet.
   * - 8
     - An ideal source with a 0.1 ns edge spikes the gate net by 0.1 V (NMOS)
       and 0.18 V (PMOS) through the models' gate resistance.
     - The ``signal`` bench drives the pad through 50 ohm.
   * - 9
     - After each rising edge the clamp carries about 23 uA for a few hundred
       ns (about 1 pC), which a DC leakage row cannot see.
     - The datasheet defines leakage as DC and reports ``edge_charge_n_pc``
       as a stretch row against 1 pC.
   * - 10
     - The plan gave Cp as both 1.5 and 2 times Cn, while simulation with the
       extracted PMOS overlap needs about 2.5 to 3 times.
     - The sizes are settled by the hand calculation and a sweep. Cn and Cp
       still differ clearly, as the exchange fault needs.
   * - 11
     - The planned clamps load the pad with 0.76 to 0.96 pF, against 0.22 pF
       for the kit's cell plus about 0.1 pF for its separate bond pad.
     - No limit is set. The datasheet gives the figure beside the kit's, and
       a lower pad capacitance remains a goal.
   * - 12
     - The area limit equals the kit's box of 81.24 by 250 um exactly and
       leaves no slack.
     - Kept, because the specification asks that the cell grow no larger.
       Every shape stays inside the box.
   * - 13
     - The CI budget had no line for the arrays, and a run on 2 cores came
       close to the 120 minute limit.
     - The arrays are limited to two, and the budget table has a column for
       2 cores.
   * - 14
     - The window table used thresholds at L = 0.45 um (0.694 V slow), but at
       the clamp's own length the slow threshold is lower (0.629 V at
       L = 1.5 um, 0.689 V at L = 0.6 um).
     - The benches measure the clamp's own device, and the window table uses
       the values at L = 0.6 um.

Cases found sound
-----------------

The review also checked the cases below and found them sound. The results
come from the review. Where this project has since run the case, the last
column says so.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - the review's result
   * - clamp DC leakage
     - 2.7 nA at the slow corner and 8.1 nA at ff and 125 C, against a limit
       of 20 nA. On ``ucp_in_cc`` the ``signal`` bench gives 0.014 nA (typ)
       and 2.5 nA (slow). The ff corner is not run.
   * - the "Rn opened" fault
     - 0.59 V remains on the gate 20 us after the edge and the simulation
       converges, so ``signal_residual_n`` catches it. In this project the
       ``rn_opened_residual`` and ``rn_opened_lvs`` fault entries are caught.
   * - cells that are listed but not drawn
     - pending rows of the sign-off configuration cover them
   * - the rail clamp's 1 us ramp margin and the 20 us residual
     - both hold for any tau up to 8 us
   * - a CLASS PAD macro whose pad pin hangs 70 um below its origin
     - OpenROAD's ``place_pads`` accepts it and ``place_io_terminals`` builds
       the chip terminal from it

Findings from building ucp_in_cc
--------------------------------

Drawing and extracting ``ucp_in_cc`` raised the cases below. Each was found on
the extracted netlist with the ``couple`` and ``signal`` benches.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - #
     - case
     - fix
     - covered by
   * - 15
     - Rp's rhigh segments first lay over the substrate. In ND mode the
       floating ``iovss`` follows the pad down, and the body capacitance of the
       resistor to the substrate coupled the pad onto ``gp`` a second time, as
       finding 3 describes for the plate. The PMOS gate then peaked at 0.97 V
       with no plate at all, its window spanned most of the range, and the
       hand calculation missed the peak by 28 %.
     - Rp is drawn over an NWell tied to ``iovdd``, so that its body
       capacitance goes to the PMOS clamp's source rail. The hand calculation
       also weighs every capacitance on the resistor line by its share of the
       divider.
     - ``couple_hand_peak_p`` and ``couple_hand_hold_p``
   * - 16
     - With the PMOS window that wide, exchanging the plates left the PMOS
       inside its window, so neither ``signal_margin_n`` nor
       ``couple_overdrive_p`` caught the exchange.
     - The PMOS clamp is 160 um wide and its load is 58.5 x 4.12 um, which
       lifts its window above the NMOS one. Cp is 105.9 fF and Cn 70.8 fF.
     - the ``plates_exchanged_margin_n`` and
       ``plates_exchanged_overdrive_p`` fault entries, both caught
   * - 17
     - The wiring on ``gn`` (the gate line under the ``iovss`` rails, the
       plate's lead and the load's via stack) adds lower capacitance that the
       schematic lacks. The chosen Cn lies 26 % above the window of the
       schematic sweep in ``doc/sizing.rst`` and still meets both rows on the
       extracted netlist.
     - Cn is chosen on the extracted netlist, and the sizing report says
       which figures come from which netlist.
     - ``couple_overdrive_n`` and ``signal_margin_n``
   * - 18
     - The charge through the NMOS clamp in the 20 us after a rising edge is
       1.69 pC (typ) and 1.47 pC (slow), above the 1 pC of the stretch row
       ``signal_edge_charge_n``. The bench first reported 2.4 pC and 1.7 pC,
       because the trapezoidal rule made the sensed clamp current ring by
       about 2 uA long after the edge and the bench took the mean of that
       ringing as the DC leakage. The receiver's redesign moved the ringing
       and the figure fell to 0.71 pC at typ, which showed the fault.
     - The ``signal`` bench integrates its edges by gear and takes the DC
       leakage from an operating point. A larger figure remains, because the
       coupled gate returns through Rn over microseconds. The row is a stretch
       row and gates nothing.
     - ``signal_edge_charge_n``, listed as ``goal:signal_edge_charge_n``

Cases from a second reading of the plan
---------------------------------------

The cases below came from a second reading of the Ucoupe pad library
architecture and of the specification. No simulation was run for them, because
the parts they concern (``ucp_bidir_cc``, ``ucp_clamp_vdd``, the pad-frame
segment and the ground pad cells) are not built yet. Each rule applies to its
part when that part is built, and until then a row of the sign-off pending list
holds it open.

.. list-table::
   :header-rows: 1
   :widths: 4 38 38 20

   * - #
     - case
     - rule for the part
     - pending row
   * - 1
     - If the output driver fingers of ``ucp_bidir_cc`` are themselves
       capacitor coupled, a pre-driver that feeds their gates through Rn and
       Rp makes both drivers conduct for about 2 us on every edge, because a
       200 ns hold needs a tau of about 1.5 us. A pre-driver wired straight to
       the gates instead overrides the coupled voltage during an ESD event.
     - The output fingers are driven directly by their pre-drivers. The
       coupled plates, the loads, Rn and Rp sit on separate clamp fingers in
       parallel with them, and no pre-driver reaches the gates of those clamp
       fingers.
     - ``brief:bidir_coupled_fingers_apart``
   * - 2
     - The coupling plates of ``ucp_clamp_vdd`` and ``ucp_bidir_cc`` are not
       devices in the schematic, so lvs cannot see a missing plate contact,
       and no limit reads a figure from either cell. A barely coupled clamp,
       or one that turns on during the ``vdd`` ramp or leaks at 1.2 V, would
       still sign off.
     - Rows owned by the project gate CI on both cells with the existing
       limits. The ``clamp`` bench runs on ``ucp_clamp_vdd`` with its pulse,
       its ramp from 0 to ``vdd`` and its leakage, and the ``couple`` and
       ``signal`` benches run on ``ucp_bidir_cc``.
     - ``brief:clamp_vdd_bench`` and ``brief:bidir_benches``
   * - 3
     - No check covers a junction between a Ucoupe cell and one of the kit's
       I/O cells (supply pads, corner and fillers). The arrays hold Ucoupe
       cells only, and the segment places kit cells only where Ucoupe lacks
       one, although kit cells push NWell, pSD and TopMetal up to 0.62 um past
       their edge.
     - The segment carries a fixed row in which every kit I/O cell, filler
       and corner abuts a Ucoupe cell directly on both sides, upright and
       mirrored. The segment's DRC includes the full geometry of those kit
       cells.
     - The row is built in the segment, one upright kit cell of each
       edge-band group as finding 19 allows, and ``make segment`` checks its
       junctions. signoff's drc of the segment judges only the kit cells'
       metal and NWell, so ``make kit-drc`` runs the kit's decks on their
       whole geometry (finding 31). ``brief:segment_kit_junctions`` stays as
       a ``tool:`` row that names it.
   * - 4
     - A ring built from Ucoupe cells alone has no ground pad, because no
       Ucoupe cell has its bond pad on ``iovss`` or ``vss``.
     - Ground pad cells for ``iovss`` and ``vss``, drawn on the same template
       and bond pad as the other cells, join the release list and are used in
       the segment.
     - ``brief:ground_pads``

Review of the plan's second part
--------------------------------

When the four central cells were built, the plan gained the ground pads,
``ucp_clamp_vdd``, the Liberty, Verilog and datasheet views, the segment and an
order of work, and a second review read them. Its findings continue the
numbering after finding 18. The figures in the failing case are the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - The segment's ring does not fit a 1 mm2 die. With each of the kit's
       six or seven edge bands shown upright and mirrored, the ring needs
       about 1717 um of pad row against 1440 um.
     - high
     - Every Ucoupe cell's left band is its right band mirrored, so one
       upright kit cell between two Ucoupe cells shows both of its junctions.
       The edge-band check asserts that symmetry and groups the kit's cells by
       band, and the ring then takes about 1150 um.
     - ``make kit-groups`` groups the kit's 15 pad cells into 9 edge bands,
       and ``tests/test_edgeband.py`` holds the asymmetric cell that must
       fail (``test_asymmetric_cell_found``) and the grouping cases. The
       segment's ring takes 1288 um of its 1440 um. ``make segment`` ends in
       ``python3 -m ucp.checks.junctions`` on the routed DEF and GDS, which met all
       16 requirements in both: each of the 9 groups between two Ucoupe cells, each of
       the 6 kit fillers between two ``ucp_fill10``, and the corner. The
       footprint's pad budget stops the flow when a side does not fit, as
       ``tests/test_segment.py`` shows on a die 1 um too small. ``signoff
       run signoff/segment.toml`` runs whole in CI (``make
       segment-signoff``).
   * - 20
     - The abutment row's logic check took 12.7 of the 16.7 minutes of the
       library run, because signoff ran the row through every input vector. A
       row of 12 cells would push CI to about 71 minutes.
     - high
     - The row carries its own ``vectors``. Every pad is held low for one
       step and then raised one step at a time, so that each pad toggles once
       and an output wired to the wrong pad shows.
     - The ``ucp_array_row`` entry in ``signoff/ucp_io.toml``, written by
       ``ucp/draw/array.py`` and tested in ``tests/test_array.py``. The logic check
       took 728 s with every vector (192 steps a corner) and 196 s with the
       row's own (5 steps), by the ``seconds`` of ``logic`` in ``report.json``.
       Both figures cover the logic of every cell, and the first came from
       ``signoff run signoff/ucp_io.toml --only logic`` on the commit before
       the receiver changed, the second from the whole run after it.
   * - 21
     - ``place_corners`` puts one master at all four corners, so using
       ``ucp_corner`` in the segment would take the kit's corner out of the
       only run that checks its junction with a Ucoupe cell.
     - medium
     - The segment keeps ``sg13g2_Corner``. ``ucp_corner`` is proven by its
       array and by the edge-band check.
     - ``segment/footprint.tcl`` places ``sg13g2_Corner`` at all four
       corners, and the junction check of ``make segment`` finds
       ``u_pad_clk`` and ``u_pad_iovdd`` abutting the south-west corner on
       its two sides. ``make kit-drc`` judges that corner and the other three,
       each with the cells that abut it. ``ucp_corner`` is proven by
       ``ucp_array_corner`` in the library run, by the edge-band check, and
       by ``make kit-drc``, which sets it with a kit cell of every edge-band
       group on each of its arms.
   * - 22
     - Verilog delays taken at the typ table's smallest point (0.083 and
       0.450 ns for the kit's input cell) lie below the slow table's range
       (0.128 and 0.678 ns), and signoff's liberty check holds each
       ``specify`` delay within every corner's range.
     - medium
     - Each delay is one Liberty entry that lies within both corners'
       ranges, the slow table's smallest, and the writer fails clearly where
       that entry exceeds the typ table's largest.
     - ``ucp/views/verilog.py``, with ``tests/test_verilog.py`` on each side of the
       overlap, and signoff's liberty check at typ and slow in ``signoff run
       signoff/ucp_io.toml``.
   * - 23
     - The pad's charge over its swing depends on the window by a factor of
       2. The ramp moves about 2.3 pC, and the coupled NMOS clamp passes
       another 2.4 pC in the 20 us after a rising edge, against the factor of
       1.35 that signoff allows on a pin capacitance.
     - medium
     - The window is the ramp plus a fixed settle of a few ns, and the
       clamp's tail is reported as edge charge.
     - ``ucp/views/characterise.py`` and signoff's arcs check at typ and slow in
       ``signoff run signoff/ucp_io.toml``. The Liberty files give
       ``ucp_in_cc`` 685.3 fF (typ) and 694.9 fF (slow), where signoff's charge
       over swing found 677.8 fF and 691.0 fF.
       ``tests/test_characterise.py`` compares the capacitance with a hand
       calculation from the extracted capacitance on ``pad``.

Review of the plan's third part
-------------------------------

When the Liberty files, datasheets and routed segment had landed, the plan
gained the kit DRC of the segment's junctions, the design and benches of
``ucp_bidir_cc``, the package split and the place of the fast corner, and a
third review read them. Its findings are numbered 24 to 29 as in the shared
design review, so the finding from the receiver below is number 30. The
figures in the failing case are the review's. "Not built yet" names the
pending row that holds the part open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - The kit's DRC with its defaults marks density over the whole die. A
       mock ring of kit pads, corners, fillers and a decap core got GFil.g
       (GatPoly 6.8 % against 15 %), M2.j and M2Fil.h, which no kit master
       alone makes, so a kit DRC of the segment could never pass.
     - high
     - ``make kit-drc`` runs the kit's decks with the density deck off, as
       signoff's block drc does. The README and the ``tool:`` row
       ``brief:segment_kit_junctions`` say that density is not judged on the
       segment, which has no Activ or GatPoly fill.
     - ``tests/test_kitdrc.py``: a GFil.g marker over a whole clip fails with
       a message that names density, also where the kit master alone makes
       the same marker. The density rules are read from the kit's own
       density deck, and a test holds GFil.g, M1.j and M2Fil.h among them and
       Act.b and Pad.kR outside.
   * - 25
     - The kit's main and extra decks took 406 s and 647 s on the mock ring,
       one core each, and 27 s and 42 s on one kit pad cell. Whole-die runs
       and every kit master alone would push CI to about 68 minutes.
     - high
     - ``make kit-drc`` judges clips: each kit instance that abuts a Ucoupe
       cell, with the cells that abut it and their bond pads. Several clips
       share a run, the runs go in parallel on one thread each, and a kit
       master is run alone only where a clip holds a marker.
     - ``make kit-drc`` in CI, whose wall time the closing note of each
       landing gives.
   * - 26
     - The kit's level shifters power up low, so with ``iovdd`` up and
       ``vdd`` down its decoder turns the output PMOS on (4.0 mA into a
       grounded pad at typ). An off-leakage row taken with ``vdd`` up never
       sees it. A detector that releases the gates before ``vdd`` writes the
       shifters, or lags a 1 us ``iovdd`` ramp, drives the pad as well: the
       first ``ucp_bidir_cc`` did, with 21.7 mA at typ.
     - medium
     - ``ucp_bidir_cc`` has a ``vdd`` detector on ``iovdd`` that holds both
       output gates off while ``vdd`` is absent. While it reads ``vdd``
       absent, reset fingers hold both shifters released, which the decoding
       keeps once ``vdd`` is up with ``c2p_en`` low. A cap_cmim from its
       output to ``iovdd`` makes it follow a fast ``iovdd`` ramp.
     - The ``drive_bidir`` bench in the library run: the row
       ``bidir_powerup_drive`` (at most 1 pC through the output transistors
       over a 1 us ``iovdd`` ramp and a 100 us ``vdd`` ramp) and the locked
       ``bidir_powerup_leakage``. The faults
       ``detector_load_removed_powerup`` and ``shift_reset_grounded_powerup``
       must fail the first.
   * - 27
     - signoff counts an inout pin with a function as an output only. It
       skips the disable arcs, measures no capacitance on ``pad``, does not
       simulate the ``pad`` to ``p2c`` arc, and never compares the receive
       path with the model.
     - medium
     - Each gap becomes a ``tool:`` row, and a second simulation of the
       project's own stands in at one point each.
     - ``make receive`` (``ucp/checks/receive.py``) drives ``pad`` of the
       extracted cell through both levels with ``c2p_en`` low, at typ and
       slow, and ``tests/test_receive.py`` holds a copy with ``p2c``
       inverted, which fails. ``make bidir-arcs``
       (``ucp/checks/bidir_arcs.py``) simulates the receive delay and slew,
       the enable and disable arcs and the pad capacitance again with decks
       of its own at one table point, and ``tests/test_bidir_arcs.py``
       plants a factor of 2 in each figure and exchanges each pair of edges
       that lie further apart than the tolerance. The enable arc, which this
       finding took as re-simulated, is also reported as not simulated, since
       signoff finds no input sequence that shows it. The ``tool:`` rows
       ``brief:bidir_receive_logic``, ``brief:bidir_receive_arcs``,
       ``brief:bidir_enable_arcs``, ``brief:bidir_disable_arcs`` and
       ``brief:bidir_pad_capacitance`` hold each gap with its figures.
   * - 28
     - At the kit's fast corner (ff, 3.6 V, -40 C) the NMOS coupling window
       narrows to about 70 to 78 fF, inside the plate's 9 % spread, and at
       ff, 3.6 V, 25 C it is closed above about 70 fF.
     - medium
     - The fast corner is a Liberty and timing corner. The rows of the
       specification stay at typ and slow, the fast bench figures are stretch
       rows, and the sizing sweep includes the fast corner.
     - Not built yet: ``segment:corners:span/func``. The sizing sweep runs at
       typ and slow only.
   * - 29
     - Moving the generators into stage folders stops every fault patch from
       applying, which signoff counts as no catch, and changes the generator
       named in each committed view's header, which fails ``rebuilt``.
     - low
     - The split lands with regenerated patches and rebuilt views.
     - ``ucp/`` holds one subpackage a stage. The whole library run on a
       clean clone of 2fe00c7 passed ``faults`` (9 of 9) and ``rebuilt`` (39
       of 39).

Findings from the segment's sign-off
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - #
     - case
     - fix
     - covered by
   * - 31
     - A front-end shape across a kit junction is seen by no signoff check.
       signoff's block drc keeps only the metal and NWell of the kit's I/O
       cells near the rest of the layout, so their Activ, pSD, nSD, GatPoly,
       Cont and implants never meet a Ucoupe cell's shapes, although the kit
       draws Activ strips up to its cell edge and pushes pSD 0.18 um and NWell
       0.62 um past it. The arrays hold Ucoupe cells only.
     - ``make kit-drc`` (``ucp/checks/kitdrc.py``) runs the kit's main and extra
       decks on a clip of each kit cell of the routed segment that abuts a
       Ucoupe cell. A marker passes only where the same rule marks the same
       place of that kit master run alone. The decks run flat, because in
       deep mode a marker inside a cell placed more than once is reported at
       one of its places only.
     - ``make kit-drc`` in CI. ``tests/test_kitdrc.py`` moves the left side
       of a guard ring in a copy of ``ucp_in_gg`` to 0.1 um from a kit
       filler's Activ strip, which must fail (Act.b, M1.b, NWell and pSD
       markers at the junction), and runs the same ring unchanged, which must
       pass.

Findings from the receiver
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - #
     - case
     - fix
     - covered by
   * - 30
     - On the extracted ``ucp_in_cc`` the rising ``pad`` to ``p2c`` delay was
       about 1.1 ns at typ (0.12 ns input, 24 fF), because the level-down hv
       PMOS on ``vdd`` saw only about 0.5 V of overdrive. A wider PMOS left it
       near 0.45 ns.
     - The level-down inverter and the core buffer are replaced by a latch on
       ``vdd``. Two hv NMOS pull its sides down, one from ``core`` and one
       from ``inb``, and two cross-coupled lv PMOS pull them up with a full
       1.2 V of overdrive. The ``inb`` side is ``p2c``. Both edges wait on the
       input inverter on ``iovdd``, so the input threshold stays near the
       middle of the swing.
     - The ``pad`` to ``p2c`` tables of ``lib/``, judged by signoff's arcs
       check, and ``doc/timing.rst``.

Review of the plan's fourth part
--------------------------------

When eleven cells had landed with every view, the plan gained the fast
corner's place in the lock and the segment, the second revision of the input
cells, a sketch of the next release and a new CI budget, and a fourth review
read them. Its findings are numbered 32 to 38 as in the shared design review.
Finding 37 came from signoff's ``lef`` report of the landed narrow fillers,
and finding 38 from junction rows of every kit cell between Ucoupe cells run
through the kit's decks. The figures in the failing case are the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - ``ucp_bidir_cc`` in place of a kit output pad of the segment removes
       the only member of that pad's edge-band group from the junction row,
       so the junction check of ``make segment`` fails. A sixteenth pad does
       not fit the 1 mm2 die.
     - high
     - ``ucp_bidir_cc`` takes the place of the ``ucp_in_gg`` input
       ``u_pad_b``, and ``ucp_in_gg`` is proven by the abutment row and the
       edge-band check alone.
     - ``make segment``, whose junction check finds ``sg13g2_IOPadOut16mA``
       and ``sg13g2_IOPadOut4mA`` each between two Ucoupe cells with
       ``u_pad_b`` (``ucp_bidir_cc``) beside them, ``make kit-drc`` on those
       junctions, and the segment's whole ``signoff run``. ``ucp_in_gg``
       stands in ``ucp_array_row`` and in ``make edgeband``.
   * - 33
     - A pad capacitance of 0.45 pF is out of reach of the listed changes.
       The extracted ``ucp_in_cc`` holds about 700 fF, of which 57 fF lies in
       the receiver behind rppd, 61 fF in the drains' junctions and 80 fF in
       the clamps' overlap. Metal1 kept over the plates saves at most 48 fF
       and shared drains about 50 fF.
     - medium
     - The second revision's target is 0.60 pF, with a table of every
       contribution before and after. 0.45 pF stays a goal until that table
       locates a further 0.15 pF in the pad's wiring to ``iovss`` and
       ``iovdd``.
     - Not built yet: the second revision of the input cells. Its pad
       capacitance in the Liberty files and the ``pad_cc`` bench, and the
       contribution table against a second run on the extracted netlist,
       will cover it.
   * - 34
     - At the segment's fast corner signoff takes a macro's typical Liberty
       where its ``lib`` table has no fast file, so hold at fast would be
       judged with typical pad delays and only a note would say so.
     - medium
     - Every ``[[macro]]`` names its fast Liberty file in the commit that
       adds the corner, and a segment test fails when a macro's ``lib`` table
       lacks a role of the segment's limits file.
     - Not built yet: the fast corner (``segment:corners:span/func``). That
       test, with a case of a macro lacking the fast role, comes with it.
   * - 35
     - A bench that fails at the fast corner leaves a stretch row "not
       measured" in a note only, and the datasheet readers know typ and slow,
       so a fast figure could go missing from every page unseen.
     - low
     - ``make pages`` fails when a fast figure that a datasheet shows has no
       value, and names the row and the corner.
     - Not built yet: the fast corner. A ``make pages`` test with a fast
       figure removed from ``values.csv`` comes with it.
   * - 36
     - Three ``goal:`` rows have no planned step that clears them, so a list
       holding only ``tool:`` rows is never reached and the next release
       never starts.
     - low
     - The next release starts when ``signoff/pending`` holds only ``tool:``
       rows and the ``goal:`` rows that this table accepts as listed misses,
       each with its figures.
     - Accepted as listed misses, each for the reason given:
       ``goal:signal_edge_charge_n`` (1.69 pC at typ and 1.47 pC at slow
       against the stretch figure of 1 pC, because the coupled gate must
       hold for 200 ns and returns through Rn over microseconds);
       ``goal:hand_hold_near_threshold`` (the two-region gate charge model
       cannot place the peak within 0.01 V of threshold, while the hand rows
       are met at the specified pulse); ``goal:hand_plate_halved_rail`` (the
       hand peak of a halved rail plate is 25.8 % and 28.0 % off ngspice,
       away from every drawn plate, and no row reads it). Not accepted:
       ``goal:plate_spread_overdrive_n``, which the window map and the
       re-sized plates of the coupling-window work must clear.
   * - 37
     - signoff's ``lef`` check finds the narrow fillers' ``iovdd`` and
       ``iovss`` pins off their nets on Metal3 to Metal5, because those
       pieces carry no label in the GDS. Magic keeps one label of a text on
       one box, whatever its layer, so of each stack of equal pieces only the
       last label was written. Three ``tool:`` rows blamed signoff for it.
     - medium
     - The Magic writer shortens each repeated label of a text on one box by
       a grid step at each end of its longer side, so every rail piece of
       every layer carries its label in every cell. The three ``tool:``
       rows, ``make rail-pins`` and its check go.
     - signoff's ``lef`` items ``ucp_fill1/pins``, ``ucp_fill2/pins`` and
       ``ucp_fill5/pins`` in the library run. ``tests/test_magic.py`` runs
       Magic on three labelled pieces stacked on one box and finds a label
       on each layer.
   * - 38
     - Between two kit cells a ``ucp_fill2`` leaves their NWell overhangs
       0.76 um apart, and the kit's main deck marks NW.b1, NBL.c and NBL.d,
       for example between ``sg13g2_IOPadTriOut4mA`` and
       ``sg13g2_IOPadInOut30mA``. The segment never sets a Ucoupe filler
       between two kit cells, so ``make kit-drc`` did not see it.
     - high
     - Every Ucoupe cell draws the NWell bands that every kit filler draws
       across its width (y 5.38 to 61.62, 147.73 to 149.27 and 166.23 to
       167.77 um, read from the kit's layout), along both edges within its
       edge band, and a filler draws them across its width, as the kit's
       fillers do. ``make kit-drc`` also judges rows that set each Ucoupe
       filler between kit cells of every edge-band group and the Ucoupe
       corner with kit cells on both arms (``ucp/checks/kitrows.py``).
     - ``make kit-drc`` in CI, with those rows beside the segment's clips.
       ``tests/test_kitdrc.py`` runs the kit's decks on
       ``sg13g2_IOPadTriOut4mA`` and ``sg13g2_IOPadInOut30mA`` with a
       ``ucp_fill2`` between them, which must pass, and with a copy of
       ``ucp_fill2`` whose NWell is taken back, which must fail with NW.b1,
       NBL.c and NBL.d in the gap between the two kit cells.

Status
------

"Not built yet" means that the test or run is named here but does not exist in
the project yet, and a row of ``signoff/pending`` holds it open. Eleven cells
are built with every view: ``ucp_in_cc``, ``ucp_in_gg``, ``ucp_clamp_iovdd``,
``ucp_clamp_vdd``, ``ucp_ground_iovss``, ``ucp_ground_vss``, the four fillers
and ``ucp_corner``. They and the arrays ``ucp_array_row`` and
``ucp_array_corner`` are judged by ``signoff/ucp_io.toml`` with signoff's drc,
lvs, pex, lef (the arrays have no LEF) and logic, and the cells with its
liberty and arcs checks on the Liberty files in ``lib/``. The ``couple``,
``signal``, ``monitor``, ``clamp`` and ``clamp_vdd`` benches meet every binding
row of the specification at both corners, and the specified faults are caught.
``ucp_bidir_cc`` is drawn and passes drc, lvs, pex, lef, original and logic
(its steps with ``c2p_en`` high; ``make receive`` drives ``pad`` with the driver
off), stands upright and mirrored in ``ucp_array_row``, and its benches run on
the extracted cell. Its Liberty entry holds the driver's arcs on the indices of
the kit's ``sg13g2_IOPadInOut4mA`` and passes signoff's liberty and arcs checks,
and ``make bidir-arcs`` simulates the arcs that signoff leaves out again. The
pad-frame segment in ``segment/`` is built by ``make segment`` and run whole
through ``signoff/segment.toml`` at the slow and typical corners, because the
fast corner is not built yet. Its ``u_pad_b`` is ``ucp_bidir_cc``, which the
core drives and reads back. signoff's electrical check holds the port
``b_pad`` to the locked board driver's ``max_capacitance`` while the locked
5 pF board load sits on it, which no pad can meet, so that item stands as a
``tool:`` row. Its kit junctions, and rows that set each Ucoupe
filler and the corner between kit cells, are judged by the kit's own decks in
``make kit-drc``, because signoff's drc takes the kit's I/O cells as black
boxes. The datasheets of the built cells are in ``doc/datasheets/``, written by
``python3 -m ucp.docs.datasheet`` from the last whole run.
