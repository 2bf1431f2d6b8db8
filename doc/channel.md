# Readout channel

The channel is one cell, `channel` (`alglayoutkit/blocks/channel.py`), whose netlist `build/spice/channel.spice` instantiates A1 and A2 (two `opamp`), the `bias` block, `caparray_cds` (C1, C2 and Ct), `caparray_lp` (C3, Cr and C4), the 14 `tgate` switches of the phase table and the `trimdac`. It holds no ideal element: the sources, the phases, the comparator and the 5 pF load belong to the benches. The channel has no layout yet, so `signoff/channel.toml` lists it with `layout = ""` and every channel row runs on its schematic as the row's `/schematic` item, with the blocks' schematics beneath it.

A1 works on the summing node `x` and drives `vcds`. C1 and C2 share `x` with Ct, C1's bottom plate switches between `vcm` and `vin`, and Ct's between `vcm` and the DAC's `vdac`. C3's bottom plate sits on `vcds` for good, and A2 works on `y` with C4 from `y` to `vout` and Cr switched across it. A1 and A2 take their references from their own ports, `vcm_cds` and `vcm_lp`, which the benches tie to `vcm`, except the noise bench, where they carry A1's and A2's noise sources.

## Ports

| port | direction | meaning |
|---|---|---|
| `vdd` | supply | 1.8 V, the supply at which the rows are specified. At 1.62 V only the fast and hot crossing is specified, and slow and cold at 1.62 V the channel fails the gain error and linearity rows. |
| `vss` | supply | ground |
| `vin` | input | sensor voltage, 0.4 to 1.4 V, from a low-impedance source such as a buffer (ideal in the benches). C1 is recharged from it every period, so a high-impedance sensor wired straight to it fails the gain error row. |
| `vcm` | input | common-mode reference, 0.9 V, from a low-impedance, decoupled source (ideal in the benches). A resistive reference without decoupling fails the gain error row at ss_0. Every switch that returns a plate goes to it. |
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
| `noise_step` | `tmax` at that step | the noise bench's trnoise step, which `benches/channel/noise.py` sets to 2 ns |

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

## Sweep

`benches/channel/sweep.sp` holds the trim code at 32, where the DAC's output sits at `vcm` and Ct adds nothing, and steps `vin` from 0.35 V to 0.4 V after 14 settling periods, then 20 more times by 50 mV to 1.4 V, 6 periods a step. Each step is a 5 ns ramp 15 ns into a period, after the fall of phi1 and before the rise of phi2, so C1's bottom plate is on `vcm` while `vin` moves. In the last period of each step the deck prints `vin` and A1's output `vcds` at the fall of phi2 and `vout` at the fall of phi1. `benches/channel/sweep.py` checks the run's phases, requires the 21 steps at 0.4 V plus 50 mV each within 0.1 mV, fits the least-squares line of `vout` against `vin`, and prints its slope against +1 as `gain_error_pct` and the largest deviation from it in % of the input span as `inl_pct_span`, with both op-amps' outputs at the two ends. `tests/test_channel_sweep.py` holds the script with a hand line of known slope and offset, a bowed line, cases just inside and just past 1 % of gain and 0.5 % of span of both signs, two deviations of unequal size in both orders, and a missing step, a step past the last, a step off its input and garbled records, which fail.

| corner | `gain_error_pct` | `inl_pct_span` | worst at `vin` | output at `vcm` (mV off) | A1 out at 0.4 / 1.4 V in | A2 out at 0.4 / 1.4 V in |
|---|---|---|---|---|---|---|
| tt_27 | -0.082 | 0.053 | 0.95 V | +0.96 | 1.4006 / 0.4012 V | 0.4016 / 1.4011 V |
| ss_85 | -0.219 | 0.027 | 0.95 V | +0.66 | 1.4004 / 0.4020 V | 0.4017 / 1.3997 V |
| ff_0 | -0.118 | 0.074 | 0.95 V | +1.73 | 1.4009 / 0.4019 V | 0.4026 / 1.4018 V |
| ss_0 | +0.076 | 0.093 | 0.40 V | -0.48 | 1.4013 / 0.4004 V | 0.3982 / 1.3995 V |
| tt_27, 12 periods a step | -0.081 | 0.054 | 0.95 V | +1.74 | 1.4006 / 0.4012 V | 0.4024 / 1.4018 V |

The rows `gain_error` (within 1 %) and `linearity` (at most 0.5 % of span) hold on the schematic at the three CI corners with at least 0.78 % and 0.42 % to spare. The three CI corners are from `signoff sim signoff/channel.toml sweep --schematic`, the ss_0 row from the same with `--corner ss_85 --at temp=0` and the last row with `--corner tt_27 --at per=12`, on the work tree over commit 6915847 with the sweep as committed next in 8c955a3. Every run passed the phase check on all its periods. Both op-amps stay 0.40 to 1.40 V at the ends of the sweep, where they swing furthest.

At 12 periods a step the gain error moves by 0.0013 % and the linearity by 0.0006 %, within the 0.02 % allowed, while the output at `vcm` moves by 0.78 mV: that is the part of each 50 mV step left after 6 periods (50 mV times 0.5 to the 6th), the same at every step, which the line takes as an offset. The phase vector was lengthened from 250 to 300 us for the 12-period run (266 us).

At tt_27 and ff_0 the deviation is a bow: the ends stand 0.24 to 0.69 mV above the line and the middle, near `vcm`, 0.53 to 0.74 mV below it. At ss_85 the bow is half as deep (0.27 mV below the line in the middle), and at ss_0 the worst point is the lowest input. A1's output, read against its own line, bows a fifth to a third as much, in the sense that reaches `vout` the same way, so most of the bow is made in the low-pass stage.

## Settling at the slow corners

`benches/channel/settling.sp` holds `vin` 0.5 V above or below `vcm` at code 32 for 20 periods, so that every transfer moves A1's output by 0.5 V and the low-pass stage has settled by the last. In that period it prints A1's reset level (`vcds` at the end of `rst` before it), `vcds` at the fall of phi2, `vout` at the fall of phi2e, `vout` at the fall of phi1 and both summing nodes at the fall of phi2e. The reference is the same deck on phases four times slower: plain ngspice runs of the deck that `signoff sim signoff/channel.toml settling --schematic --at dir=1,-1` wrote, with its d_source reading `build/rtl/phases.txt` with every time multiplied by 4 (by awk) and `scale = 4` for the stop time. There every phase lasts four times as long and both op-amps settle fully; the slow vector is not checked by the phase check. The runs are on the work tree over commit 8c955a3 with the deck as committed next (2a5074d); ss_0 is `--corner ss_85 --at temp=0`.

Each figure is the run on the bench's phases less the run on the slow phases, in mV, with `vin` at 0.4 / 1.4 V:

| corner | A1's reset level | A1 at the end of phi2 | A2 at the end of phi2e | summing node `x` | summing node `y` | gain, bench phases | gain, slow phases |
|---|---|---|---|---|---|---|---|
| ss_0 | -1.03 / -0.01 | +1.25 / +0.41 | -2.05 / -0.59 | -0.04 / +0.06 | +0.04 / -0.01 | +0.129 % | -0.023 % |
| ss_85 | +0.03 / -0.54 | -0.31 / +0.74 | +0.55 / -1.25 | -0.04 / +0.04 | +0.03 / -0.02 | -0.205 % | -0.031 % |
| tt_27 | +0.08 / -0.03 | 0.0 / +0.05 | +0.06 / -0.06 | -0.01 / +0.03 | -0.01 / +0.03 | -0.055 % | -0.042 % |

The gains are the two-point slopes of `vout` at the end of phi1 between the two runs of each kind. Both summing nodes stand within 0.06 mV of the slow runs' at the end of phi2, so neither A1's transfer nor A2 following it leaves a part of its step that matters: the 0.074 % that the Budgets section feared for A2 behind A1 at ss_0 does not appear. What the bench's phases leave is A1's reset level, which depends on where `vcds` stood before the reset: 1.03 mV low after a period at 1.4 V at ss_0 and 0.54 mV low after 0.4 V at ss_85. The charge transfer carries that error into the CDS output and the low-pass stage to `vout`, so the gain error that the settling implies is the difference of the two gains, +0.15 % at ss_0 and -0.17 % at ss_85, against the budget's 0.07 %. The budget is exceeded by a term it did not count, A1's reset rather than the transfer, and the sweep still holds the 1 % row with 0.78 % to spare at ss_85. The op-amp's row `reset_residual` holds the residual of this reset under 1 mV at the op-amp corners (`doc/opamp.md`).

## Gain against a hand figure

At tt_27 the hand figure is `(C1/C2)(C3/Cr) / ((1 + (C1 + C2 + Ct)/(C2 A1)) (1 + (C3 + Cr)/(Cr A2)))`. The ratio rows of the extracted arrays give C1/C2 = 1 - 0.0242 % and C3/Cr = 1 + 0.0358 % (`signoff sim signoff/primitives.toml caparray caparray_lp --corner tt_27`), and the op-amp's DC gain is 115.65 dB on the extraction and on the schematic (`signoff sim signoff/opamp.toml loopgain --corner tt_27`), so each op-amp takes 0.0003 % and the hand figure is +0.011 %. The sweep runs on the channel's schematic, whose arrays read exact ratios (`--schematic`), and there the hand figure is -0.001 %. The sweep reads -0.082 %, and -0.056 % between its two end points, so it stands 0.08 to 0.09 % below the hand figure, past the 0.05 % asked. The settling study shows that this part is static at tt_27: on the slow phases the gain is still -0.042 %. A probe of that slow run (the same plain ngspice deck with more measures, `vin` at 0.4 and 1.4 V, on the work tree over commit a8fa2b7) finds where it comes from. 20 ns before the fall of phi2e A1's output stands at 0.39999 and 1.39999 V, a step of 1.00000 V between the two, and both summing nodes at `vcm` within 3 uV, so A1's output is exact there; its reset levels before the two differ by 0.07 mV (0.007 %). When the two switches on `y` open at the fall of phi2e, `y` jumps by 0.24 mV with `vout` at 1.4 V and by 0.11 mV at 0.4 V, and A2 brings it back by moving `vout`; up to the end of phi1 `vout` falls by 0.43 and 0.20 mV. So the charge that the island of `y` and C4 takes in the hold depends on the output, by 0.23 mV of `vout` between the ends of the sweep (0.023 % of gain). The low-pass stage integrates that charge every period, so it counts once in the settled level before the fall of phi2e (-0.025 % against A1's step) and once more in the fall before the read. Together that is the -0.042 %. The hand figure has no term for it, and the miss of the 0.05 % asked is listed as `tests:channel_gain_hand`. The least-squares line stands 0.027 % below the two end points because of the bow, and the bench's phases add 0.013 % of settling at tt_27.

## CDS capacitor doubled

`tests/faults/cds_cap_doubled.patch` is a deliberate test bug that gives C1 32 units against C2's 16 in `caparray_cds`, on a 7 by 7 core, in the netlist and the layout. The hand figure of the gain is then C1/C2 = 2, a gain error of +100 %, which the outputs cannot reach: both op-amps run into the rails at the two ends of the sweep (A1 0.005 to 1.789 V). It is a `[[fault]]` of `signoff/channel.toml` with `fails = "spec:gain_error"`, and signoff runs that row on the patched channel's schematic, because the channel has no layout yet. `signoff run signoff/channel.toml --only faults` on the work tree over commit 6915847 caught it on `gain_error/schematic` at 92.9 to 94.0 % at the three corners (the sweep as committed next).

## Trim

`benches/channel/trim.sp` nulls the sensor baseline with `rtl/trimsearch.v` through d_cosim on the channel. The search is clocked by phi1 from the phases' d_source vector, so it is the deck's only Verilator model, and its code drives `d0` to `d5` through a dac_bridge with 1 ns edges. An ideal comparator in the deck (a B source into an adc_bridge) tells the search whether `vout` lies above `vcm` plus half an LSB (0.88 mV at 1.8 V), so the search rounds to the nearest code instead of truncating. A search takes 62 periods: 16 for the MSB, 8 for each other bit and 6 more after the last. The residual is `vout - vcm` at the fall of phi1 at which `done` rises.

At a corner the deck runs two searches one after the other. The first starts at the fall of phi1 in period 1 with `vin` at a baseline whose ideal code at tt_27 is 42.3. The second starts in period 64, after `vin` has moved to the baseline of code 20.7 between the fall of phi1 and the rise of phi2. Both baselines count the channel's own offset of +1.3 mV at tt_27, so they are -19.41 and +18.56 mV. A mismatch sample stands for one chip calibrated once, so it runs the first search alone. signoff writes `.param MC_MM_SWITCH=1` into a sample's deck and 0 into a corner's, and the deck takes its count of searches and its stop time (63 or 126 periods) from it.

The post script `benches/channel/trim.py` checks the run's phases and requires the count of searches that `SIGNOFF_SEED` implies (empty at a corner, the seed in a sample). Each search must end 62 periods after its start on a whole code. The script prints the residual of larger magnitude as `residual_offset_mv`, with each search's code and residual. `tests/test_channel_trim.py` holds the script with unequal residuals of both signs in both orders, residuals just inside and just past 2 mV of both signs, a search that never ends or ends a period early or late, a code never printed or off the codes, the wrong count of searches, and missing, repeated or garbled records, which fail.

| corner | code, baseline of 42.3 | residual (mV) | code, baseline of 20.7 | residual (mV) | `residual_offset_mv` |
|---|---|---|---|---|---|
| tt_27 | 42 | -0.493 | 21 | +0.540 | +0.540 |
| ss_85 | 42 | -0.685 | 21 | +0.495 | -0.685 |
| ff_0 | 42 | +0.191 | 20 | -0.538 | -0.538 |
| tt_27, 10 samples | 41 to 44 | -0.603 to +0.518 | | | -0.603 to +0.518 |

The rows `residual_offset` and `residual_offset_mismatch` (within 2 mV) hold on the schematic with 1.3 mV to spare. Every residual lies within half an LSB, as a rounding search on a DAC of 0.01 LSB DNL must leave it. At ff_0 the channel's offset is larger, so the second baseline's nearest code is 20. The figures are from `signoff sim signoff/channel.toml trim --schematic` with `--corner tt_27` (the corner and its 10 samples), `--corner ss_85` and `--corner ff_0`, on the work tree over commit 7f27331 with the bench as committed next in dedb030. With `--corner` signoff also ran the 10 samples at ss_85 and ff_0, which no row asks for, and those runs were stopped.

### Against the model of the search

`benches/review/trim_msb.py` runs the same search on a discrete-time model of the low-pass stage (a pole of 0.5 a period and a gain of one). Fed with the extracted DAC's 64 levels at tt_27 (`dnl.dat` of `signoff sim signoff/channel.toml dnl --corner tt_27`, same work tree) and the channel's own offset of +1.33 mV, it ends on the bench's codes:

| search | model, code | model, residual (mV) | bench, code | bench, residual (mV) |
|---|---|---|---|---|
| baseline of 42.3 | 42 | -0.509 | 42 | -0.493 |
| baseline of 20.7 | 21 | +0.555 | 21 | +0.540 |
| from 1.4 V, baseline of 32.4 | 32 | -0.708 | 32 | -0.694 |
| from 1.4 V, 8 MSB periods | 31 | -2.449 | | |

The offset is the mean of the two searches' end points at tt_27, `vout - vin - (vdac - vcm)/16` with the extracted DAC's level at the final code, which read +1.346 and +1.315 mV. The model's commands are `python3 benches/review/trim_msb.py --levels dnl.dat --offset-mv 1.33 --baseline-mv B --start V` with the bench's baseline and output at each start.

### From full scale

The review's case of a search that follows a full-scale output is `benches/channel/trim_full_scale.sp`, with the row of our own `residual_offset_full_scale` (within 2 mV) at the three corners. The deck holds `vin` at 1.4 V for 16 periods while `start` stays high, so the search restarts at every fall of phi1 and keeps the DAC at code 32, and the output reaches 1.40 V. In period 16 `vin` moves to a baseline of -2.03 mV, whose ideal code at tt_27 is 32.4, and the search starts there. Its MSB decides 16 periods later with the code at 32, where the output should stand 0.9 LSB (1.58 mV) under the threshold. An output left that much high from full scale would clear the MSB, and the search would end at 31. After 16 periods 7.6 uV of the 0.5 V step is left (0.5 V times 0.5 to the 16th), after 8 periods 1.95 mV. The deck prints the output at the start and at the MSB's decision against the threshold, and `trim.py full_scale` prints the one search's residual as `residual_offset_mv`.

| corner | `vout` at the start (V) | `vout` less the threshold at the MSB's decision (mV) | code | `residual_offset_mv` |
|---|---|---|---|---|
| tt_27 | 1.4019 | -1.596 | 32 | -0.694 |
| ss_85 | 1.4005 | -1.712 | 32 | -0.809 |
| ff_0 | 1.4026 | -0.917 | 32 | -0.011 |

The 1.95 mV that 8 periods would leave is more than the margin at every corner, and least at ff_0 (0.92 mV). The figures are from `signoff sim signoff/channel.toml trim_full_scale --schematic --samples 0` on the same work tree. A first run at tt_27 with a baseline of -2.20 mV (ideal code 32.50) ended at code 33 with +0.87 mV, 4 uV under the threshold at the last bit, where the model ended at 32 with -0.88 mV. That baseline put the last bit on its rounding edge, so it was moved by 0.1 LSB, which keeps the MSB's margin under the 1.95 mV of 8 periods.

### At 1.62 V

A2's offset reaches the output doubled, and at 1.62 V the trim reaches only +43.4 mV (code 63), so a -30 mV baseline leaves 13.4 mV for the channel's own offset. `make trim-low-supply` runs the trim bench on 40 mismatch samples at tt_27 and 1.62 V with baselines of +30 and -30 mV, one search a sample (`signoff sim signoff/channel.toml trim --schematic --corner tt_27 --samples 40 --at vdd=1.62 --at baseline=0.03,-0.03`). The LSB is 1.58 mV there. The channel's own offset of each sample is `vout - vin - (vdac - vcm)/16` at the final code, with the DAC's ideal level `1.62 V x code / 64`.

| baseline | final codes | residual (mV) | channel's offset, mean and sigma (mV) | channel's offset, least and greatest (mV) |
|---|---|---|---|---|
| -30 mV | 52 to 58 | -0.716 to +0.849 | +0.30, 2.15 | -5.03 to +4.16 |
| +30 mV | 14 to 20 | -0.783 to +0.651 | +0.34, 2.18 | -4.94 to +4.19 |
| -30 mV, no mismatch | 54 | -0.654 | +0.17 | |
| +30 mV, no mismatch | 16 | -0.760 | +0.18 | |

Every sample holds within 2 mV, with 1.15 mV to spare. The samples share their seeds between the two baselines, so each offset appears twice, and the two readings of a sample agree within 0.25 mV. At 3 sigma the channel's offset reaches 6.8 mV against the 13 mV that the Budgets section allows, and the sample that needs the most trim at -30 mV takes 35.0 mV of the 43.4 mV, 5 codes under the top. The run was on the work tree over commit 7f27331 with the bench as committed next in dedb030, and took 230 CPU-minutes for the 80 samples and the two runs without mismatch on the 8 cores.

### Stuck DAC bit

`tests/faults/dac_bit3_stuck.patch` is a deliberate test bug that ties `d3` of the DAC to `vss` inside the channel. The DAC then reaches only the levels of codes without bit 3 (0 to 7, 16 to 23, 32 to 39, 48 to 55). The search keeps every trial whose level leaves the output under the threshold, so on the baseline of 42.3 it ends at code 47 with the DAC at level 39, 3.3 LSB under the ideal code, which leaves -5.8 mV. The baseline of 20.7 does not need the bit: the search ends at code 29 with the DAC at level 21 and the clean residual. A run of the patched channel read:

| corner | code, baseline of 42.3 | residual (mV) | code, baseline of 20.7 | residual (mV) |
|---|---|---|---|---|
| tt_27 | 47 | -5.767 | 29 | +0.540 |
| ss_85 | 47 | -5.929 | 29 | +0.503 |
| ff_0 | 47 | -5.086 | 28 | -0.521 |

At tt_27 the hand figure is (39 - 42.28) times 1.758 mV, -5.77 mV. The fault is a `[[fault]]` of `signoff/channel.toml` with `fails = "spec:residual_offset"`, which signoff runs on the patched channel's schematic. The table is from `signoff run --only faults` on a copy of `signoff/channel.toml` that held this fault alone, on the same work tree, and that run was stopped after the patched runs, during the clean ones. In the CI run on a clean clone of commit 500529b signoff caught it on `residual_offset/schematic`, at -5.09 to -5.93 mV at the three corners.

## Noise

The channel only works sampled, so `.noise` is never run on it. `benches/channel/noise.py` is the noise bench, a command bench of `signoff/channel.toml` that runs at each corner in three steps. First it runs `.noise` on the channel's static pieces, using the netlists that signoff hands it:

- the `tgate` closed on each capacitance that a switch drives: 1.6, 1.0, 1.4 (the Miller capacitor, for the precharge of `o1`) and 0.1 pF;
- the `opamp` with the `bias` block in each of its feedback configurations: A1 in its reset (unity gain through the reset switch, C1 and Ct to `vcm`, C3 on `vcds`), A1 in its transfer (C2 as feedback), A2 in its transfer (C3 in, Cr and C4 as feedback, 5 pF) and A2 in its hold (C4 alone), each with its own `caparray`.

A capacitive feedback has no operating point, so a B-source of 1 Tohm, which is noiseless in `.noise`, closes it at DC, with its pole near 0.1 Hz. Then `alglayoutkit/sizing/trnoise.py` fits one source to each piece, and the bench puts a trnoise voltage source in series with each switch on the side of the plate it drives, and one on each op-amp's reference port (`vcm_cds`, `vcm_lp`). Last, it runs the channel with those sources at `vin` = 0.9 V and code 32, reads `vout` at the fall of phi1 in 50 cycles after 12 of settling, and prints `noise_uvrms` from 1 Hz to 500 kHz.

### Sources

A switch's source is white. Its level is the piece's density between 1 kHz and 1 MHz, raised so that the variance on its capacitance is the larger of the `.noise` variance and kT/C. The kit's channel noise gives 0.75 to 0.83 kT/C (`tests:tgate_ktc`), so kT/C sizes every switch, and the factor is 1.21 to 1.33.

An op-amp's source is its input-referred density, as white + K/f with K = white times the 1/f corner. The white level is the density less its 1/f part between 10 kHz and 1 GHz, averaged with the piece's own closed-loop |H|^2 as the weight, so that the source gives the piece's sampled variance. K holds the variance below that, from 1 Hz to 10 kHz. A plain least-squares fit of white + K/f did not work here, because the op-amp's flicker falls as f^-0.86 and the fit put part of it into the white level (55 nV/rtHz at tt_27 against 39 nV/rtHz near 1 MHz). Each op-amp gets the larger white level and the larger K of its two configurations. A1's white level comes from its reset and its K from its transfer, and both of A2's come from its hold.

| corner | piece | white (nV/rtHz) | 1/f corner (kHz) | noise gain | sampled white variance, input-referred (uVrms) |
|---|---|---|---|---|---|
| tt_27 | A1 reset | 49.3 | 16.4 | 1.000 | 172 |
| tt_27 | A1 transfer | 46.6 | 19.2 | 2.096 | 110 |
| tt_27 | A2 transfer | 43.6 | 22.3 | 1.527 | 111 |
| tt_27 | A2 hold | 46.9 | 21.7 | 1.054 | 141 |
| ss_85 | A1 reset | 57.9 | 13.1 | 1.000 | 186 |
| ss_85 | A2 hold | 55.5 | 16.7 | 1.050 | 153 |
| ff_0 | A1 reset | 43.4 | 19.9 | 1.000 | 168 |
| ff_0 | A2 hold | 41.2 | 27.4 | 1.062 | 139 |

The table is from `signoff sim signoff/channel.toml noise --schematic --samples 0` on the work tree over commit e0f2443 (each run's `sources.json`).

ngspice draws a trnoise source's white part as Gaussian samples every step NT, and it interpolates linearly between them. Plain ngspice runs at a 1 ns step confirmed it: the density is 2 NA^2 NT at low frequency (200 us), the variance over time is 2/3 of NA^2, and on 1 kohm and 1 pF the variance read 3.33e-7 V2 for NA = 1 mV against 3.30e-7 from the sinc^4 (20 us each). Through one pole, the sinc^4 of the linear interpolation leaves only 0.66 of the white variance when RC equals the step, and 0.13 when RC is a tenth of it. So kT/C reads low at any step near RC, not only at a coarser one. The bench therefore raises each switch's level by the inverse of that share (`trnoise.step_share`) for its piece's own RC.

The step is 2 ns at every corner. Each breakpoint of the sources restarts the integration, so the step sets the run's cost. The floor run at tt_27, cut to 16 us and run three times side by side in plain ngspice, took 273 CPU seconds and 40399 time points at 2 ns, 363 and 60321 at 1.28 ns, and 509 and 86478 at 0.87 ns. The bench's step was once the 1 pF piece's RC, which is 1.28, 1.42 and 0.87 ns at tt_27, ss_85 and ff_0, and the run at ff_0 then set the length of CI. At 2 ns the 1 pF pieces keep 0.44 to 0.57 of their variance and the 1.6 pF pieces 0.57 to 0.69. Ct's two switches drive 0.1 pF, an RC of 0.09 to 0.14 ns, and keep 0.06 to 0.09, so their level is raised 11 to 17 times. Their kT/C reaches the output only through Ct/C2 = 1/16. The op-amps' sources stay white to 250 MHz, far above the op-amps' unity-gain frequency of about 5 MHz (`doc/opamp.md`), so they take no share.

The share holds for the pole of a switch's own RC. Where a slower pole, such as an op-amp's loop, filters a switch's source, the raised level counts that switch high by the inverse of its share. With every switch counted high so, the discrete-time model below reads 4.5, 4.2 and 6.6 % over its figure at tt_27, ss_85 and ff_0 at 2 ns, and 2.7 to 2.9 % at the RC step (`sampled.model_vrms` on the `sources.json` of the runs in Results, 200000 cycles, each switch's variance over its share). That is how far the share can raise the figure where slower poles filter every switch. A switch whose plate sees a smaller capacitance than its piece's would be counted low instead, which no run here has looked for. The 1/f part (NALPHA = 1) has the density NAMP^2/(pi f), whatever the step, which the same run confirmed within its scatter.

### Static check

`noise.py static` runs the bench's own source, at the bench's step, on the 1 pF switch piece for 60 us, and A1's reset source on the A1 reset piece for 110 us with the first 10 us left out. Each variance is compared with the `.noise` variance over the same band. `tests/test_channel_noise.py` runs it through `signoff sim signoff/channel.toml noise_static --schematic --corner tt_27 --samples 0` and requires a ratio within 10 %.

| run | step (ns) | 1 pF switch, transient over `.noise` | A1 reset, transient over `.noise` | 0.1 pF switch, transient over `.noise` |
|---|---|---|---|---|
| tt_27, 1 (switch 20 us) | 1.28 | 0.955 | 0.981 | |
| tt_27, 2 | 1.28 | 0.999 | 0.954 | |
| tt_27, 3 | 1.28 | 0.978 | 1.011 | |
| tt_27, 4 | 2 | 0.975 | 0.934 | 1.001 |
| ff_0, 5 | 2 | 0.976 | 0.996 | 1.004 |

The `.noise` variances at tt_27 are 3.38e-9 V2 for the 1 pF switch, 3.12e-8 V2 for the 0.1 pF switch and 2.99e-8 V2 for A1 above 9 kHz. Runs 1 to 3 were direct runs of `noise.py static` with the header and netlist of a tt_27 run, on the work tree before e0f2443 with the fit as committed there. Runs 4 and 5 are `signoff sim signoff/channel.toml noise_static --schematic --corner CORNER --samples 0` on the work tree over f43dced with the 2 ns step, as committed next. Their 0.1 pF column is a direct run of `noise.py static` in the same run's folder with `noise.STEP_C` set to 0.1 pF from Python, where the switch keeps 0.09 (tt_27) and 0.06 (ff_0) of its variance. Every run reads differently, because ngspice 45 does not seed trnoise. `.option seed`, `set rndseed` in `.spiceinit`, in a copy of ngspice's own `spinit` and in the control block, and `setseed` each left two runs of the same small deck different. trrandom does repeat under `.option seed`, but it holds each sample (no interpolation) and draws no 1/f part, so the bench keeps trnoise.

### The record and its figure

The output is sampled once a cycle, so every source folds into 0 to 500 kHz. The bench removes the record's mean and sums its periodogram from the first bin (20 kHz at 50 cycles, covering 10 to 30 kHz) to 500 kHz (`alglayoutkit/sizing/sampled.py`). The band from 1 Hz to 10 kHz, half the first bin, comes from the fitted sources and never from a bin of the record. A discrete-time model of the channel (below) gives the output's white density at DC, which is flat there, and A2's 1/f level, which the CDS does not cancel and which the low-pass stage passes with a gain of 2. The band is then white times 10 kHz plus K ln(10 kHz / 1 Hz). At tt_27 that is 81 uVrms of the figure.

A Monte Carlo of that post script (`sampled.monte_carlo`, in `tests/test_sampled.py`) reads 10000 synthetic records of a true 150 uVrms through the a = 0.5 stage, 10 uVrms of it 1/f, at 50 cycles after 12 of settling. With seed 1, no record read above 250 uVrms, and the mean read was 148.8 uVrms. A true 250 uVrms failed 45 % of its records.

### Discrete-time model

`sampled.simulate` runs the channel's charge equations once a cycle. Each switch adds its sampled kT/C where its plate is left floating, A1 and A2 add their sampled white noise in each configuration (the input-referred variance that each piece gives), and their 1/f parts are common to both samples of a cycle. The CDS output changes by 1/beta = (C1 + C2 + Ct)/C2 = 2.06 times the difference of A1's two samples, so A1's flicker and the reset switch's charge cancel while A1's white noise counts twice, each time doubled. `sampled.model_vrms` integrates one second of samples from 1 Hz to 500 kHz. A hand figure for A1's part, 2.06 x sqrt((172^2 + 110^2)/3) uVrms = 243 uVrms at tt_27, matches the model's 242.9.

### Results

| corner | `noise_uvrms` | record, 10 kHz to 500 kHz | below 10 kHz | model | transient over model | CPU s per us |
|---|---|---|---|---|---|---|
| tt_27 | 260.6 | 247.7 | 81.1 | 309.9 | 0.84 | 21.8 |
| ss_85 | 328.3 | 316.6 | 86.7 | 334.6 | 0.98 | 22.1 |
| ff_0 | 309.2 | 298.9 | 79.3 | 302.5 | 1.02 | 21.6 |

The rows are from `signoff sim signoff/channel.toml noise --schematic --samples 0` on the work tree over commit f43dced with the 2 ns step, as committed next, with the three corners run at once beside the floor and static runs. The machine ran the rate deck 1.5 times slower than in `reports/cpu.md` that hour, so the CPU seconds compare only with the side-by-side runs under Sources. The row `noise` (at most 250 uVrms) is missed on the schematic at every corner, and the model reads over 250 at every corner too. The item stays in `signoff/pending` as `channel:spec:noise/schematic`.

A 50-cycle record is a small sample, and the trnoise sources draw anew in every run. Before the step was 2 ns, the bench ran at the 1 pF piece's RC: on the work tree over e0f2443 it read 341.1, 269.0 and 241.0 uVrms at tt_27, ss_85 and ff_0 (and 275.3 at tt_27 in an earlier run), and the CI runs on clean clones of 8f8ab97 and f43dced read 263.7, 287.1 and 328.7, and 293.9, 294.7 and 303.9, all on the same sources. The model's own records, read through the same post script in 4000 stretches of 62 cycles each (`sampled.model_reads` on each corner's `sources.json` from the runs over e0f2443, whose fits the runs at 2 ns repeat, seed 3), scatter by 11.3 % at every corner, with 5 and 95 % points of 256 and 370 uVrms at tt_27, 276 and 400 at ss_85, and 250 and 361 at ff_0.

| comparison with the model | tt_27 | ss_85 | ff_0 |
|---|---|---|---|
| model, one second of samples | 309.9 | 334.6 | 302.5 |
| transient at the RC step, each 50-cycle run | 275.3, 341.1, 263.7, 293.9 | 269.0, 287.1, 294.7 | 241.0, 328.7, 303.9 |
| transient over model | 0.89, 1.10, 0.85, 0.95 | 0.80, 0.86, 0.88 | 0.80, 1.09, 1.00 |
| transient at 2 ns | 260.6 | 328.3 | 309.2 |
| transient over model | 0.84 | 0.98 | 1.02 |

Over the ten runs at the RC step the transient's mean variance is 0.86 of the model's, 0.93 in rms, so the two agree within 20 %. Two runs lie under the model's 5 % point, so the transient probably sits a few per cent under the model. One run alone can miss by more than 20 % (0.797 at ff_0), so the comparison stands on the ten. The three runs at 2 ns read 0.90 of the model's variance, 0.95 in rms, inside the scatter of the ten. The 300-cycle record at tt_27 would settle it with one run, but its first attempt stopped at the bench's own limit of 80 minutes while CI shared the machine (after 4563 CPU seconds). The limit now grows with the record.

The numerical floor, the same run at tt_27 with every source at zero amplitude, reads 15.25 uVrms at the 2 ns step, under the 30 of our row `noise_floor` (`signoff sim signoff/channel.toml noise_floor --schematic --corner tt_27 --samples 0`, same work tree and hour as the table above). At the RC step of 1.28 ns it read 16.4 uVrms, and 16.41 again in a CI run, since a floor run draws nothing.

### Where the noise goes

| source at the output, 1 Hz to 500 kHz | budget estimate (85 C) | model, tt_27 | model, ss_85 | model, ff_0 |
|---|---|---|---|---|
| kT/C of C1, C2 and Ct | 45 | 42.7 | 46.6 | 40.7 |
| kT/C of C3 and the Cr dump | 70 | 90.9 | 99.3 | 86.7 |
| A1 sampled thermal noise | 90 | 242.9 | 262.4 | 237.0 |
| A2 sampled thermal noise | 85 | 155.0 | 167.2 | 152.7 |
| A2 flicker | 10 | 45.1 | 46.8 | 44.6 |
| A1 flicker, reset switch and precharge | | 0 | 0 | 0 |
| total | about 150 | 309.9 | 334.6 | 302.5 |

All figures are in uVrms, from the runs of the table above (each `model_*_uvrms`). The model counts each group alone, and each source's variance is the one the bench draws, so these shares stand for the transient too. The op-amps' sampled thermal noise sets the figure. A1's reset piece samples 2.97e-8 V2, ten times kT/Cc of its 1.4 pF Miller capacitor, and the CDS doubles A1's part by 1/beta and counts it at both of its samples. The budget assumed 90 and 85 uVrms. Meeting 250 uVrms needs the op-amps' sampled noise cut by about half, for example from a larger Cc, where A1 still settles in phi1 and phi2, or from loads that add less noise, and that is op-amp work for a later issue.

### Not run yet

`make characterise` runs the 300-cycle record and the floor at every corner outside CI. Its floor runs read 15.1 uVrms at ss_85 and 17.5 at ff_0 at the RC step of 1.42 and 0.87 ns (`signoff sim signoff/channel.toml noise_floor --schematic --corner CORNER --samples 0`, work tree over e0f2443) and have not been run at 2 ns, and its 300-cycle record has not finished a run yet. The channel has no layout, so the row has no extraction to run on. The trnoise sources are not seeded, as above.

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

The noise bench's step was then the switch's on-resistance at 0.9 V times the 1 pF that it drives: 1282 ohm at tt_27, 1410 ohm at ss_85 and 871 ohm at ff_0 on the extracted `tgate` (`signoff sim signoff/primitives.toml tgate`, same work tree), so 1.28, 1.41 and 0.87 ns, between the 0.5 and 1 ns runs, which both finish. It is now 2 ns (Noise, Sources), which no run of the rate deck covers. The noise bench's own runs at 2 ns finished 62 us at the three CI corners, and its floor at tt_27, with every period on its ticks.

A 1 ns trnoise step costs 22 to 23 CPU seconds per simulated microsecond, because each breakpoint restarts the integration and the run takes about 4.7 points per nanosecond. At 2 ns the floor run took 2.5 points per nanosecond. The CI time section planned 4 CPU seconds per microsecond.

The first version of the rate deck put the zero-amplitude trnoise source in series with `vin`, as a second voltage source. At tt_27 it ran 1050 CPU seconds for 62 us at reltol 1e-3, where ss_85 took 152, and in two of its periods it stepped in bursts of about 50 ps for hundreds of nanoseconds in the middle of phi2. Plain ngspice runs of three periods at tt_27 with `vin` at 0.882 V took 303 CPU seconds with that pair of sources (a 0 V source in place of the trnoise one), 9 with `vin` alone, and 10 with the trnoise source as a current source across `vin`, which the deck now uses. The noise bench must not put a voltage source in series with another.

## Rate

At the bench settings the channel's schematic runs at 3.6 to 4.0 CPU seconds per simulated microsecond, and at 22 with a 1 ns trnoise step. The CI time section planned 1.2 and 4, so the channel benches as planned would take about 214 CPU-minutes, and `reports/cpu.md` has the table. The CI run on a clean clone of commit 500529b, with the sweep, the trim benches and their faults but no noise bench yet, took 122 CPU-minutes against the 120 that CI may take. This is open as `tests:channel_rate`.
