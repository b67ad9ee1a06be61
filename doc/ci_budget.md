# CI budget

`.ci/run` installs what it needs, then runs `make test`. That builds every cell through Magic, extracts them and characterises them at both CI corners (`make lib`). It then places and routes the test block (`make block`), runs `signoff run signoff/efras.toml` whole, runs the stack test (`make stacks`) and the LSUP_X1 comparison bench at both CI corners, runs pytest and prints the pending list. Each make step prints its own time. Both columns come from `.ci/run` on clean clones of main at f1ba9d0 with an empty HOME on 2026-12-20, on a machine with 8 cores, and the second was limited to two cores with `taskset -c 0,1`. Nothing else ran during either.

| Step | 8 cores, wall | 2 cores, wall | CPU (user, 8 cores) | Budget |
|---|---|---|---|---|
| Python environment (venv, klayout, liberty-parser and pytest from PyPI) | 40.3 s | 33.8 s | 36.5 s | 3 min wall |
| Cells through Magic (5 cells) | 1.1 s | 2.3 s | 2.5 s | 4 core-min for 11 cells |
| `make lib`, extraction and characterisation at tt and ss_hot | 166.4 s | 469.2 s | 1067.0 s | 35 core-min |
| `make block`, ORFS from synthesis to GDS | 79.2 s | 90.8 s | 111.8 s | 10 core-min |
| `signoff run`, whole | 286.0 s | 667.4 s | 1551.8 s | measured at the first landing, then held |
| `make stacks`, the kit's DRC on 1,000 stacks | 119.5 s | 211.1 s | 416.7 s | none set |
| LSUP_X1 comparison bench, tt and ss_hot | 11.7 s | 13.6 s | 12.7 s | measured at the first landing, then held |
| pytest (491 tests, with 24 ngspice runs) | 94.6 s | 92.4 s | 93.1 s | 2 core-min |
| Whole `.ci/run` | 802 s | 1584 s | | 60 min |

This machine was slower than the one of the previous budget run at a8dc485 and 5a377e1 (651 s and 1479 s in all): the characterisation, with the same number of runs, took 166 s against 118 s on 8 cores.

The characteriser runs 872 ngspice processes, 436 per corner, each with one thread, as many at once as there are cores. It takes 18 core-minutes of the 35 that review finding R6 set aside for it. Most of it is the 256 transients per corner of the two AND2 gates, whose long edges at 40 fF (12 ns each, so that CRSABL_AND2's slow outputs settle) hold a 5 ps time step.

`signoff run` takes 286 s on 8 cores and 667 s on two, against 249 s and 735 s in the previous budget run, and 234.6 s and 511.1 s held since the first landing, so it is still above the held figures. The energy_ratio and peak_current rows now take their figures from the energy bench (R27), so the energy deck, 850 ns with both gates and 15 drivers, runs six times instead of ten, about a minute per run on one core. The rest is the logic, liberty and arcs checks on the Liberty, the routed check on the block (about 65 s), and the fourth fault, whose stack test on LSDN_X1 alone takes about 20 s. The whole `.ci/run` takes 26 minutes on two cores, inside 60.

pytest holds the characteriser's and the stack test's own tests, the energy bench's R19 check, which runs the energy deck twice for three cycles (about 21 s), and the tests of the study's layout targets. It stays inside its budget of 2 core-minutes.

Most of the rest of `signoff run` is the charge_share bench, whose 64 transients per point run at six points with the twins, and the faults check, which rebuilds the cells four times. The ls_powerup bench runs 1.2 us at a step of at most 50 ps at four points.
