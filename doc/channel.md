# Readout channel

The channel is one cell, `channel` (`alglayoutkit/blocks/channel.py`), whose netlist `build/spice/channel.spice` instantiates A1 and A2 (two `opamp`), the `bias` block, `caparray_cds` (C1, C2 and Ct), `caparray_lp` (C3, Cr and C4), the 14 `tgate` switches of the phase table and the `trimdac`. It holds no ideal element: the sources, the phases, the comparator and the 5 pF load belong to the benches. The channel has no layout yet, so `signoff/channel.toml` lists it with `layout = ""` and every channel row runs on its schematic as the row's `/schematic` item, with the blocks' schematics beneath it.

A1 works on the summing node `x` and drives `vcds`. C1 and C2 share `x` with Ct, C1's bottom plate switches between `vcm` and `vin`, and Ct's between `vcm` and the DAC's `vdac`. C3's bottom plate sits on `vcds` for good, and A2 works on `y` with C4 from `y` to `vout` and Cr switched across it. A1 and A2 take their references from their own ports, `vcm_cds` and `vcm_lp`, which the benches tie to `vcm` (the noise bench will drive them apart).

## Ports

| port | direction | meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `vin` | input | sensor voltage, 0.4 to 1.4 V |
| `vcm` | input | common-mode reference, 0.9 V, for every switch that returns a plate |
| `vout` | output | channel output into 5 pF, valid at the end of phi1 |
| `phi1`, `phi1e`, `phi2`, `phi2e`, `phi3`, `rst` | input | phases from the phase generator |
| `d0` to `d5` | input | trim code, `d5` the MSB |
| `vcm_cds`, `vcm_lp` | input | references of A1 and A2 |

`phi1` and `phi1e` reach no switch. `rst` runs from the rise of phi3 to the fall of phi1e, so it covers both the precharge and A1's settling, and the benches read the output at the fall of `phi1`. A2's first-stage output (`o1` of `xa2`) is left open, because only A1 is precharged.

## Switches

| switch | phase | nodes | what it does |
|---|---|---|---|
| `xreset` | `rst` | `x`, `vcds` | shorts C2 and puts A1 in unity gain |
| `xc1_in` | `phi2` | `c1_bot`, `vin` | C1's bottom plate to the sensor |
| `xc1_cm` | `rst` | `c1_bot`, `vcm` | C1's bottom plate to `vcm` |
| `xct_dac` | `phi2` | `ct_bot`, `vdac` | Ct's bottom plate to the DAC |
| `xct_cm` | `rst` | `ct_bot`, `vcm` | Ct's bottom plate to `vcm` |
| `xcharge_out0`, `xcharge_out1` | `phi3` | `vcds`, `vcm` | precharge A1's output |
| `xcharge_o1` | `phi3` | `o1`, `vrep` | precharges A1's first stage to the bias block's replica level |
| `xc3_cm` | `rst` | `c3_top`, `vcm` | C3's top plate to `vcm` |
| `xc3_y` | `phi2e` | `c3_top`, `y` | C3's top plate to A2's summing node |
| `xcr_top_cm`, `xcr_bot_cm` | `rst` | `cr_top` and `cr_bot`, `vcm` | dump Cr for all of `rst` |
| `xcr_top_y` | `phi2e` | `cr_top`, `y` | Cr across C4 |
| `xcr_bot_out` | `phi2` | `cr_bot`, `vout` | Cr across C4 |

Every switch is the landed `tgate`. The two switches on `y` open at the fall of phi2e, one tick before the bottom-plate switches on `phi2`. On `x` the order is not kept: `xreset` opens at the fall of `rst`, which is the fall of phi1e, and so do `xc1_cm` and `xct_cm` on the bottom plates. The bottom plates then sit at `vcm` at that moment, so what the two inject does not depend on the signal, but it does not wait for `x` to float either. Putting them on a phase that falls one tick later needs a phase high from phi3 to the end of phi1, which phasegen does not make.

## Bench settings

Every channel deck includes `benches/channel/settings.sp` and runs `.tran {tstep} TSTOP 0 {tmax}`. The file holds the solver settings and the phases, so that no deck carries its own.

| setting | value | why |
|---|---|---|
| `reltol` | 1e-4 | at 1e-3 the output read 0.2 to 0.5 mV off the tight run (table below) |
| `trtol` | 1 | ngspice sets 1 only in a deck that holds an XSPICE device, and the settings must not depend on that |
| longest step `tmax` | 50 ns | the cost is set by device evaluation, and 20 or 100 ns change neither the figures nor the cost much |
| solver | KLU | |
| `tight = 1` | `tmax` 0.5 ns | the reference run of the settings test |
| `noise_step` | `tmax` at that step | the noise bench's trnoise step |

The phases come from `build/rtl/phases.txt`, a d_source vector that `make models` writes. It runs `rtl/phasegen.v` through d_cosim on an 80 MHz d_osc in `benches/channel/phases.sp` for 300 us, dumps the six outputs with `eprvcd`, and `benches/channel/phases.py vector` turns the dump into the vector after it has checked every edge of every whole period against its tick within 2 ps (the d_osc's edges wander by one picosecond). The first phi2 rises at 32.25 ns, where phasegen puts it after the reset, and the vector holds 299 whole periods, enough for the sweep at 12 cycles a step (266 us). A dac_bridge with 0.3 ns edges makes each phase a 0 to `vdd` signal, as in the gap bench. Of the channel's benches, only the gap bench and the review case `trim_msb.sp` run phasegen in d_cosim.

Each deck writes its phases with `wrdata` to `phases*.txt` and prints its period count as `cycles`. Its post script (`phases.py post`, or a bench's own script that calls the same check) finds each phase's crossings of half its swing and fails when an edge of a whole period lies more than 1 ns from its tick, when a phase has an edge too many or too few, or when there are fewer whole periods than `cycles`. A slipped tick is 12.5 ns. At the 50 ns step the solver steps over part of the 0.3 ns edges, so a crossing can read up to 0.42 ns off (the supply bench at tt_27, at reltol 1e-3).

The settings were chosen on the supply bench at tt_27 against the tight run. These are plain ngspice runs of the deck that `signoff sim signoff/channel.toml supply --schematic --corner tt_27` wrote, with the options line and `tmax` edited. The deck is the supply bench as first written, on the work tree over commit 77c1002 before e70113b, with the settings then at reltol 1e-3 and the same circuit. Five to eight such runs shared the machine's 8 cores, so the CPU seconds compare with each other only.

| reltol | tmax | other | vout, code 42 (mV off the tight run) | vout, code 21 (mV) | supply, worse code (uA off) | CPU s for 2 x 16.1 us |
|---|---|---|---|---|---|---|
| 1e-4 | 0.5 ns | the tight run | 900.776 mV | 901.877 mV | 53.680 uA | 390 |
| 1e-3 | 50 ns | | +0.477 | +0.225 | +0.048 | 50 |
| 1e-3 | 5 ns | | -0.297 | -0.322 | +0.012 | 83 |
| 3e-4 | 50 ns | | -0.038 | -0.104 | +0.002 | 76 |
| 2e-4 | 50 ns | | -0.057 | -0.078 | +0.005 | 83 |
| 1e-4 | 20 ns | | -0.020 | -0.052 | +0.000 | 118 |
| 1e-4 | 50 ns | the settings | +0.013 | -0.036 | -0.002 | 109 |
| 1e-4 | 100 ns | | +0.009 | -0.030 | -0.002 | 102 |
| 1e-4 | 50 ns | Gear | -0.014 | -0.059 | -0.004 | 136 |
| 1e-4 | 50 ns | `bypass=1` | -0.031 | -0.143 | +0.000 | 93 |
| 1e-3 | 50 ns | Gear | -1.619 | -3.185 | -0.025 | |

`tests/test_channel_supply.py` holds the supply bench's figure and both codes' output level at the end of phi1 in the last period against the tight run, within 0.2 uA and 0.1 mV, through `signoff sim` with and without `--at tight=1`.

## Supply

`benches/channel/supply.sp` runs the channel at the trim bench's two codes, 42 and 21, with `vin` at the baselines whose ideal codes are 42.3 and 20.7, so that `vout` sits near `vcm` at each. Each code runs 16 periods, and the average `vdd` current is taken over periods 6 to 15, from the rise of phi2 in the sixth to its rise in the sixteenth. `benches/channel/supply.py` checks both runs' phases and prints the worse code's current as `supply_current_ua`, with the code as `supply_code`. `tests/test_channel_supply.py` holds its choice with unequal currents in both orders, and a missing, repeated or garbled record fails it.

| corner | code 42 (uA) | code 21 (uA) | `supply_current_ua` | estimate from the blocks (uA) |
|---|---|---|---|---|
| tt_27 | 53.338 | 53.678 | 53.678 | 56.5 |
| ss_85 | 54.683 | 54.968 | 54.968 | 58.1 |
| ff_0 | 57.875 | 58.286 | 58.286 | 60.6 |
| ff_85 | 76.389 | 76.798 | 76.798 | 77.0 |

The row `supply_current` is at most 80 uA. The three CI corners are from `signoff sim signoff/channel.toml supply --schematic`, which took 345 CPU seconds for the three, and the ff_85 row from the same with `--corner ff_0 --at temp=85` (ff with low resistors and capacitors at 85 C, the op-amp configuration's ff_85), both on the work tree over commit e70113b with the settings at reltol 1e-4, as committed next. The estimate is the channel column of the supply table in `reports/opamp_sizing.md`, the blocks' own benches summed: two op-amp shares, the trim DAC at its worst code and 14 switches' clock current at ff_85. The channel reads 0.2 uA under it at ff_85, where the issue allowed 2 uA. The DAC at codes 42 and 21 draws less than at its worst code, and the clock current of the ff_85 switch is counted at every corner of the estimate, so the channel reads lower than the estimate elsewhere too.

## Short steps

The rate study's deck, with phasegen in d_cosim on a d_osc and its phases through a dac_bridge, stopped on "Timestep too small" at 15.9948 us whenever its longest step was 1 ns. We ran that deck again (plain ngspice runs of the deck that `signoff sim signoff/channel.toml rate --schematic --at tstep=1n` wrote at commit 77c1002, shortened to 17 us) and printed its last time points. The last accepted point is 15994.751 ns, where the phasegen outputs `rst` and `phi1e` change and their dac_bridge ramps begin. The next point did not converge. ngspice then cut the step by 8 at every failed attempt, from 1 ns down to its least step (1e-11 times the longest step, 1e-20 s), and Newton did not converge there either, so it gave up. The step in the message, 1.25e-21 s, is that least step over 8. The node that the message names is only the worst of the last iteration: it moved to `vin`'s branch when `vdac` got 1 kohm in series or when Ct's DAC switch was tied to `vcm`.

The same stop, at the same time, came with the dac_bridge edges at 0.5 and 2 ns in place of 1 ns, with reltol 1e-4, with `abstol` 1e-11, with the d_osc replaced by a d_source clock of exact edges, and with phasegen replaced by a d_source of its own outputs at the same times. With the longest step at 0.9 or 0.5 ns the same deck ran past it. So the stop is a Newton failure at one event of the phases that the 1 ns grid happened to land on, and neither the oscillator, phasegen in d_cosim, the edge rate nor the tolerances make it. Why Newton fails at that one point and not at the same event in the 15 periods before it was not found.

The channel's decks now take their phases from the d_source vector, and `benches/channel/rate.sp` on the channel finishes 62 us at every CI corner at 0.5 ns and at a 1 ns step with a zero-amplitude trnoise source at 1 ns across `vin`:

| corner | settings | time points | CPU s | CPU s per us | `vout - vin` (mV) | change over the last period (mV) |
|---|---|---|---|---|---|---|
| tt_27 | bench, 50 ns | 27524 | 234.1 | 3.77 | +1.548 | +0.008 |
| ss_85 | bench, 50 ns | 27636 | 247.7 | 3.99 | +0.870 | 0.000 |
| ff_0 | bench, 50 ns | 27028 | 238.2 | 3.84 | +2.222 | -0.001 |
| tt_27 | tight, 0.5 ns | 143170 | 779.2 | 12.55 | +1.574 | 0.000 |
| ss_85 | tight, 0.5 ns | 143060 | 758.5 | 12.21 | +0.832 | 0.000 |
| ff_0 | tight, 0.5 ns | 143010 | 835.6 | 13.46 | +2.210 | 0.000 |
| tt_27 | noise step, 1 ns | 293240 | 1376.7 | 22.17 | +1.532 | -0.007 |
| ss_85 | noise step, 1 ns | 292920 | 1447.3 | 23.31 | +0.836 | +0.004 |
| ff_0 | noise step, 1 ns | 293280 | 1383.5 | 22.28 | +2.221 | -0.001 |

Every row is from `signoff sim signoff/channel.toml rate --schematic --corner CORNER`, with `--at tight=1` or `--at noise_step=1n`, on the work tree over commit e70113b with the settings at reltol 1e-4, as committed next. Nine runs shared the 8 cores, so the CPU seconds are about a third above a quiet machine's. In every run all 62 periods passed the phase check. At each corner the output of the three runs agrees within 0.05 mV.

The noise bench's step is the switch's on-resistance at 0.9 V times the 1 pF that it drives: 1282 ohm at tt_27, 1410 ohm at ss_85 and 871 ohm at ff_0 on the extracted `tgate` (`signoff sim signoff/primitives.toml tgate`, same work tree), so 1.28, 1.41 and 0.87 ns. The 1 ns runs cover tt_27 and ss_85. At ff_0 the step must be 0.87 ns, between the 0.5 and 1 ns runs, which both finish.

A 1 ns trnoise step costs 22 to 23 CPU seconds per simulated microsecond, because each breakpoint restarts the integration and the run takes about 4.7 points per nanosecond. The CI time section planned 4.

The first version of the rate deck put the zero-amplitude trnoise source in series with `vin`, as a second voltage source. At tt_27 it ran 1050 CPU seconds for 62 us at reltol 1e-3, where ss_85 took 152, and in two of its periods it stepped in bursts of about 50 ps for hundreds of nanoseconds in the middle of phi2. Plain ngspice runs of three periods at tt_27 with `vin` at 0.882 V took 303 CPU seconds with that pair of sources (a 0 V source in place of the trnoise one), 9 with `vin` alone, and 10 with the trnoise source as a current source across `vin`, which the deck now uses. The noise bench must not put a voltage source in series with another.

## Rate

At the bench settings the channel's schematic runs at 3.6 to 4.0 CPU seconds per simulated microsecond, and at 22 with a 1 ns trnoise step. The CI time section planned 1.2 and 4, so the channel benches as planned would take about 214 CPU-minutes, and `reports/cpu.md` has the table. This is open as `tests:channel_rate`.
