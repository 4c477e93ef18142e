.. written by ucp/docs/report.py (python3 -m ucp.docs.report kit); do not edit

ucp_clamp_iovdd against sg13g2_IOPadIOVdd
=========================================

Both cells bring ``iovdd`` in on an 80 um wide pad cell and clamp it to ``iovss``. The kit's cell
triggers its clamp with an RC timer and an inverter, and takes the separate ``bondpad_70x70`` that
the platform places below it. ``ucp_clamp_iovdd`` couples its clamp gate to the pad through a plate
under its own bond pad.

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

The Ucoupe figure comes from the netlist that signoff extracts, and the kit's from its
schematic netlist ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi``, with the same models, corner and supplies
(``iovdd`` at vddio, ``vdd`` at the corner's vdd, grounds at 0). Ucoupe's box stops at the top of
its rails, 2 um below the cell's edge, because it has no core-side pin.
