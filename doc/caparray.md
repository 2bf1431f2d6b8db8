# Capacitor array

`caparray` places unit capacitors of cap_mim_m3_1 in a grid, with every group arranged point-symmetric about the centre of the core and a full ring of dummy units around it. The signed-off instance `caparray_cds` holds the capacitors of the correlated double sampler: C1 and C2 of 16 units each and Ct of one unit.

## Unit and grid

The unit is drawn by Magic's generator at W = L = 6.92 um. The kit model gives 2 fF/um2 on (W + 0.15 um)(L + 0.15 um), which is 99.97 fF. The core of `caparray_cds` is 5 rows by 7 columns, Ct sits in the centre, and the two spare sites are dummies at the ends of the middle row. With the ring the grid is 7 by 9 sites at a pitch of 10.0 um by 12.02 um, so the cell is 7920 um2.

Rows are listed from the top, with D for a dummy:

    D  D  D  D  D  D  D  D  D
    D  c1 c2 c1 c2 c1 c2 c1 D
    D  c2 c1 c1 c2 c2 c1 c2 D
    D  D  c1 c2 ct c2 c1 D  D
    D  c2 c1 c2 c2 c1 c1 c2 D
    D  c1 c2 c1 c2 c1 c2 c1 D
    D  D  D  D  D  D  D  D  D

Each group is closed under a half turn about the centre, so its centroid lies on the array's centroid on the drawn grid. The placement code fills the pairs of mirrored sites in turn, each with the group that is furthest behind its count, and keeps at most two groups in any column because a column carries two metal5 wires.

## Wiring

Top plates are the summing-node side. Each top plate goes up through via4 to a metal5 wire over its column, and every column wire ends on a metal4 trunk of its group above the ring. Bottom plates leave through the generator's via3 strip on the right of each unit. The strip is carried down on metal4 into the gap below the row and lands on a metal3 bus of its group, and the buses end on metal4 trunks on the left. Every unit has the same strip and via, so every unit carries nearly the same wiring.

Metal3 near a bottom plate must keep 1.2 um from it (capm.2b_a) and metal3 from a MIM cap 1.34 um (capm.11). This sets the gaps between units and is why the vertical pitch grows with the number of buses in the busiest row gap (three, in the middle row).

Dummy units have their top plate shorted to their bottom plate on metal4, so LVS drops them. The ring is joined by metal3 between the units of the top and bottom rows and by metal4 along the side columns, and is tied to `vss`. The inner dummies join the ring through metal3 to their neighbours.

## Ports

| port | plate | net in the channel |
|---|---|---|
| `c1_top`, `c2_top`, `ct_top` | top | X, A1's summing node |
| `c1_bot` | bottom | vin in transfer, vcm in reset |
| `c2_bot` | bottom | vcds, A1's output |
| `ct_bot` | bottom | vdac in transfer, vcm in reset |
| `vss` | dummies | ground |

## Ratio bench

`benches/primitives/caparray.sp` joins the three top plates, as X does in the channel, holds them at AC ground through one sense source, and drives each bottom plate in turn at 100 kHz. The current into X gives each group's capacitance, and `ratio_error_pct` is C1/C2 against the drawn 16/16.

Figures of `signoff run signoff/primitives.toml` in the CI run on a clean clone of commit 56f1c4d, on Magic's extraction:

| corner | C1 (fF) | C2 (fF) | Ct (fF) | ratio_error_pct | limit |
|---|---|---|---|---|---|
| tt_27 | 1688.44 | 1688.85 | 106.34 | -0.024 | +-0.5 |
| ss_85 | 1920.64 | 1921.05 | 120.85 | -0.021 | +-0.5 |
| ff_0 | 1474.49 | 1474.90 | 92.96 | -0.028 | +-0.5 |

On our own netlist at tt_27, C1 and C2 read 16 times the unit value and Ct the unit value, within 0.5 %, which `tests/test_caparray_bench.py` holds against the hand figure. The extraction adds about 81 fF between the plates of each 16-unit group (5 fF a unit) and a few fF of coupling from each bottom plate to the other tops. This lifts C1 and C2 by 5.5 % together and leaves their ratio.

Mismatch is not simulated, because the locked primitive rows carry no samples. The centroid and dummy checks on the built GDS are not built yet and stand in `signoff/pending`.
