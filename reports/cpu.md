# CI time

CPU and wall time of each part of `.ci/run`, which writes this table to `build/reports/cpu.md` on every run. The figures below are that file from the CI run on a clean clone of commit 500529b with an empty HOME, on this machine's 8 cores, copied here unchanged.

| part | CPU seconds | wall seconds |
|---|---|---|
| install | 14.3 | 14.7 |
| layouts | 8.2 | 8.2 |
| models | 23.9 | 24.1 |
| test | 930.5 | 680.8 |
| checks | 13.4 | 13.4 |
| signoff primitives | 125.8 | 32.5 |
| signoff opamp | 269.6 | 52.1 |
| signoff channel | 5921.8 | 1254.5 |

The whole run took about 122 CPU-minutes and 35 minutes on the 8 cores, against the 120 CPU-minutes that CI may take on two cores. The models part compiles the phase generator, the trim search and the trim study's top with Verilator. The test part runs the primitive, op-amp and DAC benches, 40 mismatch samples of the loop gain on the schematic, the extraction of the test variants, the Icarus testbenches, the channel's supply bench at tt_27 with its tight run, and the channel's d_cosim benches (the phase gap, the trim search from 1.4 V on a model of the low-pass stage and the 20 us rate deck). The channel's sign-off runs DRC, LVS and extraction of its six cells, the DNL rows over 3 corners and 10 samples, the phase gap row and the DAC's centroid fault. On the channel's schematic at the three corners it runs the supply bench, the sweep, both trim benches and the trim bench's 10 samples, then the sweep again with the doubled CDS capacitor and the trim bench again with bit 3 stuck. Against the run at 09f129d (2500 CPU seconds) the trim benches and the stuck bit added 3422 CPU seconds for 1620 simulated us, 2.1 CPU seconds per us. The channel's noise bench did not exist at that commit, and its runs are in the next table.

The CI run on a clean clone of commit 8f8ab97, with the noise bench and its floor, took 13436 CPU seconds (224 CPU-minutes) and 66 minutes, while three of our other runs shared the 8 cores for part of it. Its parts took 17.7 (install), 9.6 (layouts), 27.5 (models), 1264.6 (test), 13.8 (checks), 130.7, 328.6 and 11643.5 CPU seconds (the three sign-offs). In the channel's sign-off the noise bench took 1086, 981 and 1452 CPU seconds at tt_27, ss_85 and ff_0 (17.5, 15.8 and 23.4 per us) and its floor 769, 72 CPU-minutes in all. That run ended on SIGNOFF FAIL for the channel, because `signoff/pending` did not yet hold the rows `channel:spec:noise/schematic` and `channel:spec:noise_floor`.

## Two hours of wall time

The project's CI stops a run at 7200 s. Its run on commit 58bef6a passed in 3357 s, and its run on f43dced, which changed only `doc/channel.md`, did not finish: the channel's spec step alone took 4608 s, and the run was stopped in the channel's faults. Our CI run on a clean clone of f43dced with an empty HOME, on this machine's 8 cores, took 2 h 35 min:

| part | CPU seconds | wall seconds |
|---|---|---|
| install | 24.4 | 25.3 |
| layouts | 13.3 | 13.3 |
| models | 39.5 | 39.6 |
| test | 2711.6 | 2114.4 |
| checks | 23.4 | 23.4 |
| signoff primitives | 229.7 | 55.2 |
| signoff opamp | 714.4 | 133.6 |
| signoff channel | 28994.4 | 6901.8 |

Every part took 1.4 to 2.5 times the CPU seconds of the run on 8f8ab97 above, for the same work, so the machine ran that much slower, and the rate deck alone ran 1.5 times slower at the start of the next session. A run must therefore end inside 7200 s at about 2.5 times its quiet length. Three things set the wall time of that run, read off the time stamps of its run folders under `build/signoff/channel`:

- The test part ran alone for 35 minutes on about 1.3 cores.
- In the channel's spec step, signoff starts the runs in the order of the rows, so the noise bench starts after the sweep, the trim benches and the trim bench's 10 samples, 15 to 19 minutes in. Its run at ff_0, at the 0.87 ns step, then took 65 minutes, the last 20 of them alone, and ended the step after 84 minutes.
- The faults ran after the spec step, two runs at a time for each fault, the sweep's three corners for `cds_cap_doubled` and the trim bench's for `dac_bit3_stuck`: 31 minutes.

Two changes follow. `.ci/run` starts the test part in the background once the models are built, and prints its output after the sign-off, so the tests run on the cores that the sign-off leaves idle. The tests write under `build/signoff/*.sim.*`, `build/cases` and pytest's own folders, and the sign-off under `build/signoff/NAME`, so neither touches the other's files. The noise bench's trnoise step is 2 ns at every corner (`doc/channel.md`, Noise). Run side by side, 16 us of the floor run at tt_27 took 273 CPU seconds at 2 ns, 363 at 1.28 ns and 509 at 0.87 ns, so the run at ff_0 takes about half its former time and the one at ss_85 about four fifths. With both, the run above would have ended after about 90 minutes: 5 for the parts before the channel, about 55 for the channel's spec step, 31 for its faults, and the tests beside them. That figure is reasoned from the time stamps, not measured, and the faults are now the longest part that no change here shortens.

## Channel at the bench settings

The channel is now one cell, and its benches share `benches/channel/settings.sp` (`doc/channel.md`): reltol 1e-4, trtol 1, a 50 ns longest step, KLU, and the phases from phasegen's d_source vector. At reltol 1e-3 the output stood 0.2 to 0.5 mV off a tight run, against the 0.1 mV that the settings test allows, so the settings cost about twice what the CI time section assumed.

| run | corner | simulated us | time points | CPU s | CPU s per us |
|---|---|---|---|---|---|
| `rate.sp`, 20 periods (`tests/test_channel_rate.py`) | tt_27 | 20.1 | 8931 | 71.7 | 3.57 |
| `rate.sp`, 62 periods | tt_27 | 62.1 | 27524 | 234.1 | 3.77 |
| `rate.sp`, 62 periods | ss_85 | 62.1 | 27636 | 247.7 | 3.99 |
| `rate.sp`, 62 periods | ff_0 | 62.1 | 27028 | 238.2 | 3.84 |
| `rate.sp`, 62 periods, 0.5 ns (`tight = 1`) | tt_27 | 62.1 | 143170 | 779.2 | 12.55 |
| `rate.sp`, 62 periods, trnoise step 1 ns | tt_27 | 62.1 | 293240 | 1376.7 | 22.17 |
| `supply.sp`, two codes of 16 periods, three corners | all three | 96.6 | | 344.6 | 3.57 |
| `supply.sp`, `tight = 1`, plain ngspice (the settings study) | tt_27 | 32.2 | | about 390 | about 12 |
| `sweep.sp`, 21 steps of 6 periods, three corners | all three | 420.3 | | 1079.0 | 2.57 |
| `sweep.sp`, 21 steps of 6 periods (`--corner ss_85 --at temp=0`) | ss_0 | 140.1 | | 290.7 | 2.07 |
| `sweep.sp`, 21 steps of 12 periods (`--at per=12`) | tt_27 | 266.1 | | 550.4 | 2.07 |
| `trim.sp`, two searches, and 10 samples of the first alone (`--corner tt_27`) | tt_27 | 757.1 | | 1958.0 | 2.59 |
| `trim_full_scale.sp`, 16 periods at 1.4 V and one search, three corners | all three | 234.3 | | 666.1 | 2.84 |
| `trim.sp` at 1.62 V, 40 samples at each of two baselines and two runs without mismatch (`make trim-low-supply`) | tt_27 | 5300.2 | | 13813.8 | 2.61 |
| `noise.py`, 62 periods at its trnoise step (1.28 ns) | tt_27 | 62.1 | | 812.9 | 13.09 |
| `noise.py`, 62 periods at its trnoise step (1.42 ns) | ss_85 | 62.1 | | 755.0 | 12.16 |
| `noise.py`, 62 periods at its trnoise step (0.87 ns) | ff_0 | 62.1 | | 1128.0 | 18.16 |
| `noise.py floor`, every source at zero amplitude (1.28 ns) | tt_27 | 62.1 | | 705.1 | 11.35 |
| `noise.py`, 62 periods at 2 ns | tt_27 | 62.1 | | 1354 | 21.8 |
| `noise.py`, 62 periods at 2 ns | ss_85 | 62.1 | | 1372 | 22.1 |
| `noise.py`, 62 periods at 2 ns | ff_0 | 62.1 | | 1339 | 21.6 |
| `noise.py floor` at 2 ns | tt_27 | 62.1 | | 1083 | 17.4 |
| floor deck cut to 16 periods, 2 ns, side by side | tt_27 | 16 | 40399 | 272.7 | 17.0 |
| the same at 1.28 ns | tt_27 | 16 | 60321 | 362.7 | 22.7 |
| the same at 0.87 ns | tt_27 | 16 | 86478 | 509.4 | 31.8 |

The rate deck reads its own CPU time, and the supply runs were timed from outside `signoff sim`. The 62-period runs shared the 8 cores with eight others and the rest with one to four, on the work tree over commit e70113b as committed next (`doc/channel.md` gives every corner of the 62-period runs). All are on the channel's schematic, because it has no layout yet. The sweep runs were timed from outside `signoff sim` on the work tree over commit 6915847, the three corners together while four to seven other runs shared the cores, and the other two with two to four. Why the sweep runs faster per microsecond than the rate deck was not studied. The trim runs were timed from outside `signoff sim` (the user time of `time`) on the work tree over commit 7f27331 with the benches as committed next in dedb030: the run at tt_27 with its 10 samples while the first full-scale run shared the cores (nine runs on eight), the full-scale corners while five other runs shared them, and the 1.62 V run alone, eight runs at a time. A corner of the trim bench simulates 126.1 us and a sample 63.1 us.

The noise bench reads the CPU time of its own ngspice run of the channel, without its `.noise` pieces (about 2 CPU seconds). Its three corners ran together in `signoff sim signoff/channel.toml noise --schematic --samples 0` on the work tree over commit e0f2443, and the floor was a direct run of `noise.py floor` with a tt_27 run's header and netlist, on the work tree before that commit, while three other runs shared the cores. The noise bench's rate is about half the rate deck's at a 1 ns step (22), although its step is no longer, and why was not studied. The rows at 2 ns ran on the work tree over f43dced with the step as committed next, the noise bench's three corners in one `signoff sim` beside the floor and four static runs, in an hour when the rate deck ran 1.5 times slower than in the rows above. Those cut decks are plain ngspice runs of the tt_27 floor run's deck with `record` at 4 and the step edited, timed by `time`. They ran after the others, the 2 ns deck starting five minutes before the other two, and the 0.87 ns deck ran its last four minutes alone. Only the cut decks compare with each other.

The CI time section's table, at 3.6 CPU seconds per microsecond for the sweep, trim, supply and fault runs, and the noise bench as measured above:

| CI part | simulated us | CPU-minutes planned | CPU-minutes at the measured rate |
|---|---|---|---|
| sweep | 430 | 9 | 26 |
| trim | 1230 | 25 | 74 |
| noise | 248 | 17 | 57 |
| supply | 100 | 2 | 6 |
| faults | 260 | 5 | 16 |
| channel benches | 2268 | 58 | 179 |

The sweep as built is 420 us for its three corners and took 18 CPU-minutes, and its fault, the doubled CDS capacitor, runs the same three sweeps again, where the plan gave all faults 260 us. The trim benches as built are 1244 us (three corners of two searches, 10 samples of one and three full-scale runs), near the 1230 planned, and their stuck-bit fault runs the three corners of two searches again (378 us), so the faults on the channel come to 798 us. With the 32 CPU-minutes of the other parts the CI run would need about 215 CPU-minutes against its 120, so the channel's records do not fit as planned. Two things set the gap: reltol 1e-4 in place of 1e-3, and the noise step, where each of the trnoise source's breakpoints restarts the integration (4.7 points a nanosecond). The extraction's rate is not measured yet. `tests/test_channel_rate.py` keeps the budget as an expected failure (`tests:channel_rate` in `signoff/pending`).

## Rate study before the channel cell

This study used `benches/channel/rate.sp` as it stood at commit 1e14750, before the channel cell and the shared settings. It ran the correlated double sampler and the low-pass stage as the signal path wires them, with both op-amps, the bias block, the 14 `tgate` switches, `caparray_cds` and `caparray_lp`. `rtl/phasegen.v` makes the phases through d_cosim, `vin` is held at 1.2 V, Ct's bottom plate switches to a fixed `vdac` of 0.9 V, and `vout` drives 5 pF. C1's and Ct's bottom plates return to `vcm`, and Cr is dumped, while `rst` is high. The 80 MHz master clock is a d_osc, or with `analog_clock = 1` a pulse source through an adc_bridge. Each run is 20 us at tt_27 on one thread with KLU, and `tstep` (the longest step) is 2 ns unless the deck column says otherwise. The deck reads the CPU time of its own ngspice process from the kernel before and after the transient, because ngspice 45's rusage times are wall-clock times in this build, and a reading it cannot take fails the run.

| deck | clock | netlists | simulated us | time points | CPU s | CPU s per us |
|---|---|---|---|---|---|---|
| `rate.sp` | d_osc | extracted | 20 | 12974 | 39.5 (37.4 to 47.3 in six runs) | 1.98 (1.87 to 2.37) |
| `rate.sp` | pulse and adc_bridge | extracted | 20 | 41174 | 120.2 | 6.01 |
| `rate.sp` | d_osc | schematic | 20 | 13402 | 31.7 | 1.58 |
| `rate.sp` | pulse and adc_bridge | schematic | 20 | 41451 | 98.6 | 4.93 |
| `rate.sp`, `tstep` 5 ns | d_osc | extracted | 20 | 7476 | 27.3 | 1.37 |
| `rate.sp`, `tstep` 10 ns | d_osc | extracted | 20 | 5881 | 25.9 | 1.29, phases wrong |
| `rate.sp`, `tstep` 1 ns | d_osc | extracted | 15.99, stopped | | | |

Every figure comes from `signoff sim signoff/channel.toml rate --corner tt_27`, with `--schematic`, `--at analog_clock=1` or `--at tstep=...` where the row needs it, on commit 08bea1f with uncommitted changes (the deck and its bench entry). Two of the six runs of the first row are `tests/test_channel_rate.py`. The same test in the CI run on a clean clone of commit 1e14750 read 2.17 CPU seconds per microsecond over the same 12974 points. Other engineers' ngspice jobs ran on the machine meanwhile, at a one-minute load average of 0.4 to 1.3 on its 8 cores, and the same run of 12974 points took 37.4 to 47.3 CPU seconds.

In every run but the last two, each phase ran 20 cycles at its width, every period of `phi1` was 1000 ns, and `vout` at the end of `phi1` moved by at most 0.11 mV over the last cycle and stood 0.45 to 0.53 mV above `vin` on the extraction (2.0 to 2.2 mV on the schematic). At a 10 ns step the phase generator counted some clock edges twice, so a period read 987.5 ns and the phases had slipped by about 9 ticks at the end. At 1 ns the transient stopped on "Timestep too small" at 15.9948 us, where `rst` and `phi1e` fall. Plain ngspice runs of the schematic deck stopped at the same time, also with Gear integration and with trtol at 7.

With the clock in the digital domain the channel runs at about 2 CPU seconds per simulated microsecond on the extraction at a 2 ns step, twice the 1 CPU second that the CI budget assumes. The channel benches budgeted at 63 CPU-minutes would then need about 125, and CI would come to about 170 CPU-minutes against its 120. An analog clock costs three times as much again, and even a 5 ns step (1.37) does not reach the budget.
