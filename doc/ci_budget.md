# CI budget

`.ci/run` installs what it needs, then runs `make test`. That builds every cell through Magic, extracts them and characterises them at both CI corners (`make lib`). It then places and routes the test block (`make block`), runs `signoff run signoff/efras.toml` whole, runs the stack test (`make stacks`) and the LSUP_X1 comparison bench at both CI corners, runs pytest and prints the pending list. Each make step prints its own time. Both columns come from `.ci/run` on clean clones of main at 083a25c with an empty HOME on 2026-12-21, on a machine with 8 cores, and the second was limited to two cores with `taskset -c 0,1`. Nothing else ran during either.

| Step | 8 cores, wall | 2 cores, wall | CPU (user, 8 cores) | Budget |
|---|---|---|---|---|
| Python environment (venv, klayout, liberty-parser and pytest from PyPI) | 37.2 s | 49.5 s | 33.7 s | 3 min wall |
| Cells through Magic (5 cells) | 1.1 s | 2.5 s | 3.1 s | 4 core-min for 11 cells |
| `make lib`, extraction and characterisation at tt and ss_hot | 254.6 s | 978.6 s | 1766.7 s | 35 core-min |
| `make block`, ORFS from synthesis to GDS | 85.5 s | 109.2 s | 121.7 s | 10 core-min |
| `signoff run`, whole | 336.4 s | 972.8 s | 1875.7 s | measured at the first landing, then held |
| `make stacks`, the kit's DRC on 1,000 stacks | 154.2 s | 189.0 s | 512.4 s | none set |
| LSUP_X1 comparison bench, tt and ss_hot | 15.9 s | 10.7 s | 16.2 s | measured at the first landing, then held |
| pytest (536 tests, with 27 ngspice runs) | 120.5 s | 106.1 s | 117.6 s | 2 core-min |
| Whole `.ci/run` | 1008 s | 2423 s | | 60 min |

The characteriser runs 1,704 ngspice processes, 820 at tt and 884 at ss_hot, each with one thread, as many at once as there are cores. It takes 29 core-minutes of the 35 that review finding R6 set aside for it, against 18 at f1ba9d0. The rise comes from the histories of the AND2 gates (README, Timing and power views): each side state is searched after an unlimited precharge and after an evaluation of either output, and a table whose slowest history is an evaluation runs its 16 points twice, after the unlimited precharge and after the evaluation. CRSABL_AND2's rising arcs do so at both corners and SABL_AND2's CLK falling arcs too, so the AND2 tables take 400 transients at tt and 432 at ss_hot, against 256 at each before. Each history runs on its own at a step of at most 0.1 ns, and its measured cycle starts from the node voltages it leaves; with the history in one transient at the 5 ps step, `make lib` took 3063 s of CPU time on 2026-12-21, against 2057 s split. The long edges at 40 fF (12 ns each, so that CRSABL_AND2's slow outputs settle) still hold a 5 ps time step.

`signoff run` takes 336 s on 8 cores and 973 s on two, against 286 s and 667 s at f1ba9d0, and 234.6 s and 511.1 s held since the first landing, so it is further above the held figures. The precharge bench is new: 650 ns with both AND2 gates and ten kit cells at a 20 ps step, about a minute per run on one core, at four points. The energy deck, 850 ns with both gates and 15 drivers, runs six times, about a minute per run. The rest is the logic, liberty and arcs checks on the Liberty, the routed check on the block (about 70 s), and the fourth fault, whose stack test on LSDN_X1 alone takes about 20 s. The whole `.ci/run` takes 41 minutes on two cores, inside 60, against 26 at f1ba9d0.

pytest holds the characteriser's and the stack test's own tests, the energy bench's R19 check, which runs the energy deck twice for three cycles (about 30 s), the tests of the study's layout targets, the second routes of the bench figures and the re-simulation of CRSABL_AND2's Liberty after a short precharge. It takes 117.6 s of CPU time on 8 cores, just inside its budget of 2 core-minutes. The precharge cross-check runs at a step of at most 100 ps and the history deck at 10 ps to stay there.

Most of the rest of `signoff run` is the charge_share bench, whose 64 transients per point run at six points with the twins, and the faults check, which rebuilds the cells four times. The ls_powerup bench runs 1.2 us at a step of at most 50 ps at four points.
