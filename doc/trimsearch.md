# Trim search

`rtl/trimsearch.v` finds the DAC code that returns the channel's output to `vcm` at calibration. It is a binary search from the MSB down. At each fall of phi1, when the output is read, it samples the comparator in the bench, whose threshold sits half an LSB above `vcm` so that the search rounds to the nearest code. A bit is cleared when the output lies above the threshold, because a higher code raises the output by `(Ct/C2)(vdac - vcm)`.

| port | direction | meaning |
|---|---|---|
| `phi1` | input | the phase whose fall samples `above` and `start` |
| `start` | input | begins a search at the next fall of phi1, also in the middle of one |
| `above` | input | the comparator: the output lies above its threshold |
| `d[5:0]` | output | the trim code, to the DAC |
| `done` | output | the search has ended and `d` holds its result |

Each trial code is held while the low-pass stage settles (a = 0.5 a cycle): 16 cycles for the MSB, which may follow a full-scale output, and 8 for each other bit. After the last decision the final code is held 6 more cycles and `done` rises, 62 cycles after the edge that saw `start`. The parameter `MSB_CYCLES` (16) exists for the study below, which needs the plan's first search with 8.

## Tests

`rtl/tb_trimsearch.v` runs in `make test` through `tests/test_rtl.py` with Icarus Verilog. Its comparator model says `above` when `d` exceeds a target code, and every target from 0 to 63 must end on itself. Six fixed decision words also run, with the comparator giving the opposite answer at every edge that decides no bit, so a decision at the wrong edge changes the result. The testbench checks `d` after every edge, `done` at exactly edge 62, and restarts in the middle of a search. `tests/faults/search_msb_short.patch` gives the MSB 8 cycles and the testbench must fail on it.

## From a full-scale output

The second plan review found that with 8 cycles for the MSB, a search that starts from an output of 1.4 V decides the MSB with 1.95 mV of the old output left and ends at code 31 when the ideal code is 32.51. `benches/channel/trim_msb.sp` runs the real search through d_cosim with the phase generator in one model (`benches/channel/trim_msb.v`), since two Verilator models in one ngspice process crashed it. Each of two searches drives an extracted `trimdac`, and a first-order model of the low-pass stage (Cr charged to the target between phases and shared with C4 in phi2) takes `vdac` with a baseline of -0.9 mV, from an output held at 1.4 V until the search starts.

| MSB cycles | model's code | model's residual (mV) | d_cosim code | d_cosim residual (mV) |
|---|---|---|---|---|
| 16 | 33 | +0.858 | 33 | +0.850 |
| 8 | 31 | -2.658 | 31 | -2.650 |

The model is `benches/review/trim_msb.py` with an ideal DAC. The d_cosim figures are from `signoff sim signoff/channel.toml trim_msb --corner tt_27` on the extracted DAC, as `tests/test_trim_msb.py` ran it in the CI run on a clean clone of commit 1e14750, and `tests/test_trim_msb.py` holds the codes equal and the residuals within 0.05 LSB of the model. The channel's own benches, `benches/channel/trim.sp` and this third search in `benches/channel/trim_full_scale.sp`, are in `doc/channel.md` (Trim).
