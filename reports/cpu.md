# CI time

CPU and wall time of each part of `.ci/run`, which writes this table to `build/reports/cpu.md` on every run. The figures below are that file from the CI run on a clean clone of commit 914b1ca with an empty HOME, on this machine's 8 cores, copied here unchanged.

| part | CPU seconds | wall seconds |
|---|---|---|
| install | 11.8 | 12.2 |
| layouts | 1.7 | 1.7 |
| test | 17.1 | 17.3 |
| checks | 2.6 | 2.6 |
| signoff primitives | 20.9 | 12.6 |

The whole run took under a minute of CPU time, against the 60 minutes that CI may take on two cores. The signoff part includes the two runs of the deleted-dummy fault. The channel benches, which take most of that budget, are not built yet.
