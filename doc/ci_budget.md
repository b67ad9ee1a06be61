# CI budget

`.ci/run` installs what it needs, then runs `make test`, which builds every cell through Magic, runs `signoff run signoff/efras.toml` whole, runs the LSUP_X1 comparison bench at both CI corners, runs pytest and prints the pending list. Each make step prints its own time. The table holds the times of two runs of `.ci/run` on clean clones of main at the commit that checks the study's energy on two cycles (87ec98e), with an empty HOME, on 2026-12-20, on a machine with 8 cores. The second run was limited to two cores with `taskset -c 0,1`.

| Step | 8 cores, wall | 2 cores, wall | CPU (user, 8 cores) | Budget |
|---|---|---|---|---|
| Python environment (venv, klayout, pytest from PyPI) | 24.4 s | 22.3 s | 21.0 s | 3 min wall |
| Cells through Magic (5 cells) | 1.4 s | 2.3 s | 3.3 s | 4 core-min for 11 cells |
| `signoff run`, whole | 239.0 s | 571.7 s | 1025.4 s | measured at the first landing, then held |
| LSUP_X1 comparison bench, tt and ss_hot | 16.8 s | 14.2 s | 16.8 s | measured at the first landing, then held |
| pytest (344 tests, with 20 ngspice runs) | 72.8 s | 60.2 s | 70.4 s | 2 core-min |
| Whole `.ci/run` | 354 s | 671 s | | 60 min |

`signoff run` now also runs the locked `_corner` twins, which add the charge_share bench at tt and 27 C and at ss_hot, and the isolation and level-shifter switching rows at each corner's own temperature. An 8-core run at e55caad, whose sign-off inputs are the same, took 189.0 s for `signoff run` and 852 s of CPU, so the step varies by about a quarter from run to run on this machine. The step is now above the figure held since the first landing, by 4 s on 8 cores in the run of the table and by 61 s on 2 cores (571.7 s against 511.1 s), because of the twins that the lock added. The whole run stays far inside 60 minutes in both ways.

pytest now holds the study's energy checks, which simulate both gates for two cycles at two loads. With the full 16-cycle runs they took 124 s of CPU and went over the pytest budget, so they were cut to two cycles, one raising each output.

Most of `signoff run` is the charge_share bench, whose 64 transients per point run at six points with the twins, and the faults check, which rebuilds the cells three times and runs the charge_share row again at four points for feedback_open. LSUP_X1 added its share of drc, abutment, lvs and logic, and the ls_powerup bench, whose transient runs 1.2 us at a step of at most 50 ps at four points.

Characterisation and the routed block are not built yet, so their budget lines (35 and 10 core-minutes) have no time here. The part that adds them times `.ci/run` again in both ways and updates this table.
