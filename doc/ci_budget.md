# CI budget

`.ci/run` installs what it needs, then runs `make test`, which builds every cell through Magic, runs `signoff run signoff/efras.toml` whole, runs the LSUP_X1 comparison bench at both CI corners, runs pytest and prints the pending list. Each make step prints its own time. The table holds the times of two runs of `.ci/run` on clean clones of main at the commit that added LSUP_X1's documentation, with an empty HOME, on 2026-12-20, on a machine with 8 cores. The second run was limited to two cores with `taskset -c 0,1`.

| Step | 8 cores, wall | 2 cores, wall | CPU (user, 8 cores) | Budget |
|---|---|---|---|---|
| Python environment (venv, klayout, pytest from PyPI) | 20.4 s | 21.4 s | 18.0 s | 3 min wall |
| Cells through Magic (5 cells) | 1.2 s | 2.6 s | 3.0 s | 4 core-min for 11 cells |
| `signoff run`, whole | 234.6 s | 511.1 s | 926.6 s | measured here, then held |
| LSUP_X1 comparison bench, tt and ss_hot | about 14 s | about 15 s | | measured here, then held |
| pytest (284 tests, with 16 ngspice runs) | 57.7 s | 59.7 s | 55.8 s | 2 core-min |
| Whole `.ci/run` | 328 s | 610 s | | 60 min |

The comparison step had no timer in those two runs, so its time is the whole run less the timed steps. The Makefile now times it, and a run of `make compare` alone took 15.1 s.

Most of `signoff run` is the charge_share bench, whose 64 transients per point run at four points, and the faults check, which rebuilds the cells three times and runs the charge_share row again at four points for feedback_open. LSUP_X1 added its share of drc, abutment, lvs and logic, and the ls_powerup bench, whose transient runs 1.2 us at a step of at most 50 ps at four points.

Characterisation and the routed block are not built yet, so their budget lines (35 and 10 core-minutes) have no time here. The part that adds them times `.ci/run` again in both ways and updates this table.
