# Phase generator

`rtl/phasegen.v` makes the channel's six phases from the 80 MHz master clock. It counts the clock in a period of 80 ticks of 12.5 ns (1 us), and every output is a flip-flop decoded from the next count, so no phase glitches. A synchronous reset parks the count in tick 79, and the first clock edge after reset starts phi2 at tick 0.

| output | high in ticks | ticks | use |
|---|---|---|---|
| `phi2` | 0 to 55 | 56 | transfer |
| `phi2e` | 0 to 54 | 55 | summing-node switches of the transfer |
| `phi3` | 57 to 60 | 4 | start of the reset, precharge |
| `rst` | 57 to 76 | 20 | A1's reset switch and the Cr dump |
| `phi1` | 62 to 77 | 16 | A1 settles in unity gain |
| `phi1e` | 62 to 76 | 15 | releases X |

Ticks 56, 61, 78 and 79 are gaps. Between phases that must not overlap, the shortest distance is one tick (phi2 to phi3 and to `rst`, phi3 to phi1 and to phi1e).

A deck that runs the generator must keep its longest time step well under the clock's half period of 6.25 ns. At a 10 ns step the d_osc's edges reached the model unevenly and the phases slipped by about 9 ticks in 20 us (`reports/cpu.md`, Rate study before the channel cell). The channel benches therefore take the phases from a d_source vector of the generator's outputs and check every edge of every period (`doc/channel.md`).

## Gap bench

`benches/channel/gap.sp` runs the generator in ngspice through d_cosim. A d_osc makes the 80 MHz clock in the digital domain, and the reset reaches the model through an adc_bridge and is released at 30 ns. A dac_bridge turns each phase into a 0 to `vdd` signal with 0.3 ns edges, about what a clock buffer gives after a few tens of um of wire, and drives the `phi` input of one `tgate` per phase. Each switch has `a` and `b` tied to `vcm` (0.9 V) through 1 kohm, with 1 pF from each side to `vss`.

The gaps are read on the switch gates after the clock inverters. A switch is on while its s2 (NMOS gate) is above `vdd`/2 or its s1 (PMOS gate) is below `vdd`/2. It turns on at the earlier of the two crossings and off at the later. The gap from a falling phase to a rising one runs from the falling switch's turn-off to the rising switch's next turn-on after the falling one turned on. If the rising switch is already on when the falling one turns on, its last turn-on before then is taken, so an overlap reads negative either way.

The bench takes twelve pairs: phi2 and phi2e before phi3, phi3 before phi1 and phi1e, phi1, phi1e and `rst` before phi2 and phi2e, and phi2 and phi2e before `rst`. The falling phases are read in the second period, from the fall of phi1 at the end of the first. The bench prints each pair as `gap_FALL_RISE_ns` and the least as `gap_ns`, which the row `phase_gap` of `signoff/channel.toml` holds to at least 10 ns. A measure that cannot be made leaves `gap_ns` unprinted, and its error voids the run.

The falling switch turns off when its s2 falls, two inverter delays after its phase, and the rising switch turns on when its s1 falls, one delay after its phase. A one-tick gap is therefore 12.5 ns less about 0.1 ns.

## Results

| corner | least gap, extraction (ns) | least gap, schematic (ns) |
|---|---|---|
| tt_27 | 12.381 | 12.409 |
| ss_85 | 12.371 | 12.406 |
| ff_0 | 12.384 | 12.414 |

The figures are from `signoff sim signoff/channel.toml gap` and the same with `--schematic`, on commit 0de93e6 with uncommitted changes. At every corner the least gap belongs to the one-tick pairs, and every other pair lies 12.5 or 25 ns above it. A corner takes about 14 CPU-seconds on the extraction. A run with a 10 ps largest step in place of 0.1 ns read 12.411 ns at tt_27 on the schematic, 2 ps from the bench.

`tests/test_phase_gap.py` runs the bench at tt_27 on the extraction and checks every pair within 1 ns of its ticks times 12.5 ns, so a tick lost or gained fails. Copies of the deck under `build/cases/` show that a window that never opens or a missing switch leaves the row unmeasured, and that two overlapping pairs read about -187.6 and -262.6 ns.
