# CI budget

`.ci/run` installs what it needs, then runs `make test`, which builds every cell through Magic, runs `signoff run signoff/efras.toml` whole, runs pytest and prints the pending list. Each make step prints its own time. The table holds the times of two runs of `.ci/run` on clean clones of main with an empty HOME, on 2026-12-19, on a machine with 8 cores. The second run was limited to two cores with `taskset -c 0,1`.

| Step | 8 cores, wall | 2 cores, wall | CPU (user, 8 cores) | Budget |
|---|---|---|---|---|
| Python environment (venv, klayout, pytest from PyPI) | 21.3 s | 21.5 s | 18.7 s | 3 min wall |
| Cells through Magic (2 cells) | 1.1 s | 1.0 s | 1.4 s | 4 core-min for 11 cells |
| `signoff run`, whole | 20.4 s | 36.6 s | 81.4 s | measured here, then held |
| pytest (119 tests, with 6 ngspice runs) | 7.7 s | 7.9 s | 7.2 s | 2 core-min |
| Whole `.ci/run` | 50 s | 67 s | | 60 min |

Characterisation and the routed block are not built yet, so their budget lines (35 and 10 core-minutes) have no time here. The part that adds them times `.ci/run` again in both ways and updates this table.
