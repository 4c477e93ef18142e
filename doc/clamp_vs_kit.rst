.. written by ucp/docs/report.py (python3 -m ucp.docs.report kit); do not edit

Coupled supply pads against the kit's
=====================================

``ucp_clamp_iovdd`` and ``ucp_clamp_vdd`` bring ``iovdd`` and ``vdd`` in on an 80 um wide pad cell
and clamp the pad to ``iovss`` with an hv NMOS, as the kit's ``sg13g2_IOPadIOVdd`` and
``sg13g2_IOPadVdd`` do. The kit's cells trigger their clamp, the same in both, with an RC timer and
an inverter, and take the separate ``bondpad_70x70`` that the platform places below them. The
Ucoupe cells couple their clamp gate to the pad through a plate under their own bond pad.

ucp_clamp_iovdd against sg13g2_IOPadIOVdd
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ucp_clamp_iovdd
     - sg13g2_IOPadIOVdd
     - source
   * - width (um)
     - 80
     - 80
     - the LEF files
   * - drawn box with the bond pad (um2)
     - 19840
     - 20000
     - the LEF files and ``bondpad_70x70``
   * - clamp NMOS (um, at L 0.6 um)
     - 480
     - 756.8
     - ``cells/ucp_clamp_iovdd.cdl``, the kit's SPICE netlist
   * - DC current into ``iovdd`` at vddio, typ (nA)
     - 0.0051
     - 0.0822
     - ``signoff sim signoff/ucp_io.toml clamp`` (extracted), and ngspice on the kit's netlist
   * - DC current into ``iovdd`` at vddio, slow (nA)
     - 1.27
     - 7.69
     - ``signoff sim signoff/ucp_io.toml clamp`` (extracted), and ngspice on the kit's netlist

ucp_clamp_vdd against sg13g2_IOPadVdd
-------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ucp_clamp_vdd
     - sg13g2_IOPadVdd
     - source
   * - width (um)
     - 80
     - 80
     - the LEF files
   * - drawn box with the bond pad (um2)
     - 19840
     - 20000
     - the LEF files and ``bondpad_70x70``
   * - clamp NMOS (um, at L 0.6 um)
     - 480
     - 756.8
     - ``cells/ucp_clamp_vdd.cdl``, the kit's SPICE netlist
   * - DC current into ``vdd`` at vdd, typ (nA)
     - 0.0025
     - 0.0153
     - ``signoff sim signoff/ucp_io.toml clamp_vdd`` (extracted), and ngspice on the kit's netlist
   * - DC current into ``vdd`` at vdd, slow (nA)
     - 0.817
     - 5.35
     - ``signoff sim signoff/ucp_io.toml clamp_vdd`` (extracted), and ngspice on the kit's netlist

The Ucoupe figures come from the netlists that signoff extracts, and the kit's from its
schematic netlist ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi``, with the same models, corner and supplies
(``iovdd`` at vddio, ``vdd`` at the corner's vdd, grounds at 0). Ucoupe's box stops at the top of
its rails, 2 um below the cell's edge, because it has no core-side pin.
