.. written by ucp/docs/report.py (python3 -m ucp.docs.report timing); do not edit
   It read lib/ucp_io_typ_1p20V_3p30V_25C.lib,
   lib/ucp_io_slow_1p08V_3p00V_125C.lib,
   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib and
   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib.

Input cell timing
=================

Here you can compare the arc from ``pad`` to ``p2c`` of ``ucp_in_cc`` and ``ucp_in_gg`` with that
of the kit's ``sg13g2_IOPadIn``, and the capacitance of each ``pad``. Every figure comes from the
corner's Liberty files, at three points of each table. A value marked * lies between the table's
points, and the report interpolates it linearly in input transition and load. Every other value
is read from the table.

Typical corner
--------------

These figures come from ``lib/ucp_io_typ_1p20V_3p30V_25C.lib`` and the kit's ``sg13g2_io_typ_1p2V_3p3V_25C.lib``.

.. list-table::
   :header-rows: 1

   * - figure
     - input transition (ns)
     - load (pF)
     - ``ucp_in_cc``
     - ``ucp_in_gg``
     - ``sg13g2_IOPadIn``
   * - pad capacitance (pF)
     -
     -
     - 0.6853
     - 0.6162
     - 0.2207
   * - ``cell_rise`` (ns)
     - 0.12
     - 0.024
     - 0.1693
     - 0.1689
     - 0.08293
   * - ``cell_rise`` (ns)
     - 0.6
     - 0.096
     - 0.2839
     - 0.2835
     - 0.1358
   * - ``cell_rise`` (ns)
     - 3.5
     - 0.24
     - 0.5099
     - 0.5091
     - 0.2341
   * - ``cell_fall`` (ns)
     - 0.12
     - 0.024
     - 0.1404
     - 0.14
     - 0.4496
   * - ``cell_fall`` (ns)
     - 0.6
     - 0.096
     - 0.2279
     - 0.2272
     - 0.7275
   * - ``cell_fall`` (ns)
     - 3.5
     - 0.24
     - 0.4457
     - 0.4446
     - 2.387
   * - ``rise_transition`` (ns)
     - 0.12
     - 0.024
     - 0.07429
     - 0.07418
     - 0.06275
   * - ``rise_transition`` (ns)
     - 0.6
     - 0.096
     - 0.2006
     - 0.2003
     - 0.1736
   * - ``rise_transition`` (ns)
     - 3.5
     - 0.24
     - 0.5063
     - 0.5058
     - 0.4031
   * - ``fall_transition`` (ns)
     - 0.12
     - 0.024
     - 0.1642
     - 0.1641
     - 0.132
   * - ``fall_transition`` (ns)
     - 0.6
     - 0.096
     - 0.1875
     - 0.1874
     - 0.2032
   * - ``fall_transition`` (ns)
     - 3.5
     - 0.24
     - 0.4074
     - 0.4076
     - 0.3436

Slow corner
-----------

These figures come from ``lib/ucp_io_slow_1p08V_3p00V_125C.lib`` and the kit's ``sg13g2_io_slow_1p08V_3p0V_125C.lib``.

.. list-table::
   :header-rows: 1

   * - figure
     - input transition (ns)
     - load (pF)
     - ``ucp_in_cc``
     - ``ucp_in_gg``
     - ``sg13g2_IOPadIn``
   * - pad capacitance (pF)
     -
     -
     - 0.6949
     - 0.6278
     - 0.2209
   * - ``cell_rise`` (ns)
     - 0.12
     - 0.024
     - 0.2416
     - 0.2413
     - 0.1284
   * - ``cell_rise`` (ns)
     - 0.6
     - 0.096
     - 0.4269
     - 0.4264
     - 0.2153
   * - ``cell_rise`` (ns)
     - 3.5
     - 0.24
     - 0.8483
     - 0.8475
     - 0.3715
   * - ``cell_fall`` (ns)
     - 0.12
     - 0.024
     - 0.2003
     - 0.1997
     - 0.678
   * - ``cell_fall`` (ns)
     - 0.6
     - 0.096
     - 0.3042
     - 0.3034
     - 0.9662
   * - ``cell_fall`` (ns)
     - 3.5
     - 0.24
     - 0.5349
     - 0.5334
     - 2.649
   * - ``rise_transition`` (ns)
     - 0.12
     - 0.024
     - 0.1154
     - 0.1153
     - 0.09111
   * - ``rise_transition`` (ns)
     - 0.6
     - 0.096
     - 0.2904
     - 0.2902
     - 0.2659
   * - ``rise_transition`` (ns)
     - 3.5
     - 0.24
     - 0.6771
     - 0.677
     - 0.6127
   * - ``fall_transition`` (ns)
     - 0.12
     - 0.024
     - 0.313
     - 0.3128
     - 0.2078
   * - ``fall_transition`` (ns)
     - 0.6
     - 0.096
     - 0.3292
     - 0.3289
     - 0.3188
   * - ``fall_transition`` (ns)
     - 3.5
     - 0.24
     - 0.5516
     - 0.5513
     - 0.5343
