# CI time

CPU and wall time of each part of `.ci/run`, which writes this table to `build/reports/cpu.md` on every run. The figures below are that file from the CI run on a clean clone of commit 73d11d4 with an empty HOME, on this machine's 8 cores, copied here unchanged.

| part | CPU seconds | wall seconds |
|---|---|---|
| install | 21.4 | 21.8 |
| layouts | 8.4 | 8.3 |
| test | 436.8 | 259.0 |
| checks | 15.1 | 15.0 |
| signoff primitives | 158.5 | 38.9 |
| signoff opamp | 482.9 | 88.0 |

The whole run took about 19 CPU-minutes, against the 120 CPU-minutes that CI may take on two cores. The op-amp's sign-off now runs its rows on the extracted op-amp, bias block and switch, over 11 corners, 40 samples and both planted faults, and DRC, LVS and extraction of the three cells. The test part runs the primitive and op-amp benches, 40 mismatch samples of the loop gain on the schematic, and the extraction of the test variants. The channel benches, which take most of the budget, are not built yet.
