# Capacitor array

`caparray` places unit capacitors of cap_mim_m3_1 in a grid, with every group arranged point-symmetric about the centre of the core and a full ring of dummy units around it. Two instances are built. `caparray_cds` holds the capacitors of the correlated double sampler: C1 and C2 of 16 units each and Ct of one unit. `caparray_lp` holds those of the low-pass stage: C3, Cr and C4 of 10 units each.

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

The core of `caparray_lp` is 5 rows by 6 columns and holds no spare site. With the ring it is 7 by 8 sites at the same pitch, 7068 um2:

    D  D  D  D  D  D  D  D
    D  c4 cr c3 c4 cr c3 D
    D  c4 cr c3 c4 cr c3 D
    D  c3 cr c4 c4 cr c3 D
    D  c3 cr c4 c3 cr c4 D
    D  c3 cr c4 c3 cr c4 D
    D  D  D  D  D  D  D  D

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
| `c3_top` | top | vcm in reset, Y in transfer |
| `c3_bot` | bottom | vcds |
| `cr_top`, `cr_bot` | both | vcm in reset, across C4 in transfer |
| `c4_top` | top | Y, A2's summing node |
| `c4_bot` | bottom | vout, A2's output |
| `vss` | dummies | ground |

## Ratio benches

`benches/primitives/caparray.sp` joins the three top plates of `caparray_cds`, as X does in the channel, holds them at AC ground through one sense source, and drives each bottom plate in turn at 100 kHz. Both plates sit at half the supply, the channel's common mode, and the kit's MIM model gave the same ratios there as at 0 V. The current into X gives each group's capacitance, and `ratio_error_pct` is C1/C2 against the drawn 16/16. `benches/primitives/caparray_lp.sp` does the same for `caparray_lp`, whose three top plates meet Y in the transfer phase, and prints C3/Cr and C4/Cr against the drawn 10/10. The locked row `caparray_ratio` reads the first bench. The two rows of our own, `caparray_lp_c3_ratio` and `caparray_lp_c4_ratio`, hold the second to the same limit.

Figures on Magic's extraction at commit 914b1ca. The ratios are those of `signoff run signoff/primitives.toml` in the CI run on a clean clone, and the capacitances those that `signoff sim signoff/primitives.toml caparray` and `caparray_lp` printed on the same commit:

| corner | C1 (fF) | C2 (fF) | Ct (fF) | C1/C2 error | C3 (fF) | Cr (fF) | C4 (fF) | C3/Cr error | C4/Cr error | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1688.4 | 1688.8 | 106.34 | -0.024 % | 1054.9 | 1054.5 | 1055.6 | +0.036 % | +0.101 % | +-0.5 % |
| ss_85 | 1920.6 | 1921.0 | 120.85 | -0.021 % | 1200.0 | 1199.7 | 1200.7 | +0.031 % | +0.089 % | +-0.5 % |
| ff_0 | 1474.5 | 1474.9 | 92.96 | -0.028 % | 921.21 | 920.83 | 921.89 | +0.041 % | +0.115 % | +-0.5 % |

On our own netlists at tt_27 every group reads its count of units times the unit value within 0.5 %, which `tests/test_caparray_bench.py` holds against the hand figure through `signoff sim --schematic`. The extraction adds about 5 fF a unit between the plates of each group and a few fF of coupling from each bottom plate to the other tops. This lifts every group by about 5.5 % together and leaves the ratios. C4 sits 0.1 % above Cr because its wiring is a little longer.

Mismatch is not simulated, because the locked primitive rows carry no samples.

## Layout checks

Extraction and LVS cannot see where a unit sits, and LVS drops a shorted dummy whatever net it is on. Two checks of our own read the built GDS instead. `make checks` runs both on every cell that draws an array, which `python -m alglayoutkit --list-arrays` names: the bare arrays, `caparray_cds_ring`, and any later block that places an array. The list is taken from the primitives each cell draws (`Cell.parts`), so a new ringed array or block joins it without an edit to the Makefile.

Each check starts from the same extraction (`alglayoutkit/checks/units.py`). The built GDS is flattened with the klayout package, and Magic extracts the flat copy into `build/checks/CELL/`. Every extracted capacitor is paired with the drawn MIM plate at its position, which must have the extracted size, and takes its two nets from the extraction. So a unit's group comes from its connectivity alone: the units that share a top and a bottom net form a group, and every unit whose plates are on one net is a dummy. Nothing is taken from the generator's placement.

| check | passes when |
|---|---|
| `make check-centroid` | the capacitance-weighted centroid of every group, the dummies counted as one group, lies within 0.05 um of the centroid of all units |
| `make check-dummies` | the unit centres form a grid of even pitch with a unit on every site, every site of the outer rows and columns holds a dummy, every dummy has both plates on `vss`, and `vss` is a port |

Both print one line for each group or fault, and each cell's last line begins with the verdict, for example `check-centroid: PASS caparray_cds` or `check-dummies: FAIL caparray_cds, 1 fault`. A check that cannot read its GDS or extraction, or finds a plate with no capacitor, prints `cannot judge` and fails.

On the clean arrays every group of both arrays lies 0.000 um from the centroid, and the dummy check finds 30 dummies on `vss` in `caparray_cds` and 26 in `caparray_lp`. The tests also run both checks on our own variants of `caparray_cds`, each a Tcl script in `tests/cases/` that edits the built GDS:

| variant | centroid | dummies |
|---|---|---|
| ring dummy at row 0, column 4 deleted | fail, dummies 0.662 um and every signal group 0.582 um off | fail, no unit at that site |
| metal3 link of the inner dummy at row 3, column 1 cut | pass | fail, that dummy is shorted on a net of its own |
| bottom-row links on both sides of columns 3 to 5 cut | pass | fail, three ring dummies off `vss` |
| one bottom-row link, between columns 3 and 4, cut | pass | pass, all 30 dummies on `vss` |

The deleted dummy agrees with the hand figure. The unit 36.06 um below the centre leaves 62 units and 29 dummies, so the array's centroid moves 36.06/62 = 0.582 um up and that of the dummies 36.06/29 = 1.243 um, 0.662 um from the array's. A small fixture of three units (`tests/cases/centroid_fixture.tcl`) gives 4.333 and 8.667 um, as calculated.

The last variant passes because the ring is a closed loop of links (metal3 along the top and bottom rows, metal4 up the side columns). One cut leaves every dummy tied to `vss` the other way round, and the extraction shows all 30 on `vss`. The ring opens only with two cuts, as in the third variant.

The same deletion is planted as `tests/faults/dummy_deleted.patch`, which two `[[fault]]` entries of `signoff/primitives.toml` run against `make check-centroid` and `make check-dummies`.

The ringed array is judged the same way, and the checks once covered only the bare arrays. A dummy deleted from `caparray_cds_ring` alone then passed DRC, LVS, extraction, the ratio rows and both checks. Two variants of the ringed cell are now in the tests:

| variant | centroid | dummies |
|---|---|---|
| ring dummy at row 6, column 0 deleted | fail, dummies 0.988 um and every signal group 0.869 um off | fail, no unit at that site |
| every unit deleted, rings and wiring left | fail, cannot judge: no unit capacitor | fail, cannot judge: no unit capacitor |

The corner unit lies 53.85 um from the centre (40 um across and three rows of 12.02 um up), so the hand figures are 53.85/62 = 0.869 um and 53.85/29 - 53.85/62 = 0.988 um. A third test strips the capacitors from the ringed cell's extraction, and both checks fail on 63 drawn plates that have no extracted capacitor. The deletion inside the rings is planted as `tests/faults/ring_dummy_deleted.patch`, which leaves the bare array whole, and two more `[[fault]]` entries run it against both checks.
