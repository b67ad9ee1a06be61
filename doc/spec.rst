Specification results
=====================

The specification's limits and the two CI corners are locked in ``signoff/efras.limits.toml``, which ``signoff/efras.toml`` includes first. You never edit that file. A limit that a study shows to be wrong stays in force and its miss stands in ``signoff/pending`` with the reason. ``signoff/efras.toml`` holds only the rows whose limits the schematic study has still to fix (``LSUP_X4_switch`` and ``delay_ratio``).

``signoff`` runs each bench of ``benches/`` on the extracted netlists at every CI corner and at every point of a row's ``at`` key. The rows below are the ones whose cells are built. The rows of cells and benches not built yet stand in ``signoff/pending``.

Isolation and LSDN_X1
---------------------

The values were made by ``signoff run signoff/efras.toml``, run by ``make test`` on 2026-12-19, and read from ``build/signoff/efras/spec/values.csv``. Each value is the worst over the temperatures in the row's ``at`` key.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - Conditions
   * - ISOLO_X1_float_idd
     - at most 10 nA
     - 4.74 nA
     - 0.867 nA
     - ISO at VDD, A swept 0 to VDD, -40 C and 125 C (worst at 125 C)
   * - ISOLO_X1_float_x
     - at most 108 mV
     - 3.2e-3 mV
     - 8.6e-4 mV
     - same sweep, highest v(X)
   * - LSDN_X1_rise
     - at most 5 ns
     - 0.157 ns
     - 0.189 ns
     - VDD 1.08 V, A 0 to 3.6 V, 10 fF, -40 C and 125 C, A half swing to X at 90% of VDD
   * - LSDN_X1_fall
     - at most 5 ns
     - 0.778 ns
     - 1.125 ns
     - same conditions, A half swing to X at 10% of VDD
   * - LSDN_X1_leak_low
     - at most 100 nA
     - 2.94 nA
     - 0.442 nA
     - 125 C, A at 0
   * - LSDN_X1_leak_high
     - at most 100 nA
     - 1.12 nA
     - 0.124 nA
     - 125 C, A at the corner's VDDH

The ISOLO_X1_float_x limit is 10% of the lowest corner VDD. It keeps the iso_float rows from passing on a bench whose ISO input is not high. The LSDN_X1 fall is the slower edge because the thick-oxide PMOS of the input stage pulls up with only VDD on its gate.

Cross-checks of the bench figures
---------------------------------

Every kind of figure the benches print is compared at one point with a second simulation. The decks are ``tests/cases/crosscheck_*.sp``, and ``tests/test_bench_crosscheck.py`` runs them after the sign-off run of ``make test``, on the extracted netlists that run left in ``build/signoff/efras/netlists/``, with the kit's models at the point's corner, temperature and supplies. Each second figure must lie within 5% of the bench figure in ``values.csv``. That tolerance catches a factor of 2 and a swapped LSDN_X1 edge, whose two delays differ by a factor of about 7.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Bench
     - Second simulation
     - Route of the second simulation
   * - ISOLO_X1_float_idd
     - tt, 125 C
     - 4.738 nA
     - 4.771 nA
     - DC sweep on a 10 mV grid, current read at the VSS return, which also carries the small gate currents of A and ISO
   * - ISOLO_X1_float_x
     - tt, 125 C
     - 3.249e-3 mV
     - 3.249e-3 mV
     - same sweep, peak of v(X) taken with ``vecmax``
   * - LSDN_X1_rise
     - ss_hot, -40 C, VDD 1.08 V, VDDH 3.6 V
     - 0.1630 ns
     - 0.1630 ns
     - transient at a 2 ps step with the edges at other times, each crossing found on its own and subtracted
   * - LSDN_X1_fall
     - same
     - 1.1252 ns
     - 1.1256 ns
     - same transient
   * - LSDN_X1_leak_low
     - tt, 125 C
     - 2.938 nA
     - 2.938 nA
     - operating point with A at 0, current read at the VSS return
   * - LSDN_X1_leak_high
     - tt, 125 C
     - 1.119 nA
     - 1.119 nA
     - operating point with A at VDDH, current read at the VSS return

The figures were printed by ``pytest -s tests/test_bench_crosscheck.py`` after the same ``make test`` run. The test also runs ``tests/cases/crosscheck_ls_switch_other_edge.sp``, a copy of the ls_switch deck that takes each delay on the opposite edge of A. It gave 1.1256 ns for the rise and 0.1630 ns for the fall, and the test passes only because neither agrees with the bench.
