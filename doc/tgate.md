# Transmission-gate switch

`tgate` is the switch of the channel. An NMOS and a PMOS switch of two fingers each sit between `a` and `b`. Each side of each switch holds a dummy transistor of half the switch's width, with its source and drain shorted to that side, and three clock inverters make every drive the switch needs from the one phase input `phi`. The switch is closed while `phi` is high.

| port | meaning |
|---|---|
| `a`, `b` | the two sides of the switch, on metal2 |
| `phi` | phase input, high to close the switch, on metal1 |
| `vdd`, `vss` | supply and ground, on the n-tap and p-tap rails (metal1) |

## Devices

| devices | kind | W / L (um) | drain, gate, source | body |
|---|---|---|---|---|
| `switch_n0`, `switch_n1` | nfet_01v8 | 3 / 0.15 each | b, s2, a | vss |
| `switch_p0`, `switch_p1` | pfet_01v8 | 6 / 0.15 each | b, s1, a | vdd |
| `dummy_na`, `dummy_nb` | nfet_01v8 | 3 / 0.15 | a or b shorted, s3 | vss |
| `dummy_pa`, `dummy_pb` | pfet_01v8 | 6 / 0.15 | a or b shorted, s2 | vdd |
| `inv1`, `inv2`, `inv3` | nfet and pfet | 1 and 2 / 0.15 | phi to s1, s1 to s2, s2 to s3 | vss, vdd |

When the switch opens, each switch channel leaves about half its charge on each side. A dummy of half the width that turns on at the same moment takes that charge back, and its two overlap capacitances cancel the switch's overlap on that side. The dummy must not turn on before its switch has turned off, or the charge it takes is refilled from the source while the switch still conducts. With one inverter the NMOS or the PMOS pair always has its dummy edge first, so the chain has three: s1 (the inverse of `phi`) opens the PMOS switch, s2 opens the NMOS switch and one inverter delay later turns on the PMOS dummies, and s3 turns on the NMOS dummies one delay after s2. Every edge the switch sees comes from a local inverter, so the edge of the incoming phase matters little.

The switch is sized for the switches of the channel that work near `vcm`. The design review (finding 6) measured a gate of W = 1 and 2 um at 45 kohm at ss_0 near 0.96 V. The on-resistance of a transmission gate peaks near the middle of the supply, where both devices are weakest, and at ss_0 that peak is steep. A gate of 4.5 and 9 um reads 8.32 kohm at 0.96 V at ss_0 (`reports/review2.md`), too close to the 10 kohm row for the peak of a sweep, so the switch is 6 and 12 um, six times the review's gate.

## Results

The rows are those of `signoff/primitives.limits.toml`, read on the extracted netlist. The three corners of the primitives configuration come from `signoff run signoff/primitives.toml` at commit ea123de. The crossing corners come from the same bench through the configuration that `tests/test_tgate_bench.py` writes with `signoff/primitives_crossings.limits.toml` (the `make test` run at ea123de), because `signoff/primitives_crossings.toml` is not built yet.

| corner | largest on-resistance (ohm) | most negative step (mV) | most positive step (mV) |
|---|---|---|---|
| tt_27 | 1908 | -0.329 | +0.117 |
| ss_85 | 1691 | -0.306 | +0.098 |
| ff_0 | 1447 | -0.348 | +0.104 |
| ss_0 | 6879 | -0.368 | +0.152 |
| ff_85_lowvdd | 1247 | -0.559 | +0.037 |
| ss_27_fastpassives | 3825 | -0.336 | +0.141 |
| ff_27_slowpassives | 1043 | -0.392 | +0.064 |

The limits are 10 kohm and +-1 mV. The cell is 149.94 um2.

## Bench

`benches/primitives/tgate.sp` instantiates the cell with a 1 pF hold capacitor on `b`.

- The on-resistance is swept with 1 uA forced into `b` and `a` stepped from 0 to 1.8 V in 10 mV, with the switch closed. The bench prints the largest value as `ron_max_ohm` and the value at 0.9 V as `ron_vcm_ohm`.
- The step is read with `a` held by an ideal source at 0.4 to 1.4 V in 0.1 V steps. `phi` falls at 20 ns with a 1 ns edge, and the step is `v(b)` at 59 ns less `v(b)` at 19 ns. The most positive and the most negative step both print as `injection_mv`, so the row holds both. `step_040_mv`, `step_090_mv` and `step_140_mv` are the steps at 0.4, 0.9 and 1.4 V.

Three more decks are listed in the configuration for the tests only, and no row reads them. The clock current deck has a section of its own below. `tgate_op.sp` prints each switch finger's gds at 0.9 V on the schematic. `tgate_noise.sp` runs `.noise` on the closed switch holding 1 pF at 0.9 V, from 1 kHz to 1 THz, and prints the integrated variance and the density at 1 kHz, with the variance of an ideal 1282 ohm resistor on 1 pF as a reference. It runs without KLU, because ngspice 45 refuses a noise analysis under that option.

## Comparisons

Each figure was compared once with a calculation or a second simulation, all at tt_27 in the `make test` run at ea123de.

| figure | bench | compared with | agreement |
|---|---|---|---|
| on-resistance at 0.9 V, schematic | 1282.1 ohm | 1 / (sum of the four fingers' gds from the kit), 1274.4 ohm | within 3 % (test) |
| step without the four dummies, schematic | -3.618 mV at 0.4 V, +2.998 mV at 1.4 V | the cell with dummies, -0.30 to +0.12 mV | the bare switch is more than 3 times worse (test), negative where the NMOS dominates and positive where the PMOS does |
| noise variance on 1 pF, extraction | 3.33e-9 V2 | the 1 kHz density over 4 Ron C | within 5 % (test) |
| noise variance on 1 pF, extraction | 3.33e-9 V2 | kT/C, 4.14e-9 V2 | 0.80, outside the 10 % of the test, listed as `tests:tgate_ktc` |

The kit's gm was the first choice for the hand figure, but at zero drain voltage a switch has no gm, and the saturation gm of a 0.15 um device is not its triode conductance. So the hand figure uses the kit's gds of each finger at the bench's own bias.

The kT/C shortfall is in the kit's noise model, not in the capacitance: the density at 1 kHz is 82 % of 4kT Ron, and the variance follows the density. The models use `tnoimod = 1`, whose channel noise at zero drain voltage falls short of the 4kT gds that a resistor in equilibrium gives. An ideal resistor of 1282 ohm on 1 pF gives kT/C within 1 % in the same deck (a test). The noise study must size its trnoise sources knowing this, and the test stays as an expected failure until it does.

## Clock current

`benches/primitives/tgate_clock.sp` measures what the three clock inverters draw from `vdd`. It holds `a` and `b` at 0.9 V and drives `phi` from 0 to 1.8 V at 1 MHz with 1 ns edges. `clock_na` is the supply current averaged over three whole periods after the first. `leakage_na` is the mean of the current late in the high and in the low half period, when nothing switches, and the switched current is the difference. `tests/test_tgate_clock.py` runs the deck on the extraction, at tt_27 through `signoff/primitives.toml` and at ff_85 through `build/cases/tgate_clock.toml`, which the test writes with `signoff/opamp.limits.toml`.

| corner | supply current per switch (nA) | leakage (nA) | switched (nA) | 14 switches (uA) |
|---|---|---|---|---|
| tt_27 | 104.2 | 0.6 | 103.5 | 1.46 |
| ff_85 | 221.0 | 99.8 | 121.2 | 3.09 |

The figures come from `.venv/bin/python -m pytest -q tests/test_tgate_clock.py` on the work tree over commit e0fbf93, with the deck and the test as committed in ca16676. No other corner was run, and no channel of 14 switches was simulated. The last column is the per-switch figure times 14.

At ff_85 nearly half the current is leakage. The bench reads 133 nA with `phi` high, through the off transistors of `inv1` and `inv3`, and 67 nA with `phi` low, through that of `inv2` alone. This part does not fall with the clock rate.

The design review's third reading counted 2.2 uA for the channel's clock inverters at ff_85 (finding 1), less than the table gives.

The hand figure counts every gate on s1, s2 and s3, which is the PMOS switch and `inv2` on s1, the NMOS switch, the PMOS dummies and `inv3` on s2, and the NMOS dummies on s3.

| part | capacitance (fF) |
|---|---|
| 6.3 um2 of gate at 8.4 fF/um2, the 41 A oxide | 52.9 |
| gate overlap, the model card's cgso and cgdo | 9.8 |
| the three inverters' drain junctions at zero bias | 5.6 |
| total | 68.3 |

At 1.8 V and 1 MHz this is 122.8 nA. The switched current is 0.84 of it at tt_27 and 0.99 at ff_85, and the test allows 30 %. A second test checks that the hand count holds every gate on those three nets, in the schematic and in the extraction, because a count without s3 would still pass the tolerance.

The agreement at tt_27 is partly a cancellation. The switch and dummy gates see less than the full oxide, since their channels sit at 0.9 V and form only near the top of the swing, while the extracted wiring adds capacitance the hand figure leaves out. On the schematic, with neither wiring nor drain areas, the bench switches 70.5 nA at tt_27 and 89.8 nA at ff_85 (`signoff sim signoff/primitives.toml tgate_clock --schematic --corner tt_27` and `signoff sim build/cases/tgate_clock.toml tgate_clock --schematic --corner ff_85`, run outside the tests on the same work tree).

## Layout

The NMOS devices form the bottom row and the PMOS devices the top row, in one n-well. From the left, each row holds the dummy on `a`, the two switch fingers and the dummy on `b`, and then the three inverters from `inv3` outward, so every clock track runs only as far as it must. Every device is one finger from Magic's generator without a guard ring, gate contacted on one end. The switch gates face the space between the rows, where the two middle metal1 tracks carry s2 and s1, and the dummy gates face outward, where their pads sit on the outer tracks (s3 under the NMOS row, s2 over the PMOS row). `a` and `b` each run on a metal2 track across both rows and rise at the left and right side, where they are labelled. A p-tap rail along the bottom and an n-tap rail along the top tie the bodies and carry `vss` and `vdd`. The inverters' gates are local interconnect between their two pads, with a contact where a gate meets its input track, and their sources reach the rails on local interconnect under the clock tracks.

Magic wants the metal1 around every via in the cell itself, because the via is wider than the generator's stripe, so a via-wide piece of stripe is drawn around each one. The generator's gate pad alone is under the metal1 minimum area, so the inverters' pads are widened.

## Dummy check

`make check-dummies` judges the switch from Magic's flat extraction of the built GDS. A switch finger is a transistor whose source and drain are on two different nets, neither of them a body net. All fingers of one kind must share one gate and join the same two nets, and both nets must be ports. Each of those sides must hold shorted dummies of that kind whose widths add up to half the switch's, within 1 %, of the switch's length, and gated by an inverter whose input is the switch's gate. A shorted transistor on no side of a switch is a fault too. Deleting `dummy_nb` (`tests/cases/tgate_no_dummy_b.tcl`) fails the check with "no nfet dummy on side b".
