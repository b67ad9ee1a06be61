Specification results
=====================

The specification rows live in ``signoff/efras.toml`` as ``[[spec]]`` entries, and ``signoff`` runs each bench of ``benches/`` on the extracted netlists at every CI corner. The rows below are the ones whose cells are built. The rows of cells and benches not built yet stand in ``signoff/pending``.

Isolation and LSDN_X1
---------------------

The values were made by ``signoff run signoff/efras.toml --only spec`` on 2026-12-19, read from ``build/signoff/efras/spec/values.csv``. Each value is the worst over the temperatures in the row's ``at`` key.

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
   * - LSDN_X1_switch
     - 1
     - 1
     - 1
     - VDD 1.08 V, A 0 to 3.6 V, 10 fF, -40 C and 125 C
   * - LSDN_X1_rise (stretch)
     - none
     - 0.157 ns
     - 0.189 ns
     - A half swing to X at 90% of VDD
   * - LSDN_X1_fall (stretch)
     - none
     - 0.778 ns
     - 1.125 ns
     - A half swing to X at 10% of VDD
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

The limit of ISOLO_X1_float_x (10% of the lowest corner VDD) is this project's own. It keeps the iso_float row from passing on a bench whose ISO input is not high. The LSDN_X1 fall time is the slower edge because the thick-oxide PMOS of the input stage pulls up with only VDD on its gate.

Cross-checks of the bench figures
---------------------------------

Each figure was compared once with a separate ngspice run on the same kit models, outside the benches, on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second simulation
   * - iso_float peak, tt 27 C
     - 0.0870 nA
     - 0.0871 nA, operating point of the two off PMOS (0.74 um and 1.12 um) alone
   * - iso_float peak, ss 125 C
     - 0.867 nA
     - 0.949 nA, the same devices plus the NWell junctions of the output stack; the bench is lower because the stack node floats up
   * - LSDN_X1 rise, ss -40 C
     - 0.1630 ns
     - 0.1630 ns, crossings found by interpolating the dumped waveform
   * - LSDN_X1 fall, ss -40 C
     - 1.1252 ns
     - 1.1252 ns, same waveform; X is high at 12 ns and low at 41 ns, so the edges are not swapped
   * - LSDN_X1 leakage, tt 125 C, A low and high
     - 2.94 nA, 1.12 nA
     - 2.91 nA, 1.10 nA, operating point of the off devices alone
   * - LSDN_X1 leakage, ss 125 C, A low and high
     - 0.442 nA, 0.125 nA
     - 0.439 nA, 0.119 nA

A copy of the iso_float deck with ISO tied to 0 printed 1200 mV on X and 19,600 nA of supply current, so both iso_float rows fail on a broken isolation input. The ls_switch bench printed 0 when its time limit was cut to 0.5 ns.
