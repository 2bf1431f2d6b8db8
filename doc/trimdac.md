# Trim DAC

The trim DAC sets the voltage `vdac` that Ct's bottom plate takes in the transfer phase, and so nulls the sensor's baseline at the output by `(Ct/C2)(vdac - vcm)`. It is a 6-bit R-2R ladder across the supply, built from the 500 kohm res_xhigh_po units of `resarray` (two 79.25 um segments of 0.69 um each). Leg k is two units in series from ladder node k to its switch, which ties it to `vdd` when `d<k>` is high and to `vss` when it is low, so `vdac = vdd * code / 64` for an ideal ladder. Five single units join the nodes, and a termination of two units runs from node 0 to `vss` through an NMOS of the leg switches' size with its gate tied high, the path that every low leg sees. The termination's PMOS half would be off at every code, so it is not drawn. The output is the MSB's node.

| port | meaning |
|---|---|
| `vdd`, `vss` | supply and ground, also the ladder's references |
| `d0` to `d5` | code, `d5` the MSB, CMOS levels |
| `vdac` | output, about 500 kohm at every code |

Each leg's switch is an inverter (4 / 0.15 um NMOS and PMOS) driven by a buffer inverter (3 / 0.15 um) from its code bit. The switches' on-resistance is a few hundred ohm against the 1 Mohm of a leg, and it moves no code by more than a hundredth of an LSB at tt_27 (0.0096 LSB of DNL on the schematic).

## Layout

`DacFloorplan` in `alglayoutkit/blocks/trimdac.py` draws the units as one `resarray` row with a dummy unit at each end and its own p-tap ring, in the order

    s0 s1 ta l0a l1a l2a l3a l4a l5a s2 l5b l4b l3b l2b l1b l0b tb s3 s4

so that every 2R leg and the termination have their centroid at the middle of the row, the MSB's innermost. Each unit's two ends lie at the bottom of the row. They come down in metal2 to a metal4 track of their net under the row, and the tracks of the switch outputs run on to the risers of the switch rows below: the buffers and the leg switches in an NMOS group and a PMOS group on one riser column, as in the op-amp, with a dummy at both ends of every row. The whole sits in a p-tap ring on `vss` and an n-well ring on `vdd`. `vdac` is labelled on its metal4 track.

`signoff run signoff/channel.toml` finds no DRC violation in Magic or in KLayout's deck, matches 67 devices and 9 ports in LVS, and measures 10895 um2 against the plan's 6500 um2. The riser column stands right of the units so that no riser crosses their stubs, which widens the cell.

## DNL bench

`benches/trimdac/dnl.sp` steps through all 64 codes at their operating points and writes `vdac`, the supply current and the output resistance (from 1 nA more into `vdac`) to `dnl.dat`. `benches/trimdac/dnl.py` reads it and prints the largest DNL magnitude (`dnl_lsb`, with the upper code of that step as `dnl_code`), the largest INL against the endpoint line, the endpoint LSB in mV, the worst-code supply current and the largest output resistance with its code. It fails on a table that misses a code, holds one out of order or cannot be read. At the code of the largest output resistance, the deck then swings a 100 fF Ct between `vcm` in phi1 and `vdac` in phi2 (700 ns) at 1 MHz through two `tgate`s, and `ct_left_mv` is `vdac` at the end of phi2 against its static value.

| corner | DNL (LSB) | INL (LSB) | LSB (mV) | worst-code supply (uA) | output resistance (kohm) | left on Ct (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 0.0095 | 0.0057 | 28.124 | 2.80 | 500.0 | 1.94 |
| ff_85 | 0.124 | 0.280 | 27.981 | 4.08 | 425.0 | 0.44 |

Both rows are from `signoff sim` of the bench on the extraction, at tt_27 through `signoff/channel.toml` and at ff_85 through a configuration under `build/cases/` that includes `signoff/opamp.limits.toml`, on the work tree over commit 0eeb346, as committed next. `signoff run signoff/channel.toml` holds the two DNL stretch rows at tt_27, ss_85 and ff_0, at most 0.0098 LSB, and over 10 mismatch samples at tt_27 at most 0.18 LSB. The charge left on Ct is drawn from the ladder every cycle. At 1.94 mV on `vdac` it moves the output by a sixteenth of that, about 0.12 mV, and the ladder's distributed capacitance (each unit's poly over the substrate) sets it, since the 500 kohm alone would charge 100 fF with a time constant of 50 ns.

The worst-code supply current at ff_85, 4.08 uA, stands in the supply table of `reports/opamp_sizing.md` in place of the Budgets section's 3.8 uA.

## Comparisons

| figure | hand or kit figure | simulation | test |
|---|---|---|---|
| DNL with the MSB leg's first unit 10 % long | 1.537 LSB at code 32, from the nodal equations of the ideal ladder with that leg at 2.1 units | 1.536 LSB more than the nominal ladder, at code 32 (schematic, tt_27) | within 20 % |
| sigma of the DNL at code 32 over mismatch | 0.125 LSB, from the kit's body mismatch of 4.64 % um over sqrt(w l) for each segment (0.44 % a unit) through the ladder's sensitivities | 0.101 LSB over the 10 samples on the extraction, tt_27 | ratio within 0.6 to 1.6 |

`tests/test_trimdac.py` also holds the post script's arithmetic with a step just inside and just past 0.5 LSB, unequal steps in both orders, a non-monotonic code and missing or garbled tables.

Our own checks read the DAC's extraction (`alglayoutkit/checks/resistors.py` for its resistor segments):

| check | on the DAC |
|---|---|
| `make check-centroid` | each resistor of more than one unit (the six 2R legs and the termination, four segments each, joined where a net meets two segment ends and no other device or port) lies within 0.05 um of the centroid of all live segments of its length; the series units, one unit each, count in that centroid but have none of their own to place |
| `make check-dummies` | the resistor row has a dummy segment with both ends on its substrate net at each end, and no other shorted segment; every switch row has a dummy tied to its body at each end |
| `make check-rings` | the p-tap and n-well rings are closed |

The leg switches and buffers are single fingers, so check-centroid has no transistor of its own to place in them. `tests/test_check_resistors.py` runs both checks on the built DAC and on a variant without its right dummy unit (`tests/cases/trimdac_no_end_dummy.tcl`), which fails check-dummies; a leg moved off the middle reads 3.510 um, 1.5 unit pitches of 2.34 um by hand. `tests/faults/dac_leg_off_centre.patch` swaps the LSB leg's second unit with the last series unit, and `signoff run signoff/channel.toml` requires `make check-centroid` to fail on it. The same resistor-row dummy check runs on `resarray` and on the bias block's resistor.
