# CI budget

`.ci/run` installs what it needs, then runs `make test`, which builds every cell through Magic, runs `signoff run signoff/efras.toml` whole, runs pytest and prints the pending list. Each make step prints its own time. The table holds the times of two runs of `.ci/run` on clean clones of main with an empty HOME, on 2026-12-19, on a machine with 8 cores. The second run was limited to two cores with `taskset -c 0,1`.

| Step | 8 cores, wall | 2 cores, wall | CPU (user, 8 cores) | Budget |
|---|---|---|---|---|
| Python environment (venv, klayout, pytest from PyPI) | 19.9 s | 18.4 s | 17.6 s | 3 min wall |
| Cells through Magic (4 cells) | 1.1 s | 1.5 s | 2.6 s | 4 core-min for 11 cells |
| `signoff run`, whole | 187.0 s | 406.0 s | 662.7 s | measured here, then held |
| pytest (201 tests, with 9 ngspice runs) | 16.2 s | 17.2 s | 15.4 s | 2 core-min |
| Whole `.ci/run` | 224 s | 443 s | | 60 min |

Most of `signoff run` is now the charge_share bench, whose 64 transients per point run at four points, and the faults check, which rebuilds the cells three times and runs the charge_share row again at four points for feedback_open.

Characterisation and the routed block are not built yet, so their budget lines (35 and 10 core-minutes) have no time here. The part that adds them times `.ci/run` again in both ways and updates this table.
