Specification results
=====================

The specification's limits and the two CI corners are locked in ``signoff/efras.limits.toml``, which ``signoff/efras.toml`` includes first. You never edit that file. A limit that a study shows to be wrong stays in force and its miss stands in ``signoff/pending`` with the reason. The locked file also holds ``delay_ratio_tt`` and ``delay_ratio_ss_hot`` (1.45 and 1.50), the limits that the schematic study below fixed before layout, and a twin of every energy, charge-sharing, level-shifter switching and isolation row, named NAME_corner, that runs at the corner's own temperature, so tt also runs at 27 C. ``signoff/efras.toml`` holds only the project's own rows: ``LSUP_X4_switch``, whose time limit at 15 pF waits for the LSUP_X4 study, the LSUP_X1 power-up rows, whose limits are given with their results, and the two AND2 rows of the largest output load (Largest output load of the AND2 gates).

``signoff`` runs each bench of ``benches/`` on the extracted netlists at every CI corner and at every point of a row's ``at`` key. The rows below are the ones whose cells are built. The rows of cells and benches not built yet stand in ``signoff/pending``.

Isolation and LSDN_X1
---------------------

The values were made by ``signoff run signoff/efras.toml`` on 2026-12-20, on the layouts after the stacking fix (section Stacked cells), and read from ``build/signoff/efras/spec/values.csv``. Each value is the worst over the temperatures in the row's ``at`` key.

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
     - 0.776 ns
     - 1.123 ns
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

LSUP_X1
-------

The values were made by ``signoff run signoff/efras.toml`` on 2026-12-20, on the layout after the stacking fix, and read from ``build/signoff/efras/spec/values.csv``. Each value is the worst over the temperatures in the row's ``at`` key. LSUP_X1 is 20 sites (9.60 um) wide and carries 10.56 fF of wiring capacitance after extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - Conditions
   * - LSUP_X1_rise
     - at most 5 ns
     - 1.021 ns
     - 1.332 ns
     - VDD 1.08 V, VDDH 3.6 V, 10 fF, -40 C and 125 C (worst at 125 C), A half swing to X at 90% of VDDH
   * - LSUP_X1_fall
     - at most 5 ns
     - 1.535 ns
     - 1.883 ns
     - same conditions, A half swing to X at 10% of VDDH
   * - LSUP_X1_leak_vdd_low
     - at most 100 nA
     - 0.386 nA
     - 0.036 nA
     - 125 C, A at 0, from VDD
   * - LSUP_X1_leak_vdd_high
     - at most 100 nA
     - 1.212 nA
     - 0.167 nA
     - 125 C, A at VDD, from VDD
   * - LSUP_X1_leak_vddh_low
     - at most 100 nA
     - 0.101 nA
     - 0.032 nA
     - 125 C, A at 0, from VDDH
   * - LSUP_X1_leak_vddh_high
     - at most 100 nA
     - 0.078 nA
     - 0.018 nA
     - 125 C, A at VDD, from VDDH

The fall is the slower edge because the node that must rise, Q_N, is pulled up by a latch PMOS 1.00 um long.

The margin search of the schematic study also runs on the extracted netlist, with ``python -m efras.ls_study --extracted build/signoff/efras/netlists/LSUP_X1.spice`` (315 runs, 45 s on 8 cores, run on 2026-12-20 on the netlist of the same sign-off run). It covers the sf corner and the three other process corners that CI does not run. At VDD 1.08 V and VDDH 3.6 V the slowest edge is 1.92 ns (ss, 150 C), and the least margin below 1.08 V is 120 mV (ss, -40 C), then 140 mV (sf, -40 C).

Power-up
~~~~~~~~

The ls_powerup bench brings the two supplies up one after the other, each with a 200 ns ramp, in both orders and with A low and A high. With A high, A is tied to VDD, so it rises with VDD. The specification gives no limits for power-up, so the project set these, as rows of ``signoff/efras.toml``:

- The peak VDDH current of each case is at most the peak VDDH current of the same cell switching in operation at the same corner, in the same run. A supply sequence then asks no more of VDDH than operation does.
- With VDDH up and VDD still off, VDDH draws at most 100 nA, the leakage limit of the specification.
- Once both supplies are up, X is below 10% of VDDH with A low and above 90% with A high.

.. list-table::
   :header-rows: 1

   * - Case
     - Peak over switching peak, tt
     - ss_hot
     - Final X
   * - VDDH first, A low
     - 0.015
     - 0.026
     - low, at every point
   * - VDDH first, A high
     - 0.744
     - 0.844
     - high, at every point
   * - VDD first, A low
     - 0.002
     - 0.003
     - low, at every point
   * - VDD first, A high
     - 0.007
     - 0.012
     - high, at every point

With VDDH up and VDD off, VDDH draws at most 0.147 nA (tt, 125 C). While VDD is off, the extracted cell settles with Q_N at VDDH and X low, so only the case of VDDH first with A high flips the latch as VDD arrives, and only that case draws a peak near a switching event. Which state the latch takes depends on the parasitics of the two nodes, and either state holds with leakage alone. The first layout, without MN4 and MN5, drew 28.6 uA to 59.4 uA with VDD off in a full sign-off run, as the study section below explains.

Against the kit's level shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ls_compare bench (``src/efras/ls_compare.py``) runs LSUP_X1 and the kit's sg13g2_LevelUp side by side from the same input, a 50 ps edge at VDD, each with 10 fF on its output and its own VDD and VDDH sources, at the corner's supplies and temperature. sg13g2_LevelUp comes from the kit's CDL of sg13g2_io. Its substrate node is joined to its VSS and its substrate tie is dropped, since LVS treats such ties as wires. Delay is from A at half swing to the output at half swing. Energy per transition is the energy drawn from VDD and VDDH over 20 ns after each edge, load included. Input capacitance is the charge drawn from A's source over the rising edge, divided by VDD, so it includes the charge that MN5 passes from A to Q. The kit cell draws no boundary, so its area is the box around its Activ, GatPoly and Metal1.

``make test`` runs the bench on the extracted LSUP_X1 with ``signoff sim signoff/efras.toml ls_compare --corner tt`` and ``--corner ss_hot``, and prints the figures. The table gives that run on 2026-12-20, on the layout after the stacking fix, and in parentheses the same command with ``--schematic``, so that the two schematics can be compared as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - LSUP_X1, tt
     - sg13g2_LevelUp, tt
     - LSUP_X1, ss_hot
     - sg13g2_LevelUp, ss_hot
   * - Area
     - 72.6 um2
     - 66.0 um2
     - 72.6 um2
     - 66.0 um2
   * - Rising delay
     - 501 ps (408 ps)
     - 541 ps
     - 1007 ps (797 ps)
     - 1323 ps
   * - Falling delay
     - 926 ps (728 ps)
     - 632 ps
     - 1663 ps (1271 ps)
     - 1249 ps
   * - Energy, rising output
     - 214 fJ (187 fJ)
     - 438 fJ
     - 182 fJ (157 fJ)
     - 434 fJ
   * - Energy, falling output
     - 146 fJ (106 fJ)
     - 360 fJ
     - 120 fJ (86 fJ)
     - 301 fJ
   * - Peak VDDH current
     - 183 uA (200 uA)
     - 380 uA
     - 92 uA (105 uA)
     - 191 uA
   * - Input capacitance
     - 15.4 fF (11.4 fF)
     - 20.2 fF
     - 14.6 fF (10.5 fF)
     - 19.1 fF
   * - Leakage from VDD, A low and high
     - 0.011 and 0.023 nA
     - 0.180 and 0.171 nA
     - 0.036 and 0.167 nA
     - 0.713 and 1.761 nA
   * - Leakage from VDDH, A low and high
     - 0.0003 and 0.0002 nA
     - 0.0013 and 0.0007 nA
     - 0.032 and 0.018 nA
     - 0.092 and 0.041 nA

The kit cell is its schematic without wiring, so compare the figures in parentheses with it. LSUP_X1 takes less than half the energy per transition and about half the input capacitance, because its input inverter is at the contacted minimum where the kit's is 2.75 um and 4.75 um wide, and its pull-downs are 1.00 um against 1.90 um. Its falling edge is the slower one because the latch PMOS that lifts Q_N is 1.00 um long, where the kit's are 0.45 um. The leakage figures are at the corner's temperature (27 C at tt).

Cross-checks of the bench figures
---------------------------------

Every kind of figure the benches print is compared at one point with a second simulation, and each differential-gate figure is compared at the point where its precharge levels are lowest or its delay is typical. The decks are ``tests/cases/crosscheck_*.sp``, and ``tests/test_bench_crosscheck.py`` runs them after the sign-off run of ``make test``, on the extracted netlists that run left in ``build/signoff/efras/netlists/``, with the kit's models at the point's corner, temperature and supplies. Each second figure must lie within 5% of the bench figure in ``values.csv``. That tolerance catches a factor of 2 and a swapped LSDN_X1 edge, whose two delays differ by a factor of about 7.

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
   * - LSUP_X1_rise
     - ss_hot, -40 C, VDD 1.08 V, VDDH 3.6 V
     - 1.0149 ns
     - 1.0150 ns
     - transient at a 2 ps step with 100 ps edges at other times, each crossing found on its own and subtracted
   * - LSUP_X1_fall
     - same
     - 1.4221 ns
     - 1.4223 ns
     - same transient
   * - LSUP_X1_leak_vdd_high
     - tt, 125 C
     - 1.2124 nA
     - 1.2124 nA
     - operating point with A at VDD, in place of the bench's two-point DC sweep
   * - LSUP_X1_leak_vddh_low
     - tt, 125 C
     - 0.1012 nA
     - 0.1012 nA
     - operating point with A at 0
   * - LSUP_X1_vddh_first_high_peak
     - tt, 125 C
     - 0.7441
     - 0.7397
     - one power-up case beside a switching cell, at a 20 ps step, each peak taken with ``vecmax`` over the whole current vector
   * - LSUP_X1_vdd_off_held
     - tt, 125 C
     - 0.1472 nA
     - 0.1472 nA
     - same run, current read while VDD is off
   * - LSUP_X1_vddh_first_high_state
     - tt, 125 C
     - 1
     - 1
     - same run, X judged before the second cell switches. Judged against the opposite level, it gives 0
   * - SABL_AND2_charge_share, CRSABL_AND2_charge_share
     - ss_hot, -40 C
     - 1 and 1
     - 1 and 1
     - one run of the bench's history with A first and B_N 1 ns later, CLK edges found as crossings, judged from the peak of Y and the end value of Y_N. Judged again with the rails exchanged, it gives 0 and 0
   * - SABL_AND2_charge_share_w
     - ss_hot, -40 C
     - -68.12 mV
     - -68.21 mV
     - same run, W read where CLK reaches VDD, compared by size after its sign
   * - CRSABL_AND2_charge_share_w
     - ss_hot, -40 C
     - -160.12 mV
     - -160.45 mV
     - same run
   * - delay_ratio_tt
     - tt
     - 1.1763
     - 1.1853
     - four transients, each after an evaluation of the other output, with 30 ps edges and the inputs settled 2 ns before CLK, each crossing found on its own
   * - SABL_AND2_max_load_precharge, CRSABL_AND2_max_load_precharge
     - ss_hot, -40 C
     - 1 and 1
     - 1 and 1
     - five cycles on ideal 40 ps ramps in place of the kit drivers, at a step of at most 100 ps, each output taken as its highest over the last 200 ps before CLK rises. Judged with the rails exchanged it gives 0 and 0, and with 40 fF on CRSABL_AND2 over two cycles it fails that gate

The figures were printed by ``pytest -s tests/test_bench_crosscheck.py`` after the same ``make test`` run, and the rows of the two AND2 gates and the delay ratio again on 2026-12-21 after the sign-off run of ``.ci/run`` on a clean clone of 5c85f91, with the 14-site CRSABL_AND2. The test also runs ``tests/cases/crosscheck_ls_switch_other_edge.sp``, a copy of the ls_switch deck that takes each delay on the opposite edge of A. It gave 1.1256 ns for the rise and 0.1630 ns for the fall, and the test passes only because neither agrees with the bench. The LSUP_X1 figures were printed the same way after the ``make test`` run of 2026-12-20, and its deck takes each delay on the opposite edge too, giving 1.4223 ns for the rise and 1.0150 ns for the fall, which the test must also see disagree.

Stacked cells
-------------

A placed block stacks cells on each other across the shared VSS rail in R0 and MX, and flips them in x. signoff's abutment check stacks cells R0 over R0 only, so the library has its own stack test, ``make stacks``, which the README describes. It runs the kit's DRC once on 1,000 stacks of the five built cells and on each cell alone in the same four placements.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - DRC markers
     - Markers only a stack shows
     - DRC time, 8 cores
   * - ``python -m efras.stacks`` on the cells of c8bb80c, 2026-12-20
     - before the fix
     - 22
     - 22: TGO.e in the 10 stacks of LSDN_X1 in MX below LSDN_X1 in R0, at every slide and flip; M2.a in the 8 stacks of LSUP_X1 on LSUP_X1 slid one site; M2.b in the 4 stacks of LSUP_X1 on LSUP_X1 flipped in x and slid three sites
     - 79 s
   * - ``python -m efras.stacks`` on the committed cells, 2026-12-20
     - with the fix
     - 0
     - 0
     - 100 s

The fix keeps every ThickGateOx at least TGO.e / 2 (0.43 um) from the top and bottom cell edges, which moved LSDN_X1's input NMOS up 0.01 um and narrowed it from 0.44 um to 0.43 um to stay clear of the VDD well. LSUP_X1's pull-downs now sit at the same bound, 0.01 um nearer the edge than before. Its VDDH strap now stops 0.105 um, half of M2.b, short of both edges, and keeps its x and width. The two cells' results in the specification tables above come from the run made after the fix.

Routed test block
-----------------

``make block`` places and routes ``block/efras_block.v``, every built row cell beside eight sg13g2_dfrbpq_1 flip-flops, on a 179.52 um square core at 20 MHz (the README describes the flow). In the run of 2026-12-20, ``block/place_vddh.tcl`` moved LSUP_X1 to (49.92, 136.08) um in R0, with its strap centred under the VDDH stripe at x = 55.125 um, and fixed it there. ``signoff run signoff/efras.toml`` on that block, on the same day, passes the routed check.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Row cells used as now drawn
     - ISOLO_X1, LSDN_X1, LSUP_X1, SABL_AND2, CRSABL_AND2
   * - The kit's KLayout DRC on the block's GDS
     - no violation
   * - LVS of the block
     - 5,253 devices match

Two earlier runs of the same flow showed what the block needs. pdngen leaves row cells' pins alone, so the via stacks onto the strap come from ``place_vddh.tcl``, and each needs a Metal3 pad as wide as the strap (M3.d) and a via centre on the 10 nm grid. A VDDH stripe whose via stack to the ring lay 1.5 um from a platform TopMetal1 strap broke TM1.b, so the stripe offset was moved to 5.685 um. The timing, antennas and density of the block are not checked here. The eight cells that are not built yet stand in pending under the routed check.

Energy masking
--------------

The energy bench (``benches/energy.sp``, written by ``python -m efras.energy deck``) runs SABL_AND2 and CRSABL_AND2 side by side, each on a VDD of its own with 10 fF on each output. Each input pair comes from a pair of domino drivers (out = CLK & operand), CLK comes from an inverter, and both kinds of driver sit on supplies of their own, as in the measurement setup of Charge Recycling Sense Amplifier Based Logic (Tiri, Verbauwhede), section 2.4. An unloaded copy of each driver runs on a further supply, and its energy is taken off the loaded driver's, so E_clk and E_data are the parts of the drivers' energy spent in the gate (R15). The operands step through the 16 transitions from one value of A,B to the next, one per 50 ns cycle. The post-script ``python -m efras.energy post`` takes each cycle's energy from the gate's VDD, from one falling CLK edge to the next, and gives:

- NED = (max - min) / max and NSD = population std / mean of the 16 cycle energies, on the total from the gate's VDD;
- E_int, the mean cycle energy less C_L VDD^2 for the one output that rises, and E_tot = E_int + E_clk + E_data, the gate energy (R12);
- the peak VDD current over the 16 cycles;
- CRSABL_AND2's E_tot and peak current over SABL_AND2's, the figures of the energy_ratio and peak_current rows, so the deck runs once per point for every row (R27).

It refuses a run whose 16 cycles do not add up to the whole run within 1%, or whose E_clk lies outside a factor of 1.5 of C_clk VDD^2 (R19, R15). The values below were made by ``signoff run signoff/efras.toml`` on 2026-12-20 on the 14-site CRSABL_AND2 layout and read from the post-script's output in ``build/signoff/efras/spec/``. The tt rows at 27 C are the ``_corner`` twins (R20).

.. list-table::
   :header-rows: 1

   * - Point
     - SABL_AND2 NED
     - SABL_AND2 NSD
     - CRSABL_AND2 NED
     - CRSABL_AND2 NSD
   * - tt, -40 C
     - 0.0290
     - 0.0085
     - 0.0238
     - 0.0079
   * - tt, 27 C
     - 0.0307
     - 0.0089
     - 0.0218
     - 0.0075
   * - tt, 125 C
     - 0.0297
     - 0.0086
     - 0.0187
     - 0.0061
   * - ss_hot, -40 C
     - 0.0310
     - 0.0092
     - 0.0257
     - 0.0086
   * - ss_hot, 125 C
     - 0.0307
     - 0.0090
     - 0.0220
     - 0.0074
   * - Limit
     - 0.02
     - 0.005
     - 0.02
     - 0.005

.. list-table::
   :header-rows: 1

   * - Figure
     - SABL_AND2, tt
     - CRSABL_AND2, tt
     - SABL_AND2, ss_hot
     - CRSABL_AND2, ss_hot
     - Paper, SABL / CRSABL (0.18 um, 1.8 V)
   * - Mean energy from VDD per cycle
     - 32.71 fJ
     - 29.14 fJ
     - 26.00 fJ
     - 23.45 fJ
     - 
   * - E_int
     - 18.31 fJ
     - 14.74 fJ
     - 14.34 fJ
     - 11.79 fJ
     - 28.7 / 21.9 fJ (inverter, Table I)
   * - E_clk
     - 4.33 fJ
     - 4.14 fJ
     - 3.52 fJ
     - 3.33 fJ
     - 5.0 / 2.9 fJ (inverter, Table I)
   * - E_data
     - 3.33 fJ
     - 3.15 fJ
     - 2.65 fJ
     - 2.50 fJ
     - 0.7 / 0.9 fJ (inverter, Table I)
   * - E_tot
     - 25.97 fJ
     - 22.03 fJ
     - 20.51 fJ
     - 17.61 fJ
     - 42.7 / 33.1 fJ (AND2, Table II)
   * - Energy ratio, CRSABL over SABL (limit 0.85)
     - 0.848
     - 
     - 0.859
     - 
     - 0.78 (AND2, Table II)
   * - Peak VDD current
     - 95.5 uA
     - 42.8 uA
     - 51.0 uA
     - 23.4 uA
     - 8.9 / 3.3 mA (S9 box, Table III)
   * - Peak ratio, CRSABL over SABL (limit 0.60)
     - 0.447
     - 
     - 0.458
     - 
     - 0.37 (S9 box, Table III)
   * - CLK to output delay, slowest input (delay_ratio bench)
     - 449 ps
     - 529 ps
     - 748 ps
     - 897 ps
     - 312 / 452 ps (AND2, Table II)
   * - NED, NSD
     - 0.0307, 0.0089
     - 0.0218, 0.0075
     - 0.0307, 0.0090
     - 0.0220, 0.0074
     - 0.005 / 0.013 and 5e-7 / 11e-7 (S9 box, Table III)

The paper's figures are context only. They are for a 0.18 um process at 1.8 V, for other cells or a whole S-box, and with the paper's own sizing.

.. figure:: energy_tt.svg

   Energy per cycle from each gate's VDD at tt and 27 C, from the run above, drawn by ``python -m efras.energy plot --run-log build/signoff/efras/spec/energy/tt/run.log --out doc/energy_tt.svg``. The y axis starts near the least cycle, so the spread shows.

The 14-site layout of CRSABL_AND2 (section After extraction) brings its E_int 19% below SABL_AND2's at tt, where the 20-site layout before it saved only 2%, and its delay ratio from 1.41 to 1.18. Its E_clk is only 4% below SABL_AND2's, against 40% before, because CLK now runs on a Metal1 track from MP0 to the foot, and a mirrored CLK track keeps the clock's coupling to the tail and sense tracks alike on both rails. The energy ratio therefore meets its limit at tt (0.848) and misses at ss_hot (0.859). The peak current rows pass.

SABL_AND2 misses NED and NSD at every point, and CRSABL_AND2 meets NED only at tt and 125 C (0.0187) and misses NSD everywhere. Their cycle energies depend on the previous cycle's operands more than on the present ones. At tt and 27 C a CRSABL_AND2 cycle costs 0.46 fJ less after 11 and 0.27 fJ less after 01 than after 00, while the present operands move it by 0.13 fJ at most, and SABL_AND2 shows the same pattern (0.71 fJ after 11). This memory effect, not the matched wiring of the two rails, sets the spread (R22), and the SABL_AND2 masking issue studies it. With the 20-site layout CRSABL_AND2 met NED and NSD at four of the five points (NED 0.0166 at tt and 27 C, on a mean 3.2 fJ higher), in the sign-off run at f243e41. Keeping the Y track of the feedback cross-coupling one metal space further from FEEDBACK's contacts took its NED at tt and 27 C from 0.0233 to 0.0218 in this layout, so the pairs still count, but the memory effect dominates. Each miss stands in ``signoff/pending`` with its values.

Characterisation
----------------

``make lib`` characterises the five built cells at tt and ss_hot on the netlists of ``signoff extract``, as the README describes under Timing and power views, and writes ``lib/efras_tt_1p20V_27C.lib``, ``lib/efras_ss_hot_1p08V_125C.lib`` and the Verilog models. The figures below are read from those files, written by ``make models`` on 2026-12-20 on the layouts after the stacking fix and, for CRSABL_AND2, by ``make lib`` on 2026-12-21 on its 14-site layout with the histories of the README's Timing and power views, at 40 ps input slew and 4 fF on each output. Energies are per transition from the supplies, less leakage and, for a rising output, less the load's C V^2. Leakage is the mean over every legal input state.

.. list-table::
   :header-rows: 1

   * - Cell, arc
     - Corner
     - Delay, rise / fall
     - Transition, rise / fall
     - Energy, rise / fall
     - Input capacitance
     - Leakage
   * - ISOLO_X1, A to X
     - tt
     - 96 / 107 ps
     - 54 / 32 ps
     - 4.52 / 8.01 fJ
     - A 2.17 fF, ISO 4.34 fF
     - 130 pW
   * - ISOLO_X1, A to X
     - ss_hot
     - 145 / 163 ps
     - 84 / 52 ps
     - 3.77 / 6.40 fJ
     - A 2.10 fF, ISO 4.19 fF
     - 752 pW
   * - LSDN_X1, A to X
     - tt
     - 64 / 423 ps
     - 30 / 93 ps
     - 0.94 / 9.89 fJ
     - 2.37 fF
     - 62 pW
   * - LSDN_X1, A to X
     - ss_hot
     - 95 / 705 ps
     - 46 / 154 ps
     - 0.87 / 7.92 fJ
     - 2.29 fF
     - 306 pW
   * - LSUP_X1, A to X
     - tt
     - 440 / 854 ps
     - 118 / 152 ps
     - 108.7 / 152.3 fJ
     - 13.5 fF
     - 25 pW
   * - LSUP_X1, A to X
     - ss_hot
     - 893 / 1549 ps
     - 225 / 238 ps
     - 95.9 / 124.8 fJ
     - 13.3 fF
     - 186 pW
   * - SABL_AND2, CLK to Y
     - tt
     - 420 / 191 ps
     - 117 / 60 ps
     - 9.93 / 9.34 fJ
     - CLK 3.08 fF, data 0.82 to 1.00 fF
     - 180 pW
   * - SABL_AND2, CLK to Y
     - ss_hot
     - 707 / 296 ps
     - 192 / 96 ps
     - 7.62 / 7.43 fJ
     - CLK 3.02 fF, data 0.80 to 0.99 fF
     - 336 pW
   * - CRSABL_AND2, CLK to Y
     - tt
     - 407 / 486 ps
     - 259 / 465 ps
     - 7.94 / 6.74 fJ
     - CLK 2.96 fF, data 0.84 to 1.01 fF
     - 76 pW
   * - CRSABL_AND2, CLK to Y
     - ss_hot
     - 702 / 992 ps
     - 397 / 1029 ps
     - 6.32 / 4.92 fJ
     - CLK 2.88 fF, data 0.82 to 1.00 fF
     - 417 pW

``signoff run signoff/efras.toml`` on the files of 2026-12-20 passed every logic, liberty and arcs item of the five cells at both corners (29, 63 and 204 items, the others belonging to cells not built yet), and rebuilt holds the committed Liberty and Verilog equal to the ones CI builds. With CRSABL_AND2's rising delays taken after an evaluation and 25 ns of precharge, ``signoff run signoff/efras.toml --only arcs,liberty,rebuilt`` on 2026-12-21 passes every liberty and rebuilt item and every arcs item but six rising delays of CRSABL_AND2, where the table lies 5.4% to 10.1% above the check's re-simulation. The check starts every arc from the DC operating point, the unlimited precharge, so those six stand in ``signoff/pending`` with a reason that starts with 'tool:'. ``tests/test_liberty_history.py`` re-simulates two ss_hot points after an evaluation of the other output and 25 ns of precharge, with its own deck: B_N to Y_N at 10 ps and 1 fF gives 503.0 ps against 503.5 ps in the table (452.3 ps before), and CLK to Y 571.8 ps against 572.9 ps (538.0 ps before). The accuracy figures that follow were read from the run before the 14-site CRSABL_AND2 layout and were not read again for this one. In arcs, every delay lies within 1.3% of ngspice's delay in the slowest side state that the arc allows, except LSDN_X1's near-zero point below (1.29 ps against 1.22 ps). Every slew lies within 2.2%, each energy within 4.2% and each leakage state within 0.2%, and each pin capacitance within the range that ngspice gives. The check simulates each delay in every side state that the arc allows, while the tables hold only the state that was slowest at 40 ps and 4 fF. ``tests/test_characterise.py`` compares LSDN_X1 at tt, 40 ps and 4 fF with a second deck that measures by ngspice's own ``.meas`` lines (``tests/cases/characterise_lsdn_point.sp``). After the stacking fix the characteriser gives 63.88 ps and 423.18 ps against 63.88 ps and 423.18 ps, and 0.938 fJ and 9.886 fJ against 0.938 fJ and 9.914 fJ. The test holds them within 3%, and the two edges differ by a factor of 6.6 in delay and 10.5 in energy, so a swapped edge or a factor of 2 fails it.

Three properties of the cells show in the tables and matter when you use them:

- CRSABL_AND2's outputs are slow. Its fall transition, at CLK falling, is 465 ps at tt and 1029 ps at ss_hot with 4 fF, because the outputs discharge through the weak two-transistor restorer. That is beyond the 400 ps top of the slew index, so a gate that CRSABL_AND2 drives sees an input slew outside its tables. CRSABL_AND2's outputs take at most 5 fF each (Largest output load of the AND2 gates, below), and its clock at most 20 MHz.
- At the 400 ps ramp with 1 fF, LSDN_X1's X crosses half swing within about 1 ps of A, because on a slow ramp the input stage trips close to half of VDDH and the output stage adds almost nothing. The first layout gave -0.09 ps there at tt (X crossed while A was at 1.646 V), and the layout after the stacking fix gives 1.3 ps, so a delay near zero is normal for this point.
- LSUP_X1 draws from VDDH for about 4 ns after each edge at ss_hot, well after X has settled, while its latch finishes flipping. The characteriser gives its edges 5 ns so that this energy is counted.

Largest output load of the AND2 gates
-------------------------------------

CRSABL_AND2 discharges each output in precharge only through its restorer NMOS, whose gate is the sense node of its own side. The sense nodes settle to about VDD - |Vtp| (Equalisation, below), about 0.64 V at ss_cold and little above the NMOS threshold there, so a heavy load is still high when the next evaluation starts, and the next gate then sees both rails of an input pair high. SABL_AND2's static inverters discharge 40 fF well within the precharge at every corner.

The precharge bench (``benches/precharge.sp``, written by ``python -m efras.precharge deck`` from the max_capacitance of the committed Liberty files) drives both gates with that load on each output, CLK from sg13g2_inv_1 and every input from sg13g2_buf_1, at 20 MHz, with each operand set 10 ns into the precharge and dropped 1 ns after CLK falls, over 13 cycles that take each kind of output sequence. A gate passes when, in every cycle, both outputs are below 10% of VDD as CLK rises, and as CLK falls the output that its operands select is above 90% of VDD and the other below 10%. The rows ``SABL_AND2_max_load_precharge`` and ``CRSABL_AND2_max_load_precharge`` run it at -40 C and 125 C at both CI corners, so ss_hot at -40 C is ss, 1.08 V and -40 C.

The table gives CRSABL_AND2's highest output as CLK rises, on the extracted cells, for loads from 10 to 40 fF. It comes from the bench's deck generator run at each load on the seven corners of the corner table with the study's corner models, on 2026-12-20, by a script that is not committed. At every load and every other corner CRSABL_AND2 passed with its outputs below 0.1 mV as CLK rose, and SABL_AND2 passed everywhere.

.. list-table::
   :header-rows: 1

   * - Load on each output
     - CRSABL_AND2 at ss_cold
     - Cycles that fail (of 13)
   * - 10 fF
     - 0.2 mV
     - 0
   * - 15 fF
     - 2.1 mV
     - 0
   * - 20 fF
     - 52.0 mV
     - 0
   * - 25 fF
     - 145.5 mV
     - 11
   * - 40 fF
     - 354.7 mV
     - 12

Without mismatch 20 fF would pass, but the restorer NMOS work near their threshold at ss_cold, so their drive follows the devices' mismatch steeply. ``signoff sim signoff/efras.toml precharge --corner ss_hot --at temp=-40 --samples 16``, with the kit's mismatch models and fixed seeds, run on 2026-12-20 on working copies of the deck with CRSABL_AND2's load set to 15, 8 and 5 fF, gives the highest output as CLK rises over the nominal run and the 16 samples:

.. list-table::
   :header-rows: 1

   * - CRSABL_AND2's load
     - Samples that fail
     - Highest output as CLK rises
     - Second highest
   * - 15 fF
     - 3 of 16
     - 335.8 mV
     - 194.2 mV
   * - 8 fF
     - 0 of 16
     - 102.9 mV
     - 4.8 mV
   * - 5 fF
     - 0 of 16
     - 2.9 mV
     - 0.27 mV

The characteriser therefore gives CRSABL_AND2's Y and Y_N a max_capacitance of 5 fF, and the other cells keep the grid's 40 fF; their tables still run to 40 fF. ``signoff sim signoff/efras.toml precharge`` at both CI corners at -40 C and 125 C, on the committed deck, passes both gates at every point on 2026-12-21: CRSABL_AND2's highest output as CLK rises is 0.12 mV at ss_hot and -40 C and at most 0.03 mV elsewhere, and SABL_AND2's at most 0.003 mV with 40 fF. The rows run without mismatch, so they would not see a load between 8 and 20 fF; the mismatch runs above are the evidence for 5 fF.

Schematic study of SABL_AND2 and CRSABL_AND2
---------------------------------------------

The study sizes both gates for the least energy per cycle at 10 fF on each output, compares feedback networks for CRSABL_AND2, and fixed the delay ratio limits of the CI corners before layout. It runs on the schematics with the kit's corner models at a 20 MHz clock (25 ns of precharge and of evaluation), the top of the smart-card clock range in Charge Recycling Sense Amplifier Based Logic (Tiri, Verbauwhede), section 2.4. You repeat it with ``python -m efras.study``, which makes 252 ngspice runs in about 20 minutes at 4 runs at a time and writes ``build/study/study.md``. The schematic tables below come from that command, run on 2026-12-20 on the committed schematics.

Energy per cycle is the charge that the VDD source delivers from one falling CLK edge to the next, times VDD, for each of 16 cycles that step through every transition of the previous to the current value of A and B. The inputs come from ideal sources, so the figure holds the gate and its load only. Gate energy is the mean energy per cycle less C_L VDD^2 for the output that rises (14.4 fJ at tt). NED is (max - min) / max and NSD is the population standard deviation over the mean, both over the 16 cycles. The study refuses a run whose 16 cycle energies do not add up to the whole run's within 1%.

Feedback network of CRSABL_AND2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1 of CRSABL_AND2 joins the two tails once an output has risen, as section 2.5 of the paper describes. The study swaps four networks into the committed schematic, everything else unchanged, and runs each at all seven corners for function, energy and delay, and through the charge_share bench at tt and ss_hot at -40 C, 27 C (tt only) and 125 C.

.. list-table::
   :header-rows: 1

   * - Network
     - Node that follows the data
     - Gate energy at tt
     - Over SABL_AND2
     - NED, worst of 7
     - NSD, worst of 7
     - Peak over SABL_AND2
     - Delay ratio tt / ss_hot
   * - NOR2 of Y and Y_N, then an inverter (first layout)
     - STACK
     - 14.69 fJ
     - 1.060
     - 0.0278 (ff_cold)
     - 0.0082 (ff_cold)
     - 0.82 to 0.89
     - 1.219 / 1.244
   * - Pass pair: two PMOS, each passing one output to M1's gate while the other is low (committed)
     - none
     - 9.47 fJ
     - 0.683
     - 0.0082 (ss_cold)
     - 0.0029 (ss_cold)
     - 0.46 to 0.52
     - 1.200 / 1.227
   * - Transmission pair: the pass pair with an NMOS beside each PMOS, gated by the other sense node
     - none
     - 12.02 fJ
     - 0.867
     - 0.0075 (ss_cold)
     - 0.0026 (ss_cold)
     - 0.45 to 0.50
     - 1.351 / 1.381
   * - M1 split in two, gated by Y and by Y_N, with no network (context)
     - none
     - 8.91 fJ
     - 0.643
     - 0.0086 (ss_cold)
     - 0.0029 (ss_cold)
     - 0.47 to 0.52
     - 1.212 / 1.240

Every network gives the right outputs in every cycle at all seven corners and passes charge_share at all five points, with v(W) at most -43 mV. The study picks the network of least gate energy that keeps M1, meets the locked delay ratio limits and has no node whose charge depends on which output rose, which is the pass pair. The NOR2 fails that last condition, because its series PMOS node discharges only in cycles where Y rose. The transmission pair pulls M1's gate fully to 0 V in precharge but loads the sense nodes, and it costs 2.5 fJ more. Splitting M1 is cheaper still, but it removes M1 and its feedback loop, so it stands as context only.

After extraction
~~~~~~~~~~~~~~~~

``python -m efras.study --extracted`` runs the same energy and delay decks on the netlists that a sign-off run left in ``build/signoff/efras/netlists/``, at all seven corners, and reads the wiring capacitance of CRSABL_AND2's matched nets from the same netlist. It writes ``build/study/extracted/study.md`` in about 2 minutes at 4 runs at a time. The first network's figures come from the same command, run with ``--extracted`` on a copy of the netlists that ``signoff run`` extracted at the commit before this network landed (d2ff542). The pass pair's figures come from two layouts of the committed schematic: the 20-site layout, whose two feedback PMOS sat at the ends of the network row, from the runs given here while it was the committed layout, and the 14-site layout of the cell note, run on the netlists of ``signoff run signoff/efras.toml`` with that layout. All runs were made on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - First network, tt
     - First network, ss_hot
     - Pass pair, 20 sites, tt
     - Pass pair, 20 sites, ss_hot
     - Pass pair, 14 sites, tt
     - Pass pair, 14 sites, ss_hot
   * - SABL_AND2 mean energy per cycle
     -
     - 32.17 fJ
     - 25.62 fJ
     - 32.17 fJ
     - 25.62 fJ
     - 32.17 fJ
     - 25.62 fJ
   * - CRSABL_AND2 mean energy per cycle
     -
     - 42.29 fJ
     - 34.12 fJ
     - 32.33 fJ
     - 26.10 fJ
     - 28.99 fJ
     - 23.33 fJ
   * - SABL_AND2 NED / NSD
     - 0.02 / 0.005
     - 0.0137 / 0.0039
     - 0.0137 / 0.0039
     - 0.0137 / 0.0039
     - 0.0137 / 0.0039
     - 0.0137 / 0.0039
     - 0.0137 / 0.0039
   * - CRSABL_AND2 NED
     - 0.02
     - 0.0642
     - 0.0656
     - 0.0160
     - 0.0161
     - 0.0188
     - 0.0186
   * - CRSABL_AND2 NSD
     - 0.005
     - 0.0223
     - 0.0228
     - 0.00476
     - 0.0050001 (miss)
     - 0.0058 (miss)
     - 0.0058 (miss)
   * - Gate energy, CRSABL_AND2 over SABL_AND2
     - 0.85
     - 1.570 (17.77 fJ against 27.89 fJ)
     - 1.610
     - 1.009 (miss)
     - 1.035 (miss)
     - 0.821
     - 0.836
   * - Peak VDD current, CRSABL_AND2 over SABL_AND2
     - 0.60
     - 0.831
     - 0.575
     - 0.434
     - 0.363
     - 0.498
     - 0.463
   * - Delay ratio
     - 1.45 / 1.50
     - 1.372
     - 1.430
     - 1.408
     - 1.460
     - 1.176
     - 1.199

On the 20-site layout the pass pair held on the extracted gate for function, NED, peak current and delay, and it brought NSD from 0.022 to the limit, but not the gate energy below SABL_AND2's. Extraction added 8.5 fJ to CRSABL_AND2's gate energy at tt (9.47 fJ to 17.93 fJ) against 3.9 fJ for SABL_AND2 (13.86 fJ to 17.77 fJ), because the two PMOS sat on the output risers at the two ends of the network row, so FEEDBACK (3.9 fF of wiring) and Y and Y_N (2.8 fF each) crossed the cell (R21).

The 14-site layout puts MP6 and MP7 in the middle of the output row, between the restorers, with M1 straight above FEEDBACK's riser (cell note, Layout). It brings the gate energy to 0.821 of SABL_AND2's at tt and 0.836 at ss_hot with the study's ideal sources, and the delay ratio to 1.18 and 1.20. At the other five corners the ratio is 0.72 to 0.86, above 0.85 at sf (0.861) and ss_150 (0.856), and the delay ratio at ss_cold is 1.61, against the 1.95 that the first study run set there. NED meets its limit at every corner but ss_cold (0.0218) and NSD misses at every corner (0.0056 to 0.0068), both higher than on the 20-site layout. The cycles that follow an evaluation of 11 cost about 0.4 fJ less than the others, while the present operands move a cycle by 0.2 fJ at most. Probes on copies of the extracted netlist of the layout before the last change (Y track one metal space nearer FEEDBACK, NED 0.0203 at tt), run with the same command, left NED at 0.0203 to 0.0204 with 0.2 fF more on TAIL_Y, 0.3 fF more on W or 0.3 fF more on Z, because both tails and W and Z swing in every cycle, and raised it to 0.0243 with 0.127 fF more between FEEDBACK and Y_N, so the spread comes from the previous cycle's operands and, to a lesser part, from FEEDBACK's coupling to the two outputs. The probes are edits of copies and not a committed command. The energy masking rows measure the same with the specification's bench.

The clocked foot of CRSABL_AND2 was widened from 0.30 um to 0.45 um after the first extraction of the pass pair. With the foot at 0.30 um the extracted delay ratio was 1.444 at tt and 1.502 at ss_hot, against 1.45 and 1.50. Runs of the delay deck on that extracted netlist with one device group at a time scaled by 1.5 gave 1.454 at ss_hot for the foot, 1.429 for the four network NMOS and 1.346 for the latch PMOS. The foot costs no measurable energy (the schematic's 23.85 fJ becomes 23.87 fJ) and is one device, so it was chosen. The table above is for the 0.45 um foot. Those scaled runs were made on an edited copy of the netlist and are not a committed command.

.. list-table::
   :header-rows: 1

   * - Matched pair of CRSABL_AND2
     - 20 sites, first / second
     - 20 sites, difference
     - 14 sites, first / second
     - 14 sites, difference
   * - SENSE_Y / SENSE_YN
     - 2.567 / 2.766 fF
     - -0.199 fF
     - 2.792 / 2.807 fF
     - -0.015 fF
   * - TAIL_Y / TAIL_YN
     - 1.088 / 1.156 fF
     - -0.068 fF
     - 1.490 / 1.686 fF
     - -0.196 fF
   * - Y / Y_N
     - 2.817 / 2.853 fF
     - -0.036 fF
     - 1.116 / 1.134 fF
     - -0.018 fF
   * - FEEDBACK to Y / FEEDBACK to Y_N
     - 1.112 / 1.107 fF
     - +0.006 fF
     - 0.103 / 0.033 fF
     - +0.070 fF

The wiring is the sum of every extracted capacitor on the net. On the 14-site layout TAIL_YN carries 0.2 fF more than TAIL_Y. It couples to Z (0.16 fF) at its second contact, which lies above the Z track at the end of the network strip, and to B_N (0.13 fF), which TAIL_Y does not. The Y track that feeds MP7's gate runs under FEEDBACK's contact row, so FEEDBACK couples to Y more than to Y_N, and it keeps one metal space more than the rules ask from that row for this reason.

The study also judges the layout targets of the CRSABL_AND2 floorplan. Each line of its report gives the value, the target and whether the value meets or misses it.

.. list-table::
   :header-rows: 1

   * - Target
     - Nets or pins
     - Limit
   * - Wiring capacitance
     - FEEDBACK
     - at most 1.5 fF
   * - Wiring capacitance
     - Y, Y_N
     - at most 1.2 fF each
   * - Wiring difference within a pair
     - SENSE_Y / SENSE_YN, TAIL_Y / TAIL_YN, Y / Y_N
     - at most 0.05 fF
   * - Liberty pin capacitance difference within a pair
     - A / A_N, B / B_N
     - at most 0.05 fF

The pin capacitance is the ``capacitance`` attribute of each pin group of CRSABL_AND2, in the library's ``capacitive_load_unit``. By default the study reads the tt and ss_hot files under ``lib/``, and you can point it at other files with ``--liberty FILE``, given once per file. A missed target is reported and leaves the exit status at 0. A netlist without one of the nets, or a Liberty file that is missing or lacks the cell, a pin or a readable capacitance, stops the study with exit status 1 before any simulation starts.

On the 14-site layout, in ``python -m efras.study --extracted`` on the netlists of the sign-off run on 2026-12-20, FEEDBACK (1.149 fF), Y (1.116 fF) and Y_N (1.134 fF) meet their ceilings, the SENSE and Y pairs meet their match and the TAIL pair misses it by 0.196 fF. In the committed Liberty, A and A_N are 0.026 fF apart at both corners and meet, and B and B_N are 0.126 fF apart at tt and 0.124 fF at ss_hot and miss. B_N couples 0.13 fF to TAIL_YN and B 0.01 fF. About half of it runs along the TAIL_YN riser beside B_N's gate column: an extraction with the tail risers 0.2 um further out halved it, but it lengthened every tail and sense track, so that layout was not kept. The two misses stand in ``signoff/pending``. On the 20-site layout FEEDBACK and both outputs were over their ceilings and the SENSE and TAIL pairs missed.

Sizing
~~~~~~

The sweep scales three device groups of each gate (pull-down network with foot, cross-coupled pair, output stage) by 1, 1.5 and 2, and a size set counts only when every cycle gives the right output at tt, ss_cold and ff_cold. Every upsizing costs energy, so the least energy lies at the committed sizes, where every device sits at the contacted minimum of 0.30 um. The exceptions are SABL's M1, whose length is set by the charge-sharing case below, CRSABL's equalising PMOS at 0.60 um, which must settle the sense nodes within the precharge at ss_cold, and CRSABL's foot at 0.45 um.

.. list-table::
   :header-rows: 1

   * - Gate
     - Energy per cycle at tt
     - Next cheapest set
     - All three groups doubled
   * - SABL_AND2
     - 28.27 fJ
     - 29.21 fJ (pull-down network 1.5)
     - 35.43 fJ
   * - CRSABL_AND2
     - 23.88 fJ
     - 24.37 fJ (pull-down network 1.5)
     - 29.75 fJ

These totals include the 14.4 fJ of the load.

Delay
~~~~~

CLK to output delay is taken from CLK at half swing to the rising output at half swing, for each legal input value after an evaluation that raised the other output, and the slowest input is kept. The limits of tt and ss_hot were fixed by the first run of this study as its ratio times 1.15, rounded up to the next 0.05, and are locked. The margin covers the layout parasitics, and a limit is never raised. The paper's ratio of 1.45 at 1.8 V is context only. The last column gives the limit that the first run set for each corner that only ``make corners`` will run.

.. list-table::
   :header-rows: 1

   * - Corner
     - SABL_AND2
     - CRSABL_AND2
     - CRSABL over SABL
     - Limit
   * - tt (1.20 V, 27 C)
     - 359.3 ps
     - 431.0 ps
     - 1.200
     - 1.45 (locked)
   * - ss_hot (1.08 V, 125 C)
     - 585.0 ps
     - 718.0 ps
     - 1.227
     - 1.50 (locked)
   * - ff_cold (1.32 V, -40 C)
     - 242.6 ps
     - 272.9 ps
     - 1.125
     - 1.40
   * - ss_cold (1.08 V, -40 C)
     - 583.7 ps
     - 933.1 ps
     - 1.599
     - 1.95
   * - sf (1.20 V, 27 C)
     - 351.6 ps
     - 403.8 ps
     - 1.148
     - 1.40
   * - fs (1.20 V, 27 C)
     - 368.9 ps
     - 461.1 ps
     - 1.250
     - 1.55
   * - ss_150 (1.08 V, 150 C)
     - 587.0 ps
     - 705.2 ps
     - 1.201
     - 1.45

Equalisation
~~~~~~~~~~~~

CRSABL_AND2 equalises its sense nodes through one PMOS whose overdrive vanishes as they approach VDD less the PMOS threshold, so equalisation is slow at low VDD and cold. The table gives what is left after 25 ns of precharge that follows an evaluation, and the precharge level of SENSE_Y.

.. list-table::
   :header-rows: 1

   * - Corner
     - SENSE_Y - SENSE_YN after Y
     - after Y_N
     - SENSE_Y after Y
     - SENSE_Y after Y_N
   * - tt
     - 0.206 mV
     - 0.003 mV
     - 0.884 V
     - 0.920 V
   * - ss_hot
     - 0.338 mV
     - 0.007 mV
     - 0.791 V
     - 0.821 V
   * - ff_cold
     - 0.123 mV
     - 0.002 mV
     - 1.006 V
     - 1.056 V
   * - ss_cold
     - 0.062 mV
     - 0.020 mV
     - 0.641 V
     - 0.643 V
   * - sf
     - 0.187 mV
     - 0.002 mV
     - 0.915 V
     - 0.965 V
   * - fs
     - 0.205 mV
     - 0.005 mV
     - 0.851 V
     - 0.874 V
   * - ss_150
     - 0.336 mV
     - 0.007 mV
     - 0.817 V
     - 0.851 V

A shorter precharge carries the last result on the sense nodes into the next evaluation, so you must not clock CRSABL_AND2 faster than the 20 MHz it is specified at until a faster clock has its own study.

SABL's M1 length
~~~~~~~~~~~~~~~~

M1 of SABL_AND2 is always on, and its length sets how much of the charge that W takes from one tail reaches the other. The charge_share bench on the schematics, run with ``signoff sim signoff/efras.toml charge_share --schematic --corner ss_hot --at temp=-40`` on copies of the project that differed only in the length of MN2, gave this at ss, 1.08 V and -40 C.

.. list-table::
   :header-rows: 1

   * - M1 length
     - SABL_AND2 charge_share
     - Failing cases
   * - 0.60 um
     - 0
     - A first, then B_N 10 ns or 25 ns later: Y rises instead of Y_N
   * - 1.00 um
     - 0
     - A first, then B_N 25 ns later: Y rises instead of Y_N
   * - 1.50 um
     - 1
     -
   * - 2.00 um
     - 1
     -

The committed length is 1.50 um. It widens SABL_AND2 from 11 to 12 sites, and because M1's channel is charged and discharged with the tails in every cycle, it raises the energy per cycle at tt from 26.43 fJ (the same study with M1 at 1.00 um) to 28.27 fJ. The delay table above is for 1.50 um.

SABL_AND2 and CRSABL_AND2 after extraction
------------------------------------------

The values were made by ``signoff run signoff/efras.toml`` in ``.ci/run`` on a clean clone of 5c85f91 on 2026-12-21, on the committed layouts (the 14-site CRSABL_AND2), and read from ``build/signoff/efras/spec/values.csv``. The ``_corner`` twins run tt at 27 C and ss_hot at its own 125 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, -40 C
     - tt, 125 C
     - ss_hot, -40 C
     - ss_hot, 125 C
     - Twin, tt at 27 C
     - Twin, ss_hot
   * - SABL_AND2_charge_share
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - SABL_AND2_charge_share_w
     - at most 50 mV
     - -43.4 mV
     - 30.0 mV
     - -68.1 mV
     - -31.6 mV
     -
     -
   * - CRSABL_AND2_charge_share
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - CRSABL_AND2_charge_share_w
     - at most 50 mV
     - -126.3 mV
     - 7.4 mV
     - -160.1 mV
     - -74.6 mV
     -
     -

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Schematic study
   * - delay_ratio_tt
     - at most 1.45
     - 1.176 (SABL_AND2 449.3 ps, CRSABL_AND2 528.5 ps)
     - 1.200
   * - delay_ratio_ss_hot
     - at most 1.50
     - 1.199 (SABL_AND2 748.3 ps, CRSABL_AND2 897.0 ps)
     - 1.227

The charge_share bench replays the worst case of section 2.5 of the paper for both orders of the input pairs, all four final inputs and gaps of 50 ps, 100 ps, 200 ps, 500 ps, 1 ns, 3 ns, 10 ns and 25 ns (half of the 50 ns period) between them. A run passes when the output that must stay low stays below 0.2 VDD from the rising to the falling CLK edge, and the other ends above 0.8 VDD 5 ns after the second pair, with one rising crossing of VDD / 2. Each gate has its own clock. CRSABL_AND2 gets the 25 ns of precharge it needs to equalise. SABL_AND2 gets 5 ns, because leakage from its tails, which precharge to about VDD - Vtn, keeps raising W at 125 C, and a longer precharge would leave W above the 50 mV that marks the worst case. v(W) is taken at the end of the rising CLK edge, after CLK has coupled into W. It is negative wherever the channel charge of A and B, left on W as they turn off, outweighs the leakage. The bench entry lists the two v(W) figures in ``as_printed``, because a negative v(W) is a real and harder case, not a sign error.

Two layout changes came from this bench. In the first CRSABL_AND2 layout, W carried more than twice the wiring of the second, partly along the FEEDBACK track. At ss_hot and -40 C, with B_N 25 ns after A, the charge W took from TAIL_Y tipped the sense amplifier far enough that neither output rose, so W became a 1.5 um run of about 0.5 fF. The 0.45 um foot lifts W's track by 0.15 um, which brings it to 0.65 fF. In the first SABL_AND2 layout, W ran next to the TAIL_Y track, and the tail's rise at the start of precharge coupled W above 50 mV at tt and 125 C. A free track now separates them.

The feedback_open fault ties M1's gate of CRSABL_AND2 to VDD, which the paper shows failing at 0.18 um and 1.8 V. With the first network the patched gate still passed the charge_share row at all four points. With the pass pair it fails at ss_hot and -40 C, so the sign-off faults check now catches it.

Schematic study of LSUP_X1
--------------------------

LSUP_X1's thick-oxide pull-downs see only VDD on their gates and must overpower a latch PMOS that sees the full VDDH, so the study sizes them with VDD at its lowest and VDDH at its highest. It runs the schematic with the kit's corner models at every process corner (tt, ss, ff, sf and fs) at -40 C, 125 C and 150 C, with VDDH 3.6 V and 10 fF on X. A run passes when X reaches 90% of VDDH within 5 ns of A rising through half swing, and 10% of VDDH within 5 ns of A falling. You repeat it with ``python -m efras.ls_study``, which makes 825 ngspice runs in under 3 minutes on 8 cores and writes ``build/ls_study/ls_study.md``. The tables below come from that command, run on 2026-12-20 on the committed schematic.

The sweep takes the pull-down width from 0.50 um to 3.00 um and the latch PMOS length from 0.45 um to 1.00 um, at VDD 1.08 V and at 0.97 V, which is 10% below the lowest VDD and gives the margin that review finding R10 asks for. The committed set is the narrowest pull-down, then the shortest latch, that passes at every point at both voltages.

.. list-table::
   :header-rows: 1

   * - Pull-down width
     - Latch length
     - Worst time at 1.08 V
     - Worst time at 0.97 V
     - Points that fail at 0.97 V
   * - 0.50 um
     - 1.00 um
     - 1.72 ns
     - fails
     - ss and sf at -40 C
   * - 0.75 um
     - 1.00 um
     - 1.58 ns
     - fails
     - ss at -40 C
   * - 1.00 um
     - 0.60 um
     - 1.28 ns
     - fails
     - ss and sf at -40 C
   * - 1.00 um (committed)
     - 1.00 um
     - 1.50 ns
     - 1.99 ns
     - none
   * - 1.50 um
     - 0.60 um
     - 1.19 ns
     - 1.65 ns
     - none
   * - 2.00 um
     - 0.45 um
     - 1.10 ns
     - 1.51 ns
     - none

Every other set of the sweep fails at more points or is wider. The margin of the committed set is the distance from 1.08 V down to the lowest VDD at which it still switches within 5 ns, searched in 20 mV steps.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 125 C
     - 150 C
   * - tt
     - 180 mV
     - 240 mV
     - 240 mV
   * - ss
     - 140 mV
     - 180 mV
     - 200 mV
   * - ff
     - 240 mV
     - 300 mV
     - 300 mV
   * - sf
     - 140 mV
     - 200 mV
     - 200 mV
   * - fs
     - 220 mV
     - 280 mV
     - 280 mV

The hardest points are ss and sf at -40 C, not sf at 125 C as review finding R10 expected from the current ratio at one operating point. The cold thick-oxide NMOS loses more of its drive at 1.08 V than the PMOS does at 3.6 V.

Two thick-oxide NMOS (MN4 and MN5, 0.30/0.45 um) join each latch node to the input of its own polarity while the other node is high. They were added after extraction of the first layout, which had 2.00 um pull-downs and no such devices. With VDDH up and VDD off, A and A_N are both low, so neither pull-down conducts, and the latch node that ends low floats. In a full sign-off run of that layout, the ls_powerup rows of the VDDH current while VDD is off read 28.6 uA to 59.4 uA at tt and ss_hot, and a transient of its extracted netlist showed Q_N held near 1.5 V with X part way up, so the output inverter conducted. With MN4 and MN5 the low node follows A or A_N to about 0 V, so the held current is leakage alone. The two devices also help each edge, since the node that must rise is first pulled up to VDD through its keeper. The study above includes them, and they let the pull-downs shrink from 2.00 um to 1.00 um.
