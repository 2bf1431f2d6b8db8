# Op-amp and bias

The op-amp serves as both A1 and A2. Its first stage is a telescopic cascode: a long NMOS input pair (m1, m2) under NMOS cascodes (m3, m4), loaded by a wide-swing cascoded PMOS mirror (m5 to m8). The first-stage output `o1` drives a PMOS common-source second stage (m10) with an NMOS sink (m11), and a MIM capacitor in series with a res_xhigh_po nulling resistor runs from `o1` to `out`. The input common mode is `vcm` = 0.9 V. `o1` sits one source-gate voltage of m10 below `vdd`, 0.75 V at tt_27, and is a port so that A1's first stage can be precharged to the bias block's replica level.

| port | meaning |
|---|---|
| `vdd`, `vss` | supply and ground |
| `inp`, `inn` | non-inverting and inverting inputs |
| `out` | output, into up to 5 pF |
| `o1` | first-stage output |
| `ibias` | bias current input, about 1 uA into the diode of the NMOS bias unit |

The bias current enters `ibias`, the diode-connected NMOS unit mb1 (1 / 2 um). The tail (m9) is six repeats of that unit and the sink (m11) sixteen, so the stages run at 6 and 16 times the bias current. A unit eight times longer (mb2, 1 / 16 um) pulls an eighth of that current through a weak PMOS diode (mb3, two devices of 0.5 / 16 um in series), whose gate voltage `vcp` biases the PMOS cascodes and, through a PMOS copy (mb4, built the same way), feeds the same current into two stacked NMOS diodes (mb5, mb6, 1 / 0.5 um) that set the NMOS cascode gates `vcn`. Each of those devices has the current density it would have at the full current, so the levels do not depend on the eighth. The PMOS devices are stacks because the kit's pfet models stop at a length of 20 um. Stacking two diodes puts the input pair's drains near 0.5 V at tt_27, which leaves both the pair and the cascodes in saturation with `o1` anywhere from 0.66 to 0.89 V over the corners.

## Bias block

`alglayoutkit/blocks/bias.py` is a beta multiplier. mn1 is an NMOS diode (4 / 2 um), mn2 four repeats of it on a res_xhigh_po resistor of four 15 um segments in series (60 um), and a PMOS mirror (mp1, mp2, 2 / 4 um) makes the two branches carry the same current, about 0.26 uA at tt_27. Each output (mp3, mp4) is four repeats of mp2, so each op-amp gets about 1 uA. The core runs in weak inversion, where its current is set by the resistor and the ratio of four, so the gm of the op-amps' devices follows 1/R. The outputs are repeats of the core's device and not one wider PMOS, because a single 4 / 4 um device gave 1.6 times the current of a 2 / 4 um one instead of twice.

| port | meaning |
|---|---|
| `vdd`, `vss` | supply and ground |
| `ib_a`, `ib_b` | the bias currents of A1 and A2, from PMOS copies mp3 and mp4 |
| `vrep` | A1's precharge level for `o1` |
| `phi3` | high during phi3, when the replica's boost runs |

The replica level is a PMOS diode (mpr, six repeats of one 4 / 0.5 um finger of m10) fed by NMOS copies of the bias current, a copy of m10's source-gate voltage near m10's current density. A quarter copy runs all the time and twelve more are switched in by `phi3`, because the precharge must hold `o1` against the kick that reaches it through the Miller capacitor when `vcds` jumps by 0.5 V. In an early run with 1 uA and no boost, the rising output's residual was 4.7 mV at tt_27. The copies mirror a diode of their own, so the boost's edges stay off the core and off the op-amps' currents. While the copies shared the core's diode, ss_85 read 1.2 to 1.4 mV. mp5, one more repeat of mp2, feeds the core's current into mn6, a stack of four replica units in series, and each boost unit (mn4) then carries four times that, the op-amps' unit current. The copy that runs all the time (mn3) is a second stack of four units, so it carries a quarter of the unit current. Stacks of the same unit keep the ratios where a narrower device would not: with a 1 / 2 um diode the boost units carried 1.3 times the unit current at ss_0 and `vrep` fell to 0.2 mV above `o1`. The replica units are 2 / 1 um, the current density of the core's 4 / 2 um devices at a size of their own, so the centroid check judges them apart from the core's row.

With the boost on, `vrep` stands 25.1 to 29.2 mV above `o1`'s quiescent level over the corners on the extraction, inside the 0 to 50 mV that the architecture asks for (a level that errs low turns m10 hard on). Sixteen boost units gave 4.5 to 9.1 mV, too close to zero for the replica's mismatch, and twelve also draw less. Over the 40 mismatch samples of the loop-gain bench at tt_27 on the extraction, `vrep` reads 16.8 to 37.1 mV above `o1` (mean 25.7 mV, sigma 4.6 mV), so no sample errs low. Our row holds the corners only.

The start-up is a long PMOS pull-up (ms1, 0.5 / 20 um) with its gate on mn1's gate. In the zero-current state that gate is low, ms1 pulls the node `start` up, and ms3 pulls the PMOS gates down until current flows. Once the core runs, ms2 holds `start` low, and ms1 goes on drawing 67 to 189 nA (a plain ngspice operating point of the bias block alone at ss_0, tt_27, sf_85 and ff_85, outside the benches), against 200 to 360 nA in each core branch. A chain of five 0.42 / 20 um devices drew a sixth of that, but would have been a row 147 um long. With one pull-up, a sense device ms2 of 1 / 1 um let `start` rise far enough for ms3 to pull on the PMOS gates: the bias current rose by up to 55 % at fs_85 and the power-up ratio fell to 0.86. ms2 and ms3 are 4 / 1 um, and `start` sits 8 to 20 mV above ground at those corners.

## Sizing

`alglayoutkit/sizing/opamp.py` chooses each device's length and gm/ID and takes its width from the gm/ID tables of `alglayoutkit/sizing/tables/` at tt_27, rounded to 0.5 um (the pair to 2 um fingers). `reports/opamp_sizing.md` lists the sizes and figures, and `tests/test_opamp_sizing.py` holds the netlist's sizes to the sizing's output. The tables come from `python -m alglayoutkit.sizing.gmid --out alglayoutkit/sizing/tables`, which sweeps nfet_01v8 and pfet_01v8 at W = 4 um, L = 0.5 to 4 um and |VDS| of 0.15 to 0.9 V at tt_27, ss_0 and ff_85, and adds the drain-current noise at 10 Hz, 1 kHz and 100 kHz.

- The input pair (16 / 2 um, gm/ID 20.7) and the PMOS mirror (32 / 2 um, gm/ID 16.05) are sized for offset and headroom. With the kit's threshold mismatch (3.356 mV um for the nfet with its size factor, 5.856 mV um for the pfet), the pair gives 0.84 mV of input offset sigma and the mirror, referred through gm5/gm1, 0.80 mV, so 1.16 mV in all, against the 1.5 mV of the Budgets section. The first sizing, with an 8 / 2 um pair and a 4 / 1 um mirror, read 3.23 mV over 40 samples, almost all of it from the mirror. A mirror of 8 / 4 um gave the same offset but a source-gate voltage 80 mV higher, which left the reference cascode m3 in triode at 1.62 V (PSRR 20.1 dB). The mirror of 16 / 4 um that followed left m3 at 55 mV across against a vdsat of 65 mV at ss_0 and gave 41.8 dB of PSRR at ff_85 and 1.62 V. The pfet's threshold falls with its length, so at the same gate area the 32 / 2 um mirror stands 100 mV lower in source-gate voltage at ss_0 (1.12 against 1.22 V at 3 uA) and lifts `d1`, the drain of m3, by as much. Its offset costs 0.14 mV of sigma more.
- The Miller capacitor (27 by 27 um, 1.47 pF) puts gm1/(2 pi Cc) at 1.5 times the 4.5 MHz target at tt_27.
- The nulling resistor (17.3 kohm) places the zero at 1.2 times p2 = gm2/(2 pi 5 pF). A zero at 0.65 times p2 gave more phase margin (69.8 degrees at worst) but a doublet that left A1's reset a slow tail and 1.4 mV at ss_85.
- The second stage misses the Budgets section's gm of 0.3 mS. pfet_01v8 at L = 0.5 um reaches gm/ID 13.7 at 16 uA and W = 20 um (0.22 mS), and gm/ID 18.75 would take a width near 2 mm, because the kit's pfet stays near gm/ID 17 over a wide span of VSG. The phase margin holds at every corner through the zero, and the miss stands in `signoff/pending` as `tests:opamp_gm2`.

The sizing evaluates the thesis's thermal-plus-flicker expression (section 3.2.1 of the thesis, equations 3.19 to 3.21) for the input pair and its PMOS loads, with the kit's gamma and flicker coefficient from the tables in place of 2/3 and K_f/C_ox. The kit's nfet flicker falls as f^-0.84, so the coefficient is taken at each frequency. The cascodes, the second stage and the bias are left out, as in the thesis.

## Results

These are from `signoff run signoff/opamp.toml` at the commit that `reports/opamp_sizing.md` names, with the op-amp, the bias block and the switch extracted. The run ended on SIGNOFF PASS. The loop gain comes from `benches/opamp/loopgain.sp`: a unity-gain buffer at `vcm` into 5 pF, biased by the bias block, with a Tian probe at the output.

| corner | DC gain (dB) | phase margin (deg) | unity-gain frequency (MHz) | `o1` (V) | replica (mV) | PSRR at 1 kHz (dB) | reset residual (mV) | start-up ratio |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 115.6 | 66.0 | 5.72 | 0.754 | 26.8 | 76.3 | -0.013 | 1.0000 |
| tt_0 | 114.3 | 65.9 | 5.63 | 0.714 | 25.9 | 76.2 | -0.026 | 1.0000 |
| tt_85 | 111.7 | 66.4 | 5.81 | 0.840 | 28.3 | 76.4 | -0.012 | 1.0000 |
| ss_0 | 112.7 | 70.8 | 4.67 | 0.707 | 25.8 | 74.0 | -0.496 | 1.0000 |
| ss_85 | 114.2 | 71.6 | 4.88 | 0.834 | 28.4 | 74.4 | -0.626 | 1.0000 |
| ff_0 | 115.0 | 60.4 | 6.92 | 0.720 | 26.1 | 78.5 | 0.013 | 1.0000 |
| ff_85 | 107.5 | 60.6 | 6.98 | 0.844 | 28.2 | 78.5 | 0.012 | 1.0000 |
| sf_0 | 112.4 | 65.8 | 5.66 | 0.663 | 26.8 | 76.3 | -0.014 | 1.0000 |
| sf_85 | 98.8 | 66.4 | 5.41 | 0.788 | 29.2 | 75.8 | -0.021 | 1.0000 |
| fs_0 | 115.5 | 65.9 | 5.60 | 0.766 | 25.1 | 76.0 | -0.029 | 1.0000 |
| fs_85 | 116.2 | 66.8 | 5.84 | 0.892 | 27.6 | 76.5 | -0.011 | 1.0000 |

| row | limit | worst |
|---|---|---|
| `dc_gain`, `dc_gain_mismatch` | at least 70 dB | 98.8 dB at sf_85, 114.9 dB over 40 samples |
| `phase_margin`, `phase_margin_mismatch` | at least 55 degrees | 60.4 degrees at ff_0, 62.4 degrees over 40 samples |
| `psrr` (stretch) | at least 50 dB | 74.0 dB at ss_0, and 74.4 dB at the crossings |
| `reset_residual` (ours) | -1 to 1 mV | -0.626 mV at ss_85 |
| `bias_startup` (ours) | at least 0.95 | 1.0000 at every corner |
| `replica_level` (ours) | 0 to 50 mV | 25.1 mV at fs_0, 29.2 mV at sf_85 |

The unity-gain frequency stays above the 4.5 MHz target at every corner, with the least (4.67 MHz) at ss_0. `make crossings` holds the same rows at the five crossing corners on the extraction (`reports/crossings.md`). The planted fault `tests/faults/miller_fifth.patch` cuts the Miller capacitor to one fifth (12 by 12 um) in the netlist and the layout, and the `faults` check saw the phase margin fall to 3.3 to 13.0 degrees over the corners.

## Layout of the op-amp

`Floorplan` in `alglayoutkit/blocks/opamp.py` draws the op-amp as one cell from the library's rows of single fingers (`alglayoutkit/place.py`). The NMOS rows lie at the bottom and the PMOS rows above them, each row on its own body tap. Every net leaves its row on a metal2 track to one column of metal3 risers at the right, which both groups share, so a net's risers in the two groups are one wire and the ports are labelled there.

| row, bottom to top | fingers, each W / L (um) |
|---|---|
| NMOS 0 | mb2 (1 / 16) |
| NMOS 1 to 3 | eight sink units, a dummy, eight more; three tail units, a dummy, mb1, a dummy, three tail units; eight and eight sink units again (1 / 2) |
| NMOS 4 | mb5, mb6 (1 / 0.5) |
| NMOS 5 | m3 m4 m4 m3 (2 / 0.5) |
| NMOS 6, 7 | the pair in the centroid form, m1 m2 m1 m2 under m2 m1 m2 m1 (4 / 2) |
| PMOS 0 | five fingers of m10 (4 / 0.5) |
| PMOS 1 | m7 m8 m8 m7 (2 / 0.5) |
| PMOS 2 | the mirror, m5 m6 m6 m5 m5 m6 m6 m5 (8 / 2) |
| PMOS 3, 4 | mb3 and mb4, two devices of 0.5 / 16 in series each, joined in metal1 |

Every row ends in a dummy of its own size at both ends. The unit rows hold the tail, the sink and mb1 so that each has its centroid at the middle of the three rows, and the two interior dummies of each row give all three rows eleven places. The matched rows (NMOS 1 to 7 and PMOS 0 to 2) share one vertical axis, so the pair and the mirror are symmetric about it, and they end with the long bias rows, so their tracks to the risers are short. The netlist is the drawn fingers without their dummies, so a simulation of the schematic sees the widths of the layout. This matters for the replica: a 20 / 0.5 um m10 drawn as five 4 um fingers stood about 15 mV away from the schematic's single device, because the kit's pfet conducts differently at 4 um, and the replica in the bias block is repeats of that finger for the same reason.

The Miller capacitor (cap_mim_m3_1, 26.5 um square) sits left of the matched NMOS rows, where no track runs under its bottom plate, and the nulling resistor right of the risers. Metal4 straps join the bottom plate's strip to the `out` riser, the top plate to the resistor's lower pad (`nz`) and the upper pad to the `o1` riser, each over a row's tap. A first placement put the capacitor right of the matched rows, over their tracks. The extraction then gave 20 fF from `out` to `ibias`, which kicked the tail and sink currents when the output stepped, and the reset residual read -1.6 mV at ss_0. Here it is 6.8 fF, and -0.74 mV.

The p-tap ring is on `vss` and the n-well ring on `vdd`. The n-well ring is joined to the PMOS rows' taps by metal2 across the p-tap ring, so the op-amp keeps its seven ports.

`signoff run signoff/opamp.toml` finds no DRC violation in Magic or in KLayout's deck, reports 61 devices and 7 ports matched in LVS, and measures 6013.9 um2 against the plan's 4000 um2. The long bias devices set the width: the rows of mb3 and mb4 are 60 um long. `make checks` passes the op-amp. Every device of two fingers or more lies 0.000 um from the centroid of its finger size, the 13 rows hold 30 dummies, and both rings are closed.

The extraction counts the top plate's metal4 over the bottom plate's metal3 once more, as 62 fF of wiring between `nz` and `out` (0.091 fF per um2 of the top plate), which `tests/test_opamp_layout.py` holds against the extracted netlist. The sizing therefore draws the capacitor for 1.482 pF as extracted, 26.5 um rather than 27 um, and the schematic carries 1.420 pF.

| corner | DC gain, schematic (dB) | extracted (dB) | phase margin, schematic (deg) | extracted (deg) | unity-gain frequency, schematic (MHz) | extracted (MHz) |
|---|---|---|---|---|---|---|
| tt_27 | 115.7 | 115.6 | 67.6 | 66.0 | 5.98 | 5.72 |
| ss_0 | 112.8 | 112.7 | 72.5 | 70.8 | 4.86 | 4.67 |
| ff_85 | 107.5 | 107.5 | 62.0 | 60.6 | 7.32 | 6.98 |

The extracted figures are those of the sign-off run, and the schematic's come from `signoff sim signoff/opamp.toml loopgain --schematic` on the same commit (`reports/opamp_sizing.md`). The extraction puts 25.3 fF of wiring on `o1` and 118.7 fF on `out`, of which 62 fF is the plate overlap above. The unity-gain frequency falls by about 4 % and the phase margin by 1.4 to 1.7 degrees.

## Layout of the bias block

`BiasFloorplan` in `alglayoutkit/blocks/bias.py` draws the bias block on the same plan as the op-amp (`alglayoutkit/blocks/floorplan.py`): NMOS rows under PMOS rows, one riser column at the right, a p-tap ring on `vss` and an n-well ring on `vdd` joined to the PMOS taps.

| row, bottom to top | fingers, each W / L (um) |
|---|---|
| NMOS 0 | ms2, ms3 (4 / 1) |
| NMOS 1 | the core, mn2 mn2 mn1 mn2 mn2 (4 / 2) |
| NMOS 2 | three boost units, the stack mn6, three boost units (2 / 1) |
| NMOS 3 | three boost units, the stack mn3, three boost units (2 / 1) |
| NMOS 4 | mn5 (4 / 0.15) |
| PMOS 0 | the replica mpr, six fingers (4 / 0.5) |
| PMOS 1 | mp3 mp4 mp4 mp3 (2 / 4) |
| PMOS 2 | mp1 mp2 mp5 (2 / 4) |
| PMOS 3 | mp3 mp4 mp4 mp3 (2 / 4) |
| PMOS 4 | ms1 (0.5 / 20) |

Every row ends in a dummy of its own size. mn1 sits in the middle of the core row, so the ratio of four is in common centroid, and mp2, the diode that the outputs copy, sits in the middle of the three mirror rows, with mp3 and mp4 about it in both rows above and below. The stacks join their inner nodes in metal1 between neighbouring fingers and take no track. The resistor's four segments stand right of the risers with a dummy segment on each side, joined at alternate ends in metal1, so both of its ends lie at the bottom: `rs` rises to its riser in metal4, and the other end and both dummies are strapped to the p-tap ring.

`signoff run signoff/opamp.toml` finds no DRC violation in the bias block in Magic or in KLayout's deck, reports 52 devices and 6 ports matched in LVS, and measures 4864.6 um2. The pull-up ms1 sets the width. `make checks` passes it: the core's mn2, the boost units, mp3, mp4 and the replica each lie 0.000 um from the centroid of their finger size, the 10 rows hold 20 dummies, and both rings are closed.

## Headroom

`benches/opamp/cascode_op.sp` prints vds less vdsat of every first-stage device at the operating point of the loop-gain bench, on the schematic, because extraction renumbers the devices. `python -m alglayoutkit.sizing.headroom` reads its runs, prints the table and fails unless the NMOS cascodes m3 and m4 keep at least 50 mV over vdsat at every corner. `tests/test_headroom.py` runs the bench through both configurations, so the 11 op-amp corners and the three crossing corners that they do not share are held in CI.

| corner | m1 | m2 | m3 | m4 | m5 | m6 | m7 | m8 |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 186 | 186 | 156 | 171 | 287 | 287 | 575 | 560 |
| tt_0 | 230 | 231 | 99 | 114 | 269 | 269 | 651 | 636 |
| tt_85 | 92 | 92 | 276 | 293 | 324 | 324 | 416 | 400 |
| ss_0 | 263 | 263 | 76 | 86 | 260 | 260 | 671 | 661 |
| ss_85 | 124 | 124 | 256 | 267 | 322 | 322 | 429 | 418 |
| ff_0 | 199 | 199 | 120 | 140 | 281 | 281 | 628 | 608 |
| ff_85 | 61 | 61 | 293 | 315 | 332 | 331 | 397 | 375 |
| sf_0 | 161 | 161 | 105 | 109 | 261 | 261 | 698 | 695 |
| sf_85 | 23 | 23 | 282 | 288 | 315 | 315 | 465 | 460 |
| fs_0 | 298 | 299 | 95 | 121 | 277 | 277 | 603 | 577 |
| fs_85 | 161 | 161 | 271 | 298 | 333 | 333 | 367 | 340 |
| ff_85_lowvdd | 51 | 51 | 124 | 145 | 315 | 314 | 415 | 394 |
| ss_27_fastpassives | 231 | 231 | 101 | 107 | 321 | 321 | 548 | 542 |
| ff_27_slowpassives | 139 | 140 | 210 | 234 | 262 | 262 | 592 | 568 |

All figures are in mV, from `python -m alglayoutkit.sizing.headroom` on the runs of `signoff sim signoff/opamp.toml cascode_op --schematic` and the same for `signoff/opamp_crossings.toml`, made at commit 217f3b5, on the netlist of drawn fingers. The least is m3 at ss_0, 76 mV. Before the mirror went to 32 / 2 um, m3 read -10 mV at ss_0 and about 0 mV at tt_0, sf_0 and fs_0. With the schematic's single devices of commit ca16676 the least was 64 mV, also m3 at ss_0.

The stack from `d1` down to the tail node holds about 0.45 V at the corners at 1.8 V, and its split between the cascode and the pair moves with temperature. `vcn` comes from two stacked NMOS diodes and falls by about 130 mV from 0 to 85 C, while `d1` rises, so the cascodes are tightest cold and the input pair hot. The pair keeps only 23 mV over vdsat at sf_85 and 51 mV at ff_85_lowvdd. No row is missed there (the DC gain reads 98.8 dB at sf_85), and a lower `vcn` would take that margin from the pair, so `vcn` is left where it was.

## Reset, power-up and supply rejection

`benches/opamp/reset.sp` runs A1 as the correlated double sampler holds it, with C2 from C1 and ideal capacitors of C1, Ct, C2 and C3. After a first reset and a transfer that takes the output to 1.4 V or 0.4 V, the reset starts at 2 us: our `tgate` closes across C2, C1's bottom plate returns to `vcm`, and for the 50 ns of phi3 two `tgate`s in parallel precharge `vcds` to `vcm` while one more holds `o1` at `vrep`. The residual is the output 250 ns after the reset starts against its value at 3.5 us, and `reset_residual_mv` is the larger of the two in magnitude. In an earlier run with a 15.6 kohm nulling resistor, one switch on `vcds` left 0.97 mV at ss_0, where its 6.9 kohm charges 2.7 pF too slowly for 50 ns, and two left 0.40 mV, so the channel will want the double switch there. Without the precharge (the switches' gates tied low) the falling output kept 2.9 mV at tt_27 on the schematic, against 0.005 mV with it, which `tests/test_bias.py` holds.

`benches/opamp/powerup.sp` reads the bias current in three starts against its operating-point value. Twice `vdd` ramps from 0 V, in 1 us and in 1 ms, with every node at 0 V, and the current is read 20 us after the ramp. From 0 V the PMOS gates start low and the core starts by itself, so these two cannot show the start-up's need. In the third, `vdd` stands at its value and `.ic` holds the core in its zero-current state (`vp` at `vdd`, `vn` at 0 V) for the initial point, and the current is read 10 us after it is let go. `bias_startup_ratio` is the least of the three. The transients use Gear integration, because a current read at one time point rang by up to 6 % under the trapezoidal rule. Every ratio reads 1.0000 at every corner. With ms3 left out of the layout and the netlist (`tests/faults/startup_removed.patch`) the third start reads 6.0e-6 to 9.2e-6 over the corners on the extraction, and the fault is a `[[fault]]` of `signoff/opamp.toml` that the `bias_startup` row catches.

`benches/opamp/psrr.sp` puts an AC signal of 1 on `vdd`, which feeds the op-amp and the bias block, and reads the buffer's output at 1 kHz.

## Supply

`reports/opamp_sizing.md` gives each corner's supply current of the op-amp and of the whole bias block, one op-amp's share, and an estimate of the channel. The loop-gain bench prints the op-amp's current, the bias block's with A1's bias current in it, that bias current, and what the block draws more with its boost on. The channel is two op-amps, the bias block with A2's bias current added and the boost for the 5 % of the cycle that phi3 takes, the extracted trim DAC's worst code at ff_85, 4.08 uA ([trimdac.md](trimdac.md)), and 14 switches at the 221 nA that the extracted `tgate` draws from its clock inverters at ff_85 ([tgate.md](tgate.md)).

| item at ff_85 | before the third reading's repairs (uA) | now (uA) |
|---|---|---|
| two op-amps | 65.2 | 64.3 |
| bias block with both bias currents and the boost | 9.0 | 5.5 |
| DAC, worst code | 3.8 | 4.1 |
| clock inverters of 14 switches | 1.0 | 3.1 |
| channel | 79.0 | 77.0 |

The first column is from the sizing report of commit 0f44ba9 (the run at e51b6a7), where the DAC stood at the Budgets section's 3.8 uA, and the second from the report regenerated from the run at 7b90717, with the op-amp, the bias block, the switch and the trim DAC extracted. Four changes took 4.4 uA out of the op-amps and the bias block at ff_85. On the schematic of commit ca16676, before the layout, the unity-gain frequency at ss_0 went from 4.57 to 4.81 MHz with them and the least phase margin from 58.9 to 63.3 degrees:

- the cascode-bias branches carry an eighth of the unit current instead of a quarter (0.7 uA for two op-amps);
- the bias core runs at a quarter of the op-amps' current, with each output four repeats of the core's PMOS (2.2 uA);
- the replica's standing copy carries a quarter of the unit current instead of all of it, and its reference a quarter instead of half (1.4 uA together);
- the resistor was set to 60 um, which gives the op-amp 0.80 uA of bias current at ss_0 against 0.81 uA before. The mirror's change alone raised the unity-gain frequency at ss_0.

Since then the bias block's layout took the boost from fifteen units to twelve and its start-up pull-up from five devices to one, which nearly cancel at ff_85 (0.2 uA less in the boost, 0.16 uA more in the pull-up). The clock current was counted at 1 uA before it was measured. At ff_85 nearly half of the 221 nA is leakage of the inverters' off devices, which does not fall with the clock rate. `tests/test_opamp_sizing.py` holds the estimate at ff_85 under 77 uA. It reads 76.96 uA, 0.04 uA under, since the measured DAC took 0.28 uA more than the plan's figure, and the channel's own supply bench decides.

## Comparisons

| figure | sizing or hand figure | simulation | test |
|---|---|---|---|
| input noise at 10 Hz, 1 kHz, 100 kHz | 1699, 239, 48.6 nV/rtHz | 1654, 233, 47.9 nV/rtHz (`.noise`, tt_27) | within 25 % |
| DC gain, each device at its drain voltage from `benches/opamp/opamp_op.sp` | 114.1 dB | 115.7 dB (loop gain, tt_27) | within 4 dB |
| offset sigma | 1.16 mV | 1.16 mV over 40 samples | within 35 % |
| reset with and without the precharge | | 0.005 and 2.9 mV, falling, tt_27 | the bare case over 2 mV and at least 20 times worse |

The sizing's own DC gain (120.7 dB) takes every device at 0.6 V and reads 5 dB high, because the pair, the NMOS cascodes and the PMOS mirror sit at 0.2 to 0.3 V, where gm/gds is two to eight times lower. The hand figure of the test reads each device's drain voltage from the operating point instead, and leaves out the cascodes' body transconductance.
