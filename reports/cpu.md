# CI time

CPU and wall time of each part of `.ci/run`, which writes this table to `build/reports/cpu.md` on every run. The figures below are that file from the CI run on a clean clone of commit f9a0d87 with an empty HOME, on this machine's 8 cores, copied here unchanged.

| part | CPU seconds | wall seconds |
|---|---|---|
| install | 8.7 | 9.0 |
| layouts | 0.5 | 0.5 |
| test | 21.1 | 21.1 |
| signoff primitives | 7.1 | 4.8 |

The whole run took under a minute of CPU time, against the 60 minutes that CI may take on two cores. The channel benches, which take most of that budget, are not built yet.
