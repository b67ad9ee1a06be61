# Efras

Efras is a cell library for IHP SG13G2 and the test die built from it. It lets you measure sense-amplifier-based logic (SABL) and its charge-recycling variant (CRSABL) in silicon from -40 C to 125 C. The logic runs on 1.2 V thin-oxide devices, and level shifters and isolation cells carry every signal between it and the 3.3 V pads.

Every cell is double height (7.56 um, two CoreSite rows of sg13g2_stdcell) with VSS on both outer Metal1 rails and VDD on the middle one, so it abuts kit cells in an even row. Every layout is generated: Python writes a Magic Tcl script per cell, and Magic writes the GDS and the LEF from it. Rule values are read from the kit's rule file and the rail width from the kit's LEF, never typed into the source.

## Cells

| Cell | Function | Supplies | Width | State |
|---|---|---|---|---|
| ISOLO_X1 | X = A & !ISO, no DC current from a floating A while ISO is high | VDD, VSS | 5 sites | layout, schematic, LEF, Liberty, Verilog |
| LSDN_X1 | X = A, 3.3 V input, 1.2 V output | VDD, VSS | 6 sites | layout, schematic, LEF, Liberty, Verilog |
| LSUP_X1 | X = A, 1.2 V input, 3.3 V output | VDD, VDDH, VSS | 20 sites | layout, schematic, LEF, Liberty, Verilog |
| SABL_AND2 | Y = CLK & A & B, Y_N = CLK & (B_N \| A_N & B), dual-rail domino | VDD, VSS | 12 sites | layout, schematic, LEF, Liberty, Verilog |
| CRSABL_AND2 | as SABL_AND2, with charge recycling | VDD, VSS | 14 sites | layout, schematic, LEF, Liberty, Verilog |

A site is 0.48 um, and every cell is 7.56 um high. The widths are those of the committed LEF files.

The other cells of the design (LSUP_X4, the XOR2 gates, CRSABL_AND2_EN, TAP and fill) are not built yet. Each stands in `signoff/pending` with its reason.

| Pin | ISOLO_X1 | LSDN_X1 | LSUP_X1 |
|---|---|---|---|
| A | input, 1.2 V | input, swings 0 to VDDH (3.3 V) | input, 1.2 V |
| ISO | input, clamps X low while high | | |
| X | output | output, 1.2 V | output, swings 0 to VDDH |
| VDD, VSS | rails | rails | rails |
| VDDH | | | vertical Metal2 strap, 0.105 um short of the top and bottom edges |

LSUP_X1 switches within 5 ns with VDD at 0.97 V and VDDH at 3.6 V at every process corner from -40 C to 150 C, in its schematic study and on the extracted cell (specification results, LSUP_X1). With VDD off it draws only leakage from VDDH. It has a one-page note in `doc/cells/`.

The two AND2 gates take A, A_N, B, B_N and CLK and drive Y and Y_N. Both outputs are low while CLK is low, and exactly one rises while CLK is high once its inputs have arrived. Their inputs must be low during precharge and monotonic during evaluation, as in any domino stage, and CRSABL_AND2 is specified at a clock of at most 20 MHz. Each has a one-page note in `doc/cells/`. CRSABL_AND2 closes M1 through two PMOS that pass whichever output rose to its gate, so its feedback network has no node whose charge depends on which output rose (specification results, feedback network of CRSABL_AND2).

## Using the library

You place the cells with OpenROAD on the kit's CoreSite rows. Make the floorplan with `initialize_floorplan -site CoreSite -additional_sites DoubleHeightSite` (in ORFS, `ADDITIONAL_SITES = DoubleHeightSite`) and read `lef/efras_site.lef` before the cell LEFs. A cell must sit on an even row, in orientation R0 or MX, so that both outer rails are VSS.

LSUP_X1 takes VDDH on a vertical Metal2 strap 0.60 um wide, at the x offset its LEF gives. The strap stops 0.105 um (half of M2.b) short of the top and bottom cell edges, so the straps of VDDH cells stacked at any offset or flip never meet. It is the only Metal2 in the library. Each VDDH cell therefore takes VDDH through its own Via2 and Via3 stack from above, and you keep other Metal2 off the strap.

Cells are clean stacked on each other across the shared VSS rail in R0 and MX, at any site offset and with either cell flipped in x. Every thick-oxide layer keeps half of TGO.e (0.43 um) from the top and bottom cell edges for this reason.

| View | Path |
|---|---|
| Schematic (CDL) | `cells/NAME/NAME.cdl` |
| Magic Tcl, generated | `cells/NAME/NAME.tcl` |
| LEF, written by Magic | `cells/NAME/NAME.lef` |
| Verilog, functional with specify delays, generated | `cells/NAME/NAME.v` |
| Liberty, generated, one file per CI corner | `lib/efras_tt_1p20V_27C.lib`, `lib/efras_ss_hot_1p08V_125C.lib` |
| GDS | `build/cells/NAME.gds`, built and never committed |

### Placing VDDH cells in your own block

Run VDDH on vertical Metal4 stripes, not on Metal2, because Metal2 stripes would shadow the Metal1 pins of kit cells. `block/` is a working example for ORFS (`make block`), and you can reuse its scripts:

| File | Role |
|---|---|
| `block/pdn.tcl` | the platform's VDD and VSS grid, VDDH in the core ring, and VDDH stripes on Metal4 at a 19.20 um pitch from the core's left edge |
| `block/place_vddh.tcl` | as `POST_GLOBAL_PLACE_TCL`: moves each VDDH cell so its strap is centred under the nearest stripe, on the nearest double-height row in that row's orientation, marks it FIRM, and drops three Via2 and Via3 stacks with a Metal3 pad from the stripe onto the strap |
| `block/keep_cells.tcl` | as `PRE_FLOORPLAN_TCL`: connects the supplies and marks the level shifters dont_touch, because their function is a buffer's and the resizer would remove them |

Choose the stripe offset so that a strap centred under a stripe puts its cell on a site. LSUP_X1's strap is centred 5.205 um from its left edge, so the offset is 5.205 um plus a whole number of 0.48 um sites (5.685 um in `block/config.mk`, which also keeps each stripe's via stack to the ring clear of the platform's TopMetal1 straps). Detailed placement then legalizes the other cells around the fixed VDDH cells.

## Timing and power views

The Liberty files are characterised on the netlists that `signoff extract` writes, with parasitic capacitance, at the two CI corners (tt at 1.2 V and 27 C, ss at 1.08 V and 125 C, with VDDH at 3.3 V and 3.0 V). Every table is 4 by 4, over input slews of 10, 40, 130 and 400 ps and loads of 1, 4, 13 and 40 fF. Delays are taken at 50% of each pin's own swing and slews from 20% to 80%, driven by a straight ramp, as in the kit's own Liberty. The files carry pg_pin groups and a voltage_map for VDD, VDDH and VSS, and each signal pin names the supply it swings to. LSDN_X1's A is characterised at the VDDH swing, although the cell has no VDDH pin. At the 400 ps ramp with 1 fF its X crosses half swing within about 1 ps of A, so that rise delay is close to zero. CRSABL_AND2's Y and Y_N take at most 5 fF each (their max_capacitance), a load that the cell brings below 10% of VDD within the 25 ns of precharge of its 20 MHz clock at ss, 1.08 V and -40 C under the kit's mismatch models (specification results, Largest output load of the AND2 gates); the other cells take the grid's 40 fF. CRSABL_AND2's falling output transitions are beyond the 400 ps top of the slew index at every load at ss_hot and from 4 fF at tt.

| Cell | Arcs | Side state and history in the tables |
|---|---|---|
| ISOLO_X1, LSDN_X1, LSUP_X1 | each input to X, both edges | the one state that passes the input |
| SABL_AND2, CRSABL_AND2 | CLK to Y and Y_N, both edges | the slowest legal data state and history at 40 ps and 4 fF |
| SABL_AND2, CRSABL_AND2 | A, B to Y and A_N, B, B_N to Y_N, rising only, with CLK high | the slowest legal state and history at 40 ps and 4 fF |

The data arcs of the AND2 gates hold only a rising output edge, because their inputs may only rise while CLK is high, and both outputs carry the same load in every table. In the data arcs and clock arcs the other inputs are set while CLK is low. Before the measured cycle an AND2 gate has one of three histories: an unlimited precharge (a start from the DC operating point with CLK low), or an evaluation that raised Y, or one that raised Y_N, followed by the 25 ns of precharge of the specified 20 MHz clock, with that evaluation's inputs dropped 1 ns after CLK falls and the side inputs set 10 ns into the precharge. Each table is taken in the side state and history that were slowest at one grid point (40 ps, 4 fF); where that history is an earlier evaluation, the table also runs after an unlimited precharge and each delay, transition and energy entry is the greater of the two. The specification results give how close that comes to the slowest state elsewhere. CRSABL_AND2's sense nodes rise past VDD - |Vtp| only by subthreshold current, so a short precharge is its slowest history for the rising delays, up to 11% above those after an unlimited precharge at ss_hot, while its rising transitions are slower after the unlimited precharge. SABL_AND2 precharges its sense nodes to VDD, and its tables lie within 0.1 ps of those after an unlimited precharge. Energy tables are split by supply (related_pg_pin) and hold the energy beyond leakage and, for a rising output, beyond the load's C V^2. Leakage is given for every legal input state, each from an operating point that starts where a transient into that state ends, with every node brought within the rails. Pin capacitance is the charge an input takes on each edge divided by its swing, at 40 ps and 40 fF, after an unlimited precharge.

The specify delays in the Verilog models are the ss_hot tables at 40 ps and 4 fF, rounded to 1 ps. A data arc's single rising delay is used for both edges.

## Building and signing off

You need the kit at `$PDK_ROOT/ihp-sg13g2`, Magic, ngspice, KLayout, OpenROAD and Yosys on your PATH, ORFS at `$FLOW_HOME`, and `signoff`, the sign-off tool that this project needs and does not contain. Two commands set up and run everything:

```
make        # build every cell through Magic and run the whole sign-off
make test   # what CI runs: the above (with the routed block), the stack test, the LSUP_X1 comparison bench, pytest, then the open items
```

The first run makes a Python environment in `build/venv` with the packages the project imports (klayout and liberty-parser from PyPI, and pytest for the tests). `make views` rewrites the committed Tcl and LEF after you change a generator, and `make extract` writes the extracted netlists to `build/extracted/`. `make lib` characterises every built cell into `build/lib/` and `build/verilog/` (about 2 minutes on 8 cores, one single-threaded ngspice process per core), and `make models` copies the result over the committed Liberty and Verilog after you change a cell or the characteriser. `signoff run` holds the committed files equal to the ones CI builds, the Liberty figures within 1%. `benches/energy.sp` is written by `python -m efras.energy deck`, and `python -m efras.energy plot` draws the 16 cycle energies of a sign-off run's energy bench for the specification results; the plot needs matplotlib (`pip install -e '.[plot]'`), which CI does not install.

`make stacks` is the library's stack test. signoff's abutment check places cells side by side and stacks them R0 over R0 only, so it never sees two cells meeting across the shared VSS rail in MX or flipped in x, which is how a placed block stacks them. The stack test builds one GDS (`build/stacks/stacks.gds`) with every ordered pair of built cells, lower and upper each in R0 and MX, the upper slid 0, 1 and 3 sites either way, and each such stack again with the upper cell flipped in x, 1,000 stacks for five cells. It adds every cell alone in the same four placements and runs the kit's DRC once, with every rule table and sg13g2_maximal, flat. It leaves out the density deck, because density judges a whole chip and belongs to the routed block and the die. Each marker is mapped back to its stack, and the test fails on any marker that neither cell shows alone in the same place and on any marker that lies in no stack or in two. A cell joins the test when its folder appears under `cells/`.

`make block` places and routes the test block in `block/` with OpenROAD through ORFS (`$FLOW_HOME`). It copies the kit's ihp-sg13g2 platform to `build/block/platforms/` and adds the library's LEF, GDS and Liberty to the copy under `efras/`, so the installed platform is never changed. The block holds every built row cell, with sg13g2_dfrbpq_1 flip-flops that launch the operands while CLK is low and capture every 1.2 V result as CLK falls. LSDN_X1 takes a 3.3 V input port and LSUP_X1 drives a 3.3 V output port. The floorplan uses `ADDITIONAL_SITES = DoubleHeightSite`. signoff's routed check reads the odb and GDS in `build/block/results/`, which are never committed.

Sign-off is `signoff run signoff/efras.toml`. Only `SIGNOFF PASS` on its last line means the library is signed off. `SIGNOFF OPEN` means everything that failed stands in `signoff/pending`, which CI prints after every run.

The specification's limits and the CI corners are in `signoff/efras.limits.toml`, a locked copy that `signoff/efras.toml` includes first and that you never edit. `signoff run` compares it with the locked original. pytest reads the figures that the last sign-off run left in `build/signoff/efras/`, so run it after `signoff run`, as `make test` does. Its cross-check test simulates one point of every kind of bench figure a second way and fails when the two differ by more than 5%.

## Repository

| Path | Content |
|---|---|
| `src/efras/` | kit readers, layout generators, Magic runner, ngspice runner, the characteriser (`python -m efras.characterise`), the stack test (`python -m efras.stacks`), the energy bench's deck, post-script and plot (`python -m efras.energy`), studies (`python -m efras.study` for the AND2 gates and `python -m efras.ls_study` for LSUP_X1, each with `--extracted` for the netlists of a sign-off run), the LSUP_X1 comparison bench, bench cross-checks |
| `cells/NAME/` | committed views of each cell |
| `lef/` | the DoubleHeightSite LEF |
| `lib/` | Liberty of the CI corners, written by `make lib` |
| `block/` | the routed test block: Verilog, SDC, ORFS configuration, power grid and the VDDH placement script |
| `benches/` | ngspice benches of the specification |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | pytest, with `cases/` written here, `fixtures/` taken from elsewhere and `faults/` patches |
| `doc/` | specification results and the schematic study, design review table, CI budget, cell notes |
