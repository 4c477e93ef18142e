.. ucp/study/sizing.py generated this file with the command python3 -m ucp.study.sizing --out doc/sizing.rst

Coupling plate sizing
=====================

This sweep sizes the plates Cn and Cp of ``ucp_in_cc`` on its schematic, ``cells/ucp_in_cc.cdl``.
The plates are wiring in the layout and not devices in the schematic, so the sweep adds each one as
an ideal capacitor from ``pad`` to its gate. It also adds each plate's lower capacitance, 1.11 times
the plate, from ``gn`` to ``iovss`` and from ``gp`` to ``iovdd``. That ratio is the kit's
GatPoly-to-substrate area coefficient (87.4 aF/um2) over its Metal1-over-GatPoly coefficient (78.7
aF/um2). The chosen plates are Cn 70.8 fF and Cp 105.9 fF, the layout's extracted coupling of ``gn``
and ``gp`` to ``pad`` in ``build/signoff/ucp_io.sim.couple/netlists/ucp_in_cc.spice``. While one
plate is swept, the other stays at its chosen value.

The schematic holds these sizes on the two coupled gates.

.. list-table::
   :header-rows: 1

   * - item
     - NMOS gate ``gn``
     - PMOS gate ``gp``
   * - plate (fF)
     - Cn 70.8
     - Cp 105.9
   * - clamp
     - 16 x 10 um at L 0.6 um
     - 16 x 10 um at L 0.5 um
   * - load to the source rail
     - cap_cmim 40 x 3.12 um
     - cap_cmim 58.5 x 4.12 um
   * - hold resistor
     - rhigh 0.5 x 858 um
     - rhigh 0.5 x 667 um

Conditions
----------

Each point of a plate runs the pulse and the edge of its own clamp at both corners, four decks in
all. The typ corner is mos_tt, res_typ and cap_typ at 25 C with vdd 1.2 V and vddio 3.3 V. The slow
corner is mos_ss, res_wcs and cap_wcs at 125 C with vdd 1.08 V and vddio 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - run
     - drive
     - supplies
     - figure
   * - PS pulse
     - pad 0 to 5.625 V in 10 ns through 50 ohm, held 2 us
     - ``iovss`` and ``vss`` at 0, ``iovdd`` and ``vdd`` floating with 100 pF
     - overdrive_n = peak v(gn) - vth_n, and the hold above vth_n
   * - ND pulse
     - pad 0 to -5.625 V in 10 ns through 50 ohm, held 2 us
     - ``iovdd`` and ``vdd`` at 0, ``iovss`` and ``vss`` floating with 100 pF
     - overdrive_p = peak of v(iovdd) - v(gp), less \|vth_p\|, and the hold beyond \|vth_p\|
   * - rising edge
     - pad 0 to vddio in 0.1 ns through 50 ohm after 1 us idle
     - ``iovdd`` at vddio, ``vdd`` at the corner's vdd, ``iovss`` and ``vss`` at 0
     - margin_n = vth_n - peak v(gn)
   * - falling edge
     - pad vddio to 0 in 0.1 ns through 50 ohm after 1 us idle
     - ``iovdd`` at vddio, ``vdd`` at the corner's vdd, ``iovss`` and ``vss`` at 0
     - margin_p = \|vth_p\| - peak of v(iovdd) - v(gp)

The thresholds come from ``ucp.sim.threshold`` on each clamp's own device, NMOS 16 x 10 um at L 0.6
um and PMOS 16 x 10 um at L 0.5 um, by the max-gm method at \|VDS\| = 0.1 V.

.. list-table::
   :header-rows: 1

   * - threshold
     - typ
     - slow
   * - vth_n (V)
     - 0.7286
     - 0.6892
   * - vth_p (V)
     - 0.6645
     - 0.5990

Cn and the NMOS clamp
---------------------

Overdrive and hold come from the PS pulse, and the margin from the rising edge. Overdrive and margin
are in V and hold in ns.

.. list-table::
   :header-rows: 1

   * - Cn (fF)
     - overdrive typ
     - overdrive slow
     - hold typ
     - hold slow
     - margin typ
     - margin slow
   * - 30
     - 0.081
     - 0.091
     - 239
     - 263
     - 0.178
     - 0.216
   * - 40
     - 0.133
     - 0.146
     - 374
     - 404
     - 0.140
     - 0.180
   * - 50
     - 0.180
     - 0.196
     - 501
     - 538
     - 0.107
     - 0.148
   * - 60
     - 0.223
     - 0.242
     - 625
     - 666
     - 0.077
     - 0.118
   * - 70
     - 0.263
     - 0.285
     - 742
     - 788
     - 0.050
     - 0.091
   * - 70.8 (chosen)
     - 0.266
     - 0.288
     - 752
     - 796
     - 0.047
     - 0.089
   * - 80
     - 0.300
     - 0.324
     - 856
     - 904
     - 0.025
     - 0.067
   * - 90
     - 0.334
     - 0.361
     - 967
     - 1019
     - 0.002
     - 0.044
   * - 100
     - 0.365
     - 0.395
     - 1076
     - 1131
     - -0.020
     - 0.023
   * - 110
     - 0.395
     - 0.427
     - 1182
     - 1240
     - -0.040
     - 0.003

Cp and the PMOS clamp
---------------------

Overdrive and hold come from the ND pulse, and the margin from the falling edge. Overdrive and
margin are in V and hold in ns.

.. list-table::
   :header-rows: 1

   * - Cp (fF)
     - overdrive typ
     - overdrive slow
     - hold typ
     - hold slow
     - margin typ
     - margin slow
   * - 40
     - 0.094
     - 0.117
     - 278
     - 358
     - 0.329
     - 0.315
   * - 50
     - 0.143
     - 0.166
     - 395
     - 484
     - 0.290
     - 0.281
   * - 60
     - 0.189
     - 0.213
     - 506
     - 603
     - 0.254
     - 0.249
   * - 70
     - 0.232
     - 0.256
     - 610
     - 716
     - 0.220
     - 0.219
   * - 80
     - 0.273
     - 0.297
     - 711
     - 824
     - 0.188
     - 0.191
   * - 90
     - 0.312
     - 0.336
     - 808
     - 928
     - 0.157
     - 0.164
   * - 100
     - 0.348
     - 0.373
     - 901
     - 1029
     - 0.129
     - 0.139
   * - 105.9 (chosen)
     - 0.369
     - 0.394
     - 956
     - 1086
     - 0.113
     - 0.125
   * - 110
     - 0.382
     - 0.408
     - 992
     - 1126
     - 0.103
     - 0.115
   * - 120
     - 0.415
     - 0.442
     - 1082
     - 1221
     - 0.078
     - 0.093
   * - 130
     - 0.446
     - 0.474
     - 1169
     - 1314
     - 0.055
     - 0.072
   * - 140
     - 0.476
     - 0.504
     - 1254
     - 1406
     - 0.033
     - 0.052
   * - 150
     - 0.504
     - 0.533
     - 1338
     - 1496
     - 0.013
     - 0.033
   * - 160
     - 0.531
     - 0.561
     - 1421
     - 1584
     - -0.007
     - 0.015
   * - 170
     - 0.557
     - 0.588
     - 1503
     - 1671
     - -0.025
     - -0.002
   * - 180
     - 0.582
     - 0.613
     - 1584
     - 1757
     - -0.043
     - -0.019
   * - 190
     - 0.605
     - 0.637
     - 1664
     - 1842
     - -0.060
     - -0.035
   * - 200
     - 0.628
     - 0.661
     - 1743
     - 1927
     - -0.076
     - -0.050

Windows
-------

A plate's window is the range of grid points where the overdrive and the margin are both at least
0.1 V at both corners. Its edges are also interpolated linearly between grid points on the worst of
those four figures. The room is the chosen plate's distance to each interpolated edge as a share of
the plate, to set against the plate's own spread of 9 %. A negative room means that the chosen plate
lies outside the window on that side.

.. list-table::
   :header-rows: 1

   * - plate
     - grid window (fF)
     - lower edge (fF)
     - upper edge (fF)
     - chosen (fF)
     - room below
     - room above
   * - Cn
     - 40 to 50
     - 33.6
     - 52.2
     - 70.8
     - 52 %
     - -26 %
   * - Cp
     - 50 to 110
     - 41.2
     - 111.1
     - 105.9
     - 61 %
     - 5 %

The chosen Cn of 70.8 fF lies 26 % above its schematic window. The shortest hold inside the Cn
window is 374 ns. The chosen Cp of 105.9 fF lies inside its schematic window, with 61 % of room
below and 5 % above. The shortest hold inside the Cp window is 395 ns.

Share of the coupling charge
----------------------------

Each plate should carry at least a third of its gate's coupling charge, so that drawn geometry and
not the overlap's process spread sets the coupling. The share is the plate over the plate plus the
clamp's gate-drain overlap. The overlap comes from a short ngspice measurement at typ. The drain of
the whole clamp ramps from 0 to 5.625 V (NMOS) or -5.625 V (PMOS) in 1 us with gate, source and bulk
held at 0, and the gate charge that flows is divided by that swing. The schematic's devices take the
kit's default ``pre_layout=1`` and the extracted devices carry ``pre_layout=0``, so both are given.

.. list-table::
   :header-rows: 1

   * - clamp
     - pre_layout
     - overlap (fF)
     - plate (fF)
     - plate's share
   * - NMOS
     - 1 (schematic)
     - 50.5
     - Cn 70.8
     - 58 %
   * - NMOS
     - 0 (extracted)
     - 26.2
     - Cn 70.8
     - 73 %
   * - PMOS
     - 1 (schematic)
     - 26.5
     - Cp 105.9
     - 80 %
   * - PMOS
     - 0 (extracted)
     - 8.0
     - Cp 105.9
     - 93 %

The extracted netlist
---------------------

The window on the extracted netlist differs from the schematic's, because the layout adds wiring
capacitance on the gates, the pad and the rails that the schematic lacks, and because its devices
carry ``pre_layout=0``. The figures on the extracted netlist come from signoff's couple bench, run
by ``signoff sim signoff/ucp_io.toml couple``, and not from this sweep.

When this file was written, ``build/signoff/ucp_io.sim.couple/spec/values.csv`` held these figures
from the last such run.

.. list-table::
   :header-rows: 1

   * - row
     - typ
     - slow
   * - ``couple_overdrive_n`` (V)
     - 0.1493
     - 0.1653
   * - ``couple_overdrive_p`` (V)
     - 0.212
     - 0.2407
   * - ``couple_hold_n`` (ns)
     - 440
     - 484
   * - ``couple_hold_p`` (ns)
     - 585
     - 707

At the chosen Cn of 70.8 fF the schematic gives 0.266 V of NMOS overdrive at typ, where the couple
bench gives 0.1493 V on the extracted netlist. At the chosen Cp of 105.9 fF the schematic gives
0.369 V of PMOS overdrive at typ, where the couple bench gives 0.212 V on the extracted netlist.

How to repeat it
----------------

Every figure above except the extracted ones comes from ``python3 -m ucp.study.sizing --out
doc/sizing.rst``. It ran 120 ngspice decks in 1.3 minutes, 3 at a time. You need ``PDK_ROOT`` set to
the kit's install. Use ``--cn`` and ``--cp`` to change the grid in fF, as start:stop:step or as a
comma list. The chosen plates are always added to their grids, and ``--extracted`` names the netlist
they are read from. ``--work`` moves the decks, which go to ``build/sweep`` by default, and
``--jobs`` sets how many run at once. Neither changes a figure, so neither is named in the command
above.
