# Second plan review: the runs

Each case of the second review of the plan was checked with the shortest run or calculation that shows it. The decks are in `benches/review/`, and the figures below come from `alglayoutkit.sim.run_bench` on this machine with the kit's combined models (ngspice 45), as `tests/test_review_cases.py` runs them.

## Case 1: Cr dump in phi3

`benches/review/tgate_ron.sp` puts 1 mV across a transmission gate (NMOS and PMOS at L = 0.15 um, gates at the rails).

| gate | corner | at 0.90 V | at 0.96 V |
|---|---|---|---|
| 1 and 2 um | ss_0 | 29.2 kohm | 45.3 kohm |
| 4.5 and 9 um | ss_0 | 3.57 kohm | 8.32 kohm |
| 1 and 2 um | tt_27 | 10.0 kohm | 12.4 kohm |
| 4.5 and 9 um | tt_27 | 1.65 kohm | 2.47 kohm |

`benches/review/cr_dump.sp` starts Cr (1 pF) at 0.5 V across its plates and dumps both plates to vcm through one 4.5 and 9 um gate each.

| corner | left after 50 ns | left after 250 ns |
|---|---|---|
| ss_0 | 0.088 % | below 1e-6 % |
| tt_27 | 2e-5 % | below 1e-6 % |

The last part of the dump settles with both plates near vcm, where each gate reads 3.57 kohm at ss_0. The analytic figure exp(-50 ns / (2 x 3.57 kohm x 1 pF)) is 0.090 %, against 0.088 % simulated. The case assumed 10 kohm a gate, the figure near 0.96 V, and so read 8 %. The charge left raises the gain by about 0.09 %, inside the 1 % row. Keeping the dump switches closed for all of `rst` (250 ns) leaves nothing, and the channel is to do that.

## Case 2: A1's slew

From the budget's numbers, 6 uA into Cc = 1.5 pF is 4.0 V/us, and the 16 uA sink into 2.7 pF plus Cc is 3.8 V/us, both under the 5 V/us of the reset budget. The residual at ss_0 needs the op-amp, which is not built.

## Case 3: the MSB decision after a large input

`python3 benches/review/trim_msb.py` models the low-pass stage as a pole of 0.5 a cycle, the output as `vin + (Ct/C2)(vdac - vcm)` with an ideal 6-bit ladder across 1.8 V, and the search of the plan with its threshold half an LSB above vcm. The baseline is -0.9 mV (ideal code 32.51).

| output before the search | MSB cycles | code | residual |
|---|---|---|---|
| 1.4 V | 8 | 31 | -2.658 mV |
| 1.4 V | 16 | 33 | +0.858 mV |
| 1.8 V | 8 | 31 | -2.658 mV |
| 1.8 V | 16 | 33 | +0.858 mV |
| 0.9 V | 8 | 33 | +0.858 mV |

## Cases 4 and 5

Case 4 holds on reading the bench list of the plan, where no bench ramps vdd. Case 5 holds by charge balance at Y. In the transfer phase C3's top plate moves from vcm to vcm + Vos2 and Cr, empty after its dump, takes `Cr (vcm + Vos2 - vout)`. With C4's charge steady, `C3 (Vos2 - dvcds) + Cr (vcm + Vos2 - vout) = 0`, so with C3 = Cr the output is `vcm - dvcds + 2 Vos2`, which is `vin + 2 Vos2`. Neither the bias nor A2 is built, so both stand in `signoff/pending`.
