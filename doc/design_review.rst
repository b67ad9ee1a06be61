Design review findings
======================

This table holds the findings of the design review of the architecture (R1 to R14), of a second review of the plan (S1 to S6), which read the plan and ran no simulation, and of later reviews that probed the landed cells with their own decks or the kit's DRC (R15 to R21, R27, R29 and R30). Every row names the bench, check or run that covers it, and a row whose part is not built yet names that part and stands on the pending list (``signoff/pending``) until the part lands. When you land a part, you update its rows here and its entries in the pending list together.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - R1
     - high
     - The first charge_share bench only set the inputs to 0 before CLK rose. When the inputs of an A = B = 1 evaluation are held through precharge, node W recharges in about 20 ps, so A finds no charge to share and a gate with a broken feedback network still passes.
     - The bench evaluates A = B = 1, drops all four inputs at least 1 ns before CLK falls and holds them at 0 through precharge. It then sweeps the gap from A to B from 50 ps to half a clock period and prints v(W) at the CLK rise against the specification's limit.
     - ``benches/charge_share.sp`` with its v(W) figure, rows ``SABL_AND2_charge_share``, ``SABL_AND2_charge_share_w`` and the CRSABL_AND2 pair, at -40 C and 125 C at both CI corners. ``tests/test_bench_crosscheck.py`` compares v(W) and one case with a second simulation. The XOR2 and enable rows come with their parts.
   * - R2
     - high
     - The feedback_open patch tied the gate of M1 to VSS. The feedback network holds M1 off anyway while charge is shared, so the patched gate behaves like a correct one and the fault is never caught.
     - The patch cuts the gate of M1 from the feedback network and ties it to VDD. That is the plain SABL arrangement shown failing in Charge Recycling Sense Amplifier Based Logic (Tiri, Verbauwhede), section 2.5.
     - The ``feedback_open`` fault, ``tests/faults/feedback_open.patch``, which must fail ``spec:CRSABL_AND2_charge_share``. With the pass-pair network the signoff faults check catches it, at ss_hot and -40 C.
   * - R3
     - medium
     - The fault entries had no build step. Because signoff copies the built GDS and netlist, a patch to the layout generator would never reach LVS or a bench, and all three faults would pass unseen.
     - Each fault entry has a build that regenerates the Tcl, GDS, LEF and extracted netlist of the cells it touches.
     - The signoff faults check at every landing. All three entries have ``build = "make cells extract"``, which regenerates the Tcl, GDS, LEF and extracted netlist from the patched generator.
   * - R4
     - high
     - Rising-edge kit flip-flops in the shift-register chain would capture the precharge value (Y = Y_N = 0), and their outputs would change during evaluation and break monotonic inputs. Static timing passes this because it does not see values.
     - The flip-flops capture on the falling clock edge and the gates evaluate on a delayed copy of that clock. Each gate input comes from a kit latch, transparent while the gate clock is low, ANDed with the gate clock.
     - One-stage chain bench with the kit flip-flop model, printing captured = expected at tt, ss_hot and ff_cold. Not built yet, listed as pending. Comes with the test structures part.
   * - R5
     - high
     - Metal2 VDDH stripes every 19.2 um across the core would shadow kit Metal1 pins, because a Via1 cannot land within 0.61 um of a stripe. sg13g2_dfrbpq_1 then loses a pin at one position in five, and a block with eight flip-flops routes only about 17% of the time.
     - Block-level VDDH runs on Metal4 stripes at a 19.2 um pitch. Metal2 is drawn only inside VDDH cells, and a Via2 and Via3 stack lands on the Metal2 strap of each such cell.
     - ``make block`` routes the test block of ``block/`` through ORFS with VDDH on Metal4 stripes and ``block/place_vddh.tcl`` fixing LSUP_X1 under a stripe, and signoff's routed check passes on it: every built row cell used as now drawn, the kit's DRC with no violation and LVS with 5,253 devices matched (``signoff run signoff/efras.toml`` on 2026-12-20). The block draws no Metal2 for VDDH outside LSUP_X1, and its signal routes start on Metal2 as the platform sets.
   * - R6
     - high
     - About 2,000 ngspice runs per corner at about 1.4 s each take 12 minutes on 8 cores but about 48 minutes on 2 cores. With sign-off added, CI would run about 90 minutes against its 60-minute limit.
     - The budget is kept in core-minutes. The characterisation grid is 4 by 4, one transient gives both edges, and only the slowest side state gets a full table. Every landing that changes the budget times ``.ci/run`` on the build machine and under ``taskset -c 0,1``.
     - The characteriser (``make lib``) runs the 4 by 4 grid with one transient per point for both edges and a full table only in the side state that is slowest at 40 ps and 4 fF, 436 ngspice runs per CI corner (392 transients and 44 operating points). The CI budget records ``make lib`` and the whole ``.ci/run`` on 8 cores and under ``taskset -c 0,1``.
   * - R7
     - medium
     - The legal expression excluded the domino spacer (A = A_N = 0 while CLK is high), so signoff re-simulated no data arc. A rail such as ``Y_N = !(A & B)`` is also wrong at the spacer.
     - The sign-off entry declares ``legal = "!(A & A_N) & !(B & B_N)"``, which admits the spacer. Both rails are functions of all five inputs, with the AND2 form given in S5.
     - signoff logic on SABL_AND2 and CRSABL_AND2 with the keys in place, which simulates the spacer, and signoff arcs at both CI corners, which simulates every data arc of the committed Liberty (A and B to Y, A_N, B and B_N to Y_N, with CLK high) and reports none as not simulated.
   * - R8
     - medium
     - LSDN_X1 has no VDDH pin, so signoff drove A at VDD (1.08 V at ss_hot) while the characteriser drove it at 3.0 V. The thick-oxide input is about ten times weaker at 1.08 V, and no arc would agree with the Liberty within 5%.
     - The sign-off entry declares ``levels = {A = [0, "vddh"]}`` and the characteriser drives A with the same swing.
     - signoff arcs on LSDN_X1 at both CI corners, with the swing declared in the LSDN_X1 entry of the sign-off configuration and read from there by the characteriser, which drives A from 0 V to VDDH.
   * - R9
     - medium
     - With ss run only at 125 C and ff only at -40 C, CRSABL never ran at ss and -40 C. Its precharge levels are lowest there (about 0.61 V on the outputs and 0.15 V on the internal nodes).
     - ss_cold is added to ``make corners``, and the charge_share and energy rows run at -40 C and 125 C at every corner.
     - The charge_share and energy rows run at -40 C and 125 C at tt and ss_hot in CI, and the CRSABL_AND2 failure found at ss and -40 C on the first layout is recorded in the specification results. The energy rows' misses, CRSABL_AND2's at ss_hot and -40 C among them, stand in pending with their values (``signoff run signoff/efras.toml`` on 2026-12-20).
   * - R10
     - medium
     - The PMOS-to-NMOS current ratio per unit width that LSUP must overcome is 6.5 at ss but 7.5 at sf, both at 125 C (one ngspice operating point each). A cell sized for the CI corners fails at sf, which only ``make corners`` runs.
     - LSUP_X1 and LSUP_X4 are sized at sf and 125 C with margin. The schematic study records the margin and the sf corner of ``make corners`` confirms it.
     - The LSUP_X1 schematic study in the specification (``python -m efras.ls_study``, run on 2026-12-20) sizes the cell at every process corner at -40 C, 125 C and 150 C, with VDD at 0.97 V, 10% below its lowest. Its least margin is 140 mV, at ss and sf at -40 C, so the cold end is harder than sf at 125 C. The extracted cell passes LSUP_X1_rise and LSUP_X1_fall at tt and ss_hot in CI. The sf rows of ``make corners`` are not written yet and stand in pending under corners:spec. LSUP_X4 comes with its own part.
   * - R11
     - medium
     - A delay ratio limit of 1.70 was carried over from the paper's 1.8 V process. At 1.08 V and 125 C, CRSABL evaluates with its latch NMOS gates near 0.63 V and about 0.11 of SABL's drive, so the row could never pass.
     - A schematic study fixes the delay ratio limit for each corner before layout, and the limit is not raised afterwards.
     - The schematic study in the specification (``python -m efras.study``) and the rows ``delay_ratio_tt`` and ``delay_ratio_ss_hot``. The five other corners' limits wait for ``make corners``.
   * - R12
     - medium
     - The energy_ratio limit counted the 10 fF load (14.4 fJ at tt), which charge recycling cannot save. With a gate energy near 14 fJ, a correct CRSABL gate would still land near 0.89.
     - energy_ratio uses the gate's own energy from separate sources less C_L VDD^2, as E_tot in Charge Recycling Sense Amplifier Based Logic (Tiri, Verbauwhede), section 2.4. NED and NSD stay on the total energy from the supply.
     - ``python -m efras.energy post``, the energy bench's post-script, takes C_L VDD^2 off the mean VDD energy for E_int. ``tests/test_energy.py`` checks it against a hand calculation on a bench output written for the test, and the R19 run below checks C_L VDD^2 itself. With the 14-site CRSABL_AND2 the energy_ratio row meets at 0.848 (tt) and misses at 0.859 (ss_hot) in ``signoff run signoff/efras.toml`` on 2026-12-20, and the miss stands in pending.
   * - R13
     - medium
     - LSUP_X4 was characterised only up to 400 fF but was meant to drive a pad of 12 to 15 pF. At ss and 125 C a 16 um output PMOS needs about 16 ns there, so a 5 ns limit cannot hold and the tables would be extrapolated.
     - Readouts leave through the kit output pads. One LSUP_X4 drives an sg13g2_IOPadAnalog as its own test structure, its load index reaches 15 pF, and the schematic study sets its time limit.
     - The LSUP_X4_switch row of ls_switch at 15 pF and the Liberty table range. Not built yet, listed as pending. Comes with the LSUP_X4 part, and the readout pads with the die part.
   * - R14
     - low
     - The array clock had a kit IOPadIn path in parallel with its LSDN_X1 path, which puts two drivers on one net.
     - A kit sg13g2_mux2_1 under a static control selects one path. Following S3, that control enters through an sg13g2_IOPadIn.
     - Die LVS and the die bench. Not built yet, listed as pending. Comes with the die part.
   * - R15
     - medium
     - An ideal clock source gives no usable clock energy, because a ramp source hands back most of the charge it puts into the gate's CLK pin. energy_ratio would then leave out the clock part of the gate energy E_tot.
     - CLK comes from a driver inverter on a supply of its own. The gate's clock energy is that supply's energy per cycle less the same driver's with the CLK pin removed, and the data drivers are treated the same way.
     - The energy bench drives CLK from an inverter on its own supply and takes off an unloaded replica's energy, and does the same for the domino data drivers. Its post-script refuses a run whose E_clk lies outside a factor of 1.5 of C_clk VDD^2, C_clk being the charge the driver moves into the CLK pin on one rising edge over VDD. At tt and 27 C E_clk is 4.33 fJ for SABL_AND2 against 3.96 fJ, and 2.58 fJ for CRSABL_AND2 against 2.47 fJ (``signoff run signoff/efras.toml`` on 2026-12-20).
   * - R16
     - high
     - The NOR2 of CRSABL_AND2's first feedback network had a series PMOS node (STACK) that discharged only in cycles where Y rose. On the extracted gate at tt its NED was 0.064 and its NSD 0.022, and its own energy was 1.57 times SABL_AND2's (``python -m efras.study --extracted`` on the netlists of the sign-off run at d2ff542).
     - The feedback network is symmetric in Y and Y_N and has no node whose charge depends on which output rose.
     - ``python -m efras.study`` compares four networks on the schematics and picks the pass pair, which has no such node. ``python -m efras.study --extracted`` on the committed gate gives NED 0.016 and NSD 0.0048 at tt, and NSD 0.0050001 at ss_hot, a miss by a hair, with the gate energy at 1.01 of SABL_AND2's, a miss too. The specification results, section Feedback network of CRSABL_AND2, give both runs. The sign-off energy rows come with the energy masking rows part and stand in pending, with these values, until then.
   * - R17
     - high
     - signoff's abutment check stacks cells R0 over R0 only. The kit's DRC on every ordered pair of built cells, in R0 and MX and slid by up to three sites, found LSDN_X1 in MX below LSDN_X1 in R0 at 0.84 um between ThickGateOx shapes (TGO.e, 0.86 um), and two LSUP_X1 VDDH straps touching or 0.03 um apart.
     - ThickGateOx keeps half of TGO.e from the top and bottom cell edges, and the VDDH strap stops half of M2.b short of them. The project's own stack test runs the kit's DRC on every ordered pair of built cells in R0 and MX.
     - ``make stacks`` (``python -m efras.stacks``) runs the kit's DRC once on every ordered pair of built cells, in R0 and MX, slid 0, 1 and 3 sites either way and again with the upper cell flipped in x, and finds nothing on the committed cells. On the cells before the fix it found the review's 22 markers: TGO.e in the 10 LSDN_X1 stacks with MX below R0, M2.a in 8 LSUP_X1 stacks slid one site and M2.b in 4 flipped LSUP_X1 stacks slid three sites. The ``lsdn_oxide_stacked`` fault undoes the LSDN_X1 fix and the stack test catches it. ``tests/test_generated.py`` checks every generator's oxide against TGO.e / 2. Signoff's abutment check does not place these stacks, so ``library:stacks`` stands in pending with a 'tool:' reason.
   * - R18
     - medium
     - The sizing study ran on schematics only. Extraction raised SABL_AND2's own energy from 13.9 fJ to 17.8 fJ and CRSABL_AND2's from 14.7 fJ to 27.9 fJ at tt, so a choice made on the schematic alone can reverse after layout. The project's own runs give the same figures.
     - The study also runs on the extracted netlists and reports both, and a design choice stands only when it holds after extraction.
     - ``python -m efras.study --extracted``, whose tables stand beside the schematic ones in the specification results, each naming its run. The pass pair's schematic advantage (0.68 of SABL_AND2's gate energy) did not hold on the 20-site layout after extraction (1.01), and the 14-site layout brings it to 0.821 at tt (R21). The extracted delay ratio set the width of CRSABL_AND2's foot.
   * - R19
     - medium
     - A hand check of energy per cycle as C_L VDD^2 plus the extracted wiring capacitance can't catch a factor of 2, because the devices' own capacitance sits in the models.
     - One run is repeated with 10 fF more on each output, and every cycle must draw 14.4 fJ more at tt within 5%. The 16 per-cycle energies must add up to the whole run's supply charge times VDD within 1%.
     - ``tests/test_study.py`` runs both gates' schematics at tt for two cycles with 10 fF and with 20 fF on each output, and ``tests/test_energy.py`` does the same with the energy bench's deck on the extracted gates and their drivers: 14.46 fJ more per cycle for SABL_AND2 and 14.22 fJ for CRSABL_AND2. The study and the energy bench's post-script both refuse a run whose 16 cycles do not add up to the whole within 1%.
   * - R20
     - high
     - ``at = {temp = [-40, 125]}`` replaces a corner's own temperature, so the energy, charge-sharing, level-shifter switching and isolation rows never ran tt at 27 C in CI, and the corner sweep would never have run ss_150 at 150 C.
     - Each such row has a twin, NAME_corner, that runs at the corner's own temperature. The twins are in the locked limits.
     - The ``_corner`` rows of ``signoff/efras.limits.toml`` at both CI corners. The rows of built cells and benches run in CI, the AND2 gates' energy twins among them, with tt at 27 C (``signoff run signoff/efras.toml`` on 2026-12-20). SABL_AND2's energy twins miss and stand in pending with their values, as do the twins of unbuilt gates. The ``make corners`` half is listed under ``corners:spec``.
   * - R21
     - high
     - With domino drivers the extracted CRSABL_AND2 saved 40% of SABL_AND2's clock energy but only 2% of its internal energy, so the energy ratio was 0.908 at tt and 0.924 at ss_hot. Its FEEDBACK, Y and Y_N nets switch every cycle and carried 3.94, 2.82 and 2.85 fF of wiring across a 20-site cell, against 0.35 fF on each SABL_AND2 output, and its sense nodes differed by 0.20 fF.
     - Both rails are mirror images, the two sense nodes, the two outputs and the feedback network's two inputs match within 0.05 fF after extraction, nets that switch every cycle are short, and a CRSABL cell is no wider than its SABL twin plus two sites.
     - CRSABL_AND2 is drawn again in 14 sites with MP6 and MP7 between the restorers (cell note, Layout). ``python -m efras.study --extracted`` on the sign-off run of 2026-12-20 judges the wiring targets: FEEDBACK 1.149 fF, Y 1.116 fF and Y_N 1.134 fF meet their ceilings, the SENSE (0.015 fF) and Y (0.018 fF) pairs meet, and the TAIL pair (0.196 fF) and the B / B_N pin capacitance (0.126 fF) miss and stand in pending. In the same run the energy_ratio row gives 0.848 at tt and 0.859 at ss_hot, and the ss_hot miss stands in pending with its cause, the clock track.
   * - R27
     - medium
     - The energy, energy_ratio and peak_current benches each ran the energy deck, so every point ran it three times. The CI budget also held a figure measured with five cells.
     - The energy_ratio and peak_current rows take their figures from the energy bench, which prints every figure in one run. The budget is kept per cell and per row and projected to 13 cells before each item that adds a cell or a bench lands.
     - ``python -m efras.energy post`` prints ``crsabl_and2_over_sabl_and2`` and ``peak_crsabl_and2_over_sabl_and2`` beside NED and NSD, and ``signoff/efras.toml`` holds the energy bench only. ``tests/test_energy.py`` checks both ratios against a hand calculation on a bench output written for the test. The projection to 13 cells comes with the XOR2 charge-sharing issue and is not written yet.
   * - R29
     - high
     - At ss, 1.08 V and -40 C, CRSABL_AND2 still held its Liberty's 40 fF at 0.35 V when CLK rose.
     - Y and Y_N take at most 5 fF (max_capacitance).
     - Precharge bench, rows ``*_max_load_precharge``.
   * - R30
     - high
     - After an evaluation and 25 ns of precharge, CRSABL_AND2's rising outputs were up to 11% slower than its Liberty, which started from an unlimited precharge.
     - Each table takes the slower of both histories.
     - ``tests/test_liberty_history.py``.
   * - S1
     - high
     - In CRSABL_AND2 at ss and -40 C, A can rise while B and B_N are still 0. W then takes charge from the node behind Y and Y can pulse high before the latch recovers, and the bench prints 1 although the pulse would already have evaluated the next domino gate.
     - Holds for the plan. charge_share prints 1 only if, for every gap, the output that should stay low stays below the specification's low-level limit from CLK rise to CLK fall and the other output rises once.
     - charge_share bench, which judges the low output against 0.2 VDD from CLK rise to CLK fall and counts the rising crossings of the other. The AND2 rows are built, the XOR2 and enable rows come with their parts.
   * - S2
     - high
     - Only the two AND2 gates had a charge-sharing row. In a fully connected XOR2, A arriving first joins a discharged node to each side and both output nodes lose charge, which the AND2 result does not bound. The restorer of CRSABL_AND2_EN was not tested either.
     - Holds for the plan. charge_share runs on all five differential gates, with every internal DPDN node discharged first and with either input pair arriving first.
     - charge_share rows for each differential gate. The AND2 rows are built, and their bench runs every order of the two pairs after W is discharged. The XOR2 rows come with the XOR2 part and the enable row with the CRSABL_AND2_EN part, and stand in the pending list until then.
   * - S3
     - high
     - The clock select, ISO and the other array controls enter through sg13g2_IOPadAnalog and LSDN_X1. A level shifter stuck in silicon could then leave both arrays without a clock or clamp every array output.
     - Holds for the plan. The clock select, ISO and every other control the arrays need come in through sg13g2_IOPadIn, and LSDN_X1 is placed only on the paths that test it.
     - Die LVS and the die bench. Not built yet, listed as pending. Comes with the die part.
   * - S4
     - high
     - The arrays have no defined data inputs. Either only one of the 16 input transitions can be measured or the applied inputs break monotonicity during evaluation.
     - Holds for the plan. The input pairs of each array come from scan-loaded flip-flops through the latch-and-AND stage of the chain, run on the array clock.
     - A die-level bench that applies all 16 transitions to each array. Not built yet, listed as pending. Comes with the test structures and die parts.
   * - S5
     - medium
     - The AND2 rail ``Y_N = CLK & (A_N | B_N)`` disagrees with the fully connected DPDN while B is at the spacer. With A_N = 1 and B = B_N = 0 there is no path to Z, so Y_N stays 0.
     - Holds for the plan. The fully connected network is kept, and the cell table, Liberty, Verilog and sign-off configuration state ``Y_N = CLK & (B_N | A_N & B)``. The XOR2 gates state each rail from their own network in the same way.
     - signoff logic with the spacer legal, on the Verilog of SABL_AND2 and CRSABL_AND2. The Liberty comes with the characterisation part and the XOR2 functions with the XOR2 part.
   * - S6
     - medium
     - EN of CRSABL_AND2_EN has no function and no timing, so neither signoff nor the characteriser can judge the cell.
     - Holds for the plan. EN = 0 forces Y and Y_N low, and EN must be low throughout precharge. Its rise is timed after the CLK rise, and EN enters the functions, the sign-off keys and the benches.
     - signoff logic and arcs, and the charge_share row of CRSABL_AND2_EN. Not built yet, listed as pending. Comes with the CRSABL_AND2_EN part.
