# Primitives at the crossings

`make crossings` runs `signoff run signoff/primitives_crossings.toml`, which holds the primitives' rows at the corners of `signoff/primitives_crossings.limits.toml`: typical, slow and cold, fast and hot at 1.62 V, and the passives against the transistors. It lists only the cells the rows measure (`caparray_cds`, `caparray_lp`, `tgate`, `mirror_n` and `mirror_p`), because DRC, LVS and the faults are the primitives configuration's. The run below ended on SIGNOFF PASS, with DRC, LVS, extraction and every row passed on the extracted netlists.

The run was made on the working tree of commit feb582b with the crossings configuration, the two capacitor benches biased at half the supply and `caparray_lp`'s own rows added, all as committed next.

| corner | mirror error (%) | C1 / C2 (%) | C3 / Cr (%) | C4 / Cr (%) | tgate largest Ron (ohm) | tgate step (mV) |
|---|---|---|---|---|---|---|
| tt_27 | -0.130 to +0.198 | -0.024 | +0.036 | +0.101 | 1908 | -0.329 to +0.117 |
| ss_0 | -0.147 to +0.193 | -0.021 | +0.031 | +0.089 | 6879 | -0.368 to +0.152 |
| ff_85_lowvdd | -0.633 to +0.202 | -0.028 | +0.041 | +0.115 | 1247 | -0.559 to +0.037 |
| ss_27_fastpassives | -0.138 to +0.183 | -0.028 | +0.041 | +0.115 | 3825 | -0.336 to +0.141 |
| ff_27_slowpassives | -0.122 to +0.214 | -0.021 | +0.031 | +0.089 | 1043 | -0.392 to +0.064 |

| row | limit | worst | where |
|---|---|---|---|
| `mirror_ratio` | +-1 % | -0.633 % | ff_85_lowvdd |
| `caparray_ratio` | +-0.5 % | -0.028 % | ff_85_lowvdd |
| `caparray_lp_c3_ratio` (ours) | +-0.5 % | +0.041 % | ff_85_lowvdd |
| `caparray_lp_c4_ratio` (ours) | +-0.5 % | +0.115 % | ff_85_lowvdd |
| `tgate_ron` | 10 kohm | 6879 ohm | ss_0 |
| `tgate_injection` | +-1 mV | -0.559 mV | ff_85_lowvdd |

The mirror's worst point is the PMOS mirror at 1.62 V with its output at 1.3 V, where it has 0.32 V of headroom. The switch's largest on-resistance is at ss_0 near the middle of the supply, and its largest step is at ff_85_lowvdd, where the NMOS side dominates. The capacitor ratios follow the cap corner alone, so the two corners with high and the two with low capacitors read alike. No row was missed, so nothing from this run stands in `signoff/pending`. Mismatch was not simulated.

## Op-amp at the crossings

`make crossings` also runs `signoff run signoff/opamp_crossings.toml`, which holds the op-amp's locked rows and our own rows of `signoff/opamp.toml` at the crossing corners of `signoff/opamp_crossings.limits.toml`, on the extracted op-amp, bias block and switch. DRC, LVS and the planted faults are the op-amp configuration's. The run at commit 3a27f1f ended on SIGNOFF PASS, and the figures below are from it.

| corner | DC gain (dB) | phase margin (deg) | PSRR at 1 kHz (dB) | reset residual (mV) | start-up ratio | replica (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 115.6 | 66.0 | 76.3 | -0.013 | 1.0000 | 26.8 |
| ss_0 | 112.7 | 70.8 | 74.0 | -0.496 | 1.0000 | 25.8 |
| ff_85_lowvdd | 100.4 | 60.2 | 75.8 | 0.012 | 1.0000 | 31.4 |
| ss_27_fastpassives | 113.4 | 59.7 | 78.5 | 0.013 | 1.0000 | 27.4 |
| ff_27_slowpassives | 115.6 | 71.7 | 74.4 | -0.763 | 1.0000 | 26.4 |

Every row holds, the stretch row `psrr` included. The least phase margin is at ss_27_fastpassives, and the largest reset residual at ff_27_slowpassives. With the mirror at 16 / 4 um the stretch row read 41.8 dB at ff_85_lowvdd, where the PMOS mirror's gate node `d1` left the reference cascode m3 close to the edge of saturation. The 32 / 2 um mirror stands about 100 mV lower in source-gate voltage, and m3 keeps 124 mV over vdsat there on the schematic ([doc/opamp.md](../doc/opamp.md), Headroom). Mismatch was not simulated at the crossings.
