# Guard rings

Every block of the channel sits inside two guard rings. The inner one is a p-tap ring that holds the substrate around the block at ground, so substrate current from a neighbour is collected before it reaches the block and the block's own injection is collected before it leaves. The outer one is an n-well ring with n-tap, tied to the supply at the level above, which collects the electrons that travel in the substrate as minority carriers and would pass under a p-tap ring. Both rings are closed on every side, and each carries its tap, a row of contacts, local interconnect, a second row of contacts and metal1 along its whole length, so the ring is a low-resistance loop at every point.

`primitives/guardring.py` draws the pair around any rectangle (`GuardRing`) or around a cell (`Ringed`), which draws the cell and then the rings around its outline. A ring is signed off inside every cell it surrounds, where LVS sees its ports with the devices of the cell, and `make check-rings` shows that it is closed. A ring alone holds no device, so LVS has nothing to match in it and it is not a signed-off cell. The standalone `guardring`, two rings around an empty 10 by 10 um area with the ports `vsub` and `vnw`, is still built as an input of the ring check and its tests.

| cell | holds | ports |
|---|---|---|
| `tgate_ring` | `tgate` inside the rings | `a`, `b`, `phi`, `vdd`, `vss`, `vnw` |
| `caparray_cds_ring` | `caparray_cds` inside the rings | the array's ports, `vsub`, `vnw` |

The p-tap ring and every p-tap inside the cell sit on the same substrate, and the extraction joins them into one net. The ring is therefore labelled with the cell's ground where the cell has p-taps of its own (`vss` in `tgate_ring`), and `vsub` where it has none. The n-well ring is a well of its own and always gets its own net, `vnw`, which the level above ties to `vdd`. `Ringed` refuses an n-well ring net that the cell already uses, because two unconnected pieces with one name do not extract as one net.

## Geometry

| item | size (um) |
|---|---|
| space from the cell's outline to the p-tap | 0.6 |
| p-tap band | 0.5 |
| p-tap to the n-well | 0.4 |
| n-well band | 0.9 |
| n-well beyond the n-tap | 0.2 |
| n-tap band | 0.5 |
| contact rows in a band | 0.17 wide, 0.165 in from each edge |
| local interconnect, metal1 | 0.4 and 0.3 wide |

The outline of a cell is the extent of all it draws, wells and implants included, and `tests/test_guardring.py` compares each cell's outline with the extent of its built GDS. The 0.6 um space keeps the ring's p implant 0.475 um from a p implant at the cell's edge, over the 0.38 um of psdm.1. A space of 0.5 um failed that rule in KLayout's deck on `tgate_ring`, whose p-tap rail lies at the bottom edge. The n-well band is wider than the 0.84 um minimum, and the well of the switch lies 1.5 um inside the ring's well, past the 1.27 um well spacing. Each band is drawn as four sides, the bottom and top running the full width, and the label of each ring sits on metal1 at the left end of its bottom side.

| cell | size (um) | area (um2) |
|---|---|---|
| `guardring` | 14.8 by 14.8 | 219.04 |
| `tgate_ring` | 15.4 by 18.945 | 291.75 |
| `caparray_cds_ring` | 97.78 by 89.98 | 8798.2 |

The areas are those of `signoff run signoff/primitives.toml` at commit d4f63bb.

## Sign-off

`signoff/primitives.toml` lists the ringed cells and not the ring alone. In `signoff run signoff/primitives.toml` at commit d7ea515 every ringed cell passed DRC in Magic's full rules and in KLayout's deck, LVS with the devices of the cell inside (14 in `tgate_ring`, 63 in `caparray_cds_ring`) and the ports of its rings, and its extraction, and the run ended on SIGNOFF PASS. `make check-rings` judges the standalone ring like the others, and a test extracts it with Magic and finds the ports `vsub` and `vnw` and no device.

## Ring check

`make check-rings` runs `alglayoutkit/checks/rings.py` on each cell that `python -m alglayoutkit --list-rings` names, with the net of each of its rings (`tgate_ring:p=vss,n=vnw`). The check reads the built GDS with KLayout, flattened, and takes the layer numbers from the kit's layer table (`sky130A.lyp`). It does not use the generator's geometry.

For each ring it takes the labels of the ring's net and follows each through the metals and vias, local interconnect, licon and tap, and for an n-tap the n-well around it. A via3 on a MIM plate joins the plate to metal4 and not to the metal3 below it. Of the pieces so found, the one whose tap of the ring's kind spans the largest box is the ring. The check then fails the ring when:

- another label lies on the same net, which catches a ring shorted to a signal, two rings shorted together, and an n-well ring whose well runs into the cell's own well;
- its tap, its local interconnect or its metal1 has a gap wider than a 0.17 um contact;
- one of those three layers, or the licon or mcon row, is missing from the middle third of a side;
- a piece of diffusion, poly or MIM plate lies outside the loop of its tap, so the ring does not surround the cell.

A gap is measured by growing the layer until it closes around the centre of the ring. The layer closes when it has grown by half the widest gap, so the figure is twice the least growth, in steps of 1 nm, and reads up to 2 nm over the drawn gap. `tests/test_check_rings.py` draws gaps of 0.175 and 0.165 um and reads 0.176 and 0.166 um. A loop that no growth closes before it fills is reported as open. Each ring's line gives the widest gap of each layer, and the cell's last line gives the widest of all its rings. The planted fault `tests/faults/ring_side_open.patch` leaves out the right side of every p-tap ring, and the `faults` check of the sign-off run above saw `make check-rings` fail on it.

The check reads only the drawing. It does not judge the width of a ring, the pitch of its contacts, or a notch that does not cut through the band.
