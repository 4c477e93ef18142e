.. written by ucp/docs/report.py (python3 -m ucp.docs.report compare); do not edit

ucp_in_cc against ucp_in_gg
===========================

Both cells have the same pad, clamps and receiver. The coupled cell's clamp gates are
driven by the plates under the pad, and the grounded-gate cell's are tied to their
sources. Every figure comes from the extracted netlists by ``signoff sim
signoff/ucp_io.toml pad_cc`` and ``signoff sim signoff/ucp_io.toml pad_gg``
(bench ``benches/pad.py``), at the typ and slow corners of the specification.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ucp_in_cc typ
     - ucp_in_gg typ
     - ucp_in_cc slow
     - ucp_in_gg slow
   * - pad capacitance at vddio/2, supplies on
     - fF
     - 756.3
     - 693.5
     - 723.2
     - 658.6
   * - DC pad current, pad at 0
     - nA
     - 0.0143
     - 0.0143
     - 2.494
     - 2.494
   * - DC pad current, pad at vddio
     - nA
     - 0.0019
     - 0.0019
     - 0.4513
     - 0.4513
   * - NMOS clamp peak current, 5.625 V PS pulse
     - mA
     - 1.488
     - 0.0008
     - 1.012
     - 0.001
   * - NMOS clamp charge over the 2 us pulse
     - pC
     - 497.3
     - 0
     - 363.7
     - 0.002

Both cells have clamps of the same size. The coupled cell's plates add their coupling to the
clamp gates, and through those gates the loads, to the pad capacitance.

For the kit's cell, its typical Liberty file (``sg13g2_io_typ_1p2V_3p3V_25C.lib``) gives
the ``pad`` pin of ``sg13g2_IOPadIn`` 0.221 pF, without the separate bond pad that the platform
places under it. The Ucoupe figures include each cell's own bond pad.
