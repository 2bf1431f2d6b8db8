# alglayoutkit

alglayoutkit is a Python library of SKY130 layout primitives and the potentiometric pH/CHEMFET readout channel built from them. Each cell is a Python function that writes a Magic 8.3 Tcl script, which calls Magic's own sky130 device generators to draw the layout, and writes the cell's own SPICE netlist from the same device list. ngspice runs the benches on the extracted netlists.

The primitives of the first release are built, each signed off on its own.

| cell | what it is | notes |
|---|---|---|
| `caparray_cds`, `caparray_lp` | MIM unit arrays of the CDS (C1, C2, Ct) and of the low-pass stage (C3, Cr, C4), common centroid in a full dummy ring | [doc/caparray.md](doc/caparray.md) |
| `tgate` | transmission-gate switch with half-size dummies on both sides and its own clock inverters | [doc/tgate.md](doc/tgate.md) |
| `tgate_ring`, `caparray_cds_ring` | the switch and the CDS array, each inside a p-tap ring and an n-well ring | [doc/guardring.md](doc/guardring.md) |
| `diffpair_id_ring`, `diffpair_cc_ring` | the op-amp's NMOS input pair, interdigitated in one row or cross-coupled in two, dummies at both ends, inside its guard rings | [doc/diffpair.md](doc/diffpair.md) |
| `mirror_n`, `mirror_p` | one-to-one low-voltage cascode mirrors with dummies at both ends of every row | [doc/mirror.md](doc/mirror.md) |
| `resarray` | 19 res_xhigh_po units of 500 kohm for the R-2R trim DAC, a dummy at each end | [doc/resarray.md](doc/resarray.md) |

The op-amp of A1 and A2 (`alglayoutkit/blocks/opamp.py`) and the constant-gm bias block that feeds it (`alglayoutkit/blocks/bias.py`) are laid out from the library's rows of fingers, the op-amp with its Miller capacitor and nulling resistor and the bias block with its resistor, each inside its guard rings. `signoff/opamp.toml` signs them off on the extraction with the switch that the reset bench uses, over the 11 op-amp corners and 40 mismatch samples, and `signoff/opamp_crossings.toml` holds the same rows at the crossing corners. `alglayoutkit/sizing/opamp.py` sizes the op-amp from gm/ID tables of the kit's transistors (`alglayoutkit/sizing/gmid.py`) ([doc/opamp.md](doc/opamp.md), [reports/opamp_sizing.md](reports/opamp_sizing.md)).

## Fresh machine

    make
    make test

`make` installs what is missing into a project environment (`.venv`), builds every layout and netlist from source into `build/`, and runs `signoff run signoff/primitives.toml`, ending on its verdict. In the CI run on a clean clone of commit 500529b that last line read

    SIGNOFF PASS primitives: 6 passed; not applicable: lef, rebuilt, goals

which is the primitives' sign-off.

A guard ring is signed off inside every cell it surrounds, where LVS sees its ports with the cell's devices, and `make check-rings` proves it closed. A ring alone holds no device for LVS to match, so it is not a signed-off cell: the standalone `guardring` is built only as an input of the ring check.

The trim DAC (`alglayoutkit/blocks/trimdac.py`) is a 6-bit R-2R ladder of the `resarray` units with its leg switches, laid out in its guard rings, and the first cell of `signoff/channel.toml`, which CI runs. Its DNL rows are measured on the extraction there ([doc/trimdac.md](doc/trimdac.md)), and every channel row that is not met yet stands in `signoff/pending`. In the CI run at 500529b `signoff run signoff/channel.toml` ended on

    SIGNOFF OPEN channel (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals

with every open item on `signoff/pending`.

The channel's digital parts are Verilog and are not drawn. `rtl/phasegen.v` makes the three phases, their early copies and A1's reset from the 80 MHz master clock, and `benches/channel/gap.sp` runs it through d_cosim into the extracted switches, where the least gap between phases is held to 10 ns by the row `phase_gap` of `signoff/channel.toml` ([doc/phasegen.md](doc/phasegen.md)). `rtl/trimsearch.v` is the binary trim search ([doc/trimsearch.md](doc/trimsearch.md)). Both have Icarus testbenches in `make test`.

The channel itself (`alglayoutkit/blocks/channel.py`) is one cell whose netlist instantiates A1 and A2, the bias block, both capacitor arrays, the 14 switches and the trim DAC. It has no layout yet, so `signoff/channel.toml` runs its rows on its schematic as each row's `/schematic` item. Every channel bench includes `benches/channel/settings.sp`, which holds the solver settings and the phases, a d_source vector of phasegen's own outputs that `make models` writes to `build/rtl/phases.txt`, and each bench's post script fails when a phase edge is off its tick. `benches/channel/supply.sp` measures the channel's supply current at the trim bench's two codes and holds `supply_current/schematic` at the three corners. `benches/channel/sweep.sp` steps the input from 0.4 to 1.4 V in 21 steps of 50 mV and holds `gain_error/schematic` and `linearity/schematic` there, and the doubled CDS capacitor (`tests/faults/cds_cap_doubled.patch`) is a fault of the channel that the gain row catches. `benches/channel/trim.sp` runs the trim search through d_cosim on the channel to null two sensor baselines and holds `residual_offset/schematic` at the three corners and `residual_offset_mismatch/schematic` over the 10 samples, `benches/channel/trim_full_scale.sp` holds our row `residual_offset_full_scale` for a search that follows a full-scale output, and a DAC bit stuck low (`tests/faults/dac_bit3_stuck.patch`) is a fault that the offset row catches. `make trim-low-supply` runs the trim bench on 40 mismatch samples at 1.62 V with baselines of +30 and -30 mV, outside CI ([doc/channel.md](doc/channel.md)). `benches/channel/noise.py` runs `.noise` on the channel's static pieces (each switch on the capacitance it drives, A1 and A2 in each of their feedback configurations), fits one trnoise source to each with `alglayoutkit/sizing/trnoise.py`, reads the channel's output once a cycle with those sources, and prints `noise_uvrms` for the row `noise`, a discrete-time model's figure beside it (`alglayoutkit/sizing/sampled.py`), and, as `noise_floor`, the same run with every source at zero amplitude for our row `noise_floor`.

`make signoff-opamp` runs `signoff run signoff/opamp.toml`, which CI also runs. In the same CI run its last line read

    SIGNOFF PASS opamp: 6 passed; not applicable: lef, rebuilt, goals

and `make crossings` ended on SIGNOFF PASS for both crossings configurations at commit 3a27f1f. `make test` runs pytest, and `make crossings` runs `signoff/primitives_crossings.toml` and `signoff/opamp_crossings.toml` at the crossing corners outside CI ([reports/crossings.md](reports/crossings.md)).

`make checks` runs our own layout checks on the built cells. The arrays, switches, transistor rows and resistor rows are judged wherever they are drawn, bare, inside their rings, or placed in a block, as the CLI lists them (`--list-arrays`, `--list-switches`, `--list-fets`, `--list-rows`, `--list-resistors`, `--list-ladders`).

| target | passes when |
|---|---|
| `make check-centroid` | each group's centroid lies within 0.05 um of the array's, each transistor device of two fingers or more within 0.05 um of that of all fingers of its kind and size, and each resistor of more than one unit in a ladder within 0.05 um of that of all segments of its length |
| `make check-dummies` | an array has a full grid with a dummy ring on `vss`, a switch has a shorted dummy of half its width on both sides, gated by the inverse of the switch's gate, every row of transistor fingers has a dummy tied to its body at each end, of the row's size, and every row of resistor segments a dummy with both ends on its substrate net at each end |
| `make check-rings` | each guard ring's tap, local interconnect and metal1 form closed loops with no gap wider than a 0.17 um contact, every side holds contacts, no other label shares its net, and every device lies inside it |

## Tools

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC in Magic and in KLayout with the kit's deck, LVS with netgen, extraction in Magic, and the specification rows over corners |
| Magic 8.3 | drawing, through the kit's generators, and the flat extraction that our own checks read |
| ngspice 45 | benches |
| Icarus Verilog 13 | the testbenches `rtl/tb_*.v` of the phase generator and the trim search, run in `make test` |
| Verilator 5 | compiling `rtl/phasegen.v` and `rtl/trimsearch.v` into the shared objects that ngspice's d_cosim loads |
| Python 3.11 with pytest, numpy and scipy | the library, its sizing code and its tests |
| klayout (Python package) | reading and flattening the built GDS in our own checks |
| sky130A in `$PDK_ROOT` | models, Magic technology and generators |

Every tool in the table but the Python packages is on the machine, so nothing stands in for one. pytest, numpy, scipy and the klayout package are fetched from PyPI into `.venv`.

`make models` copies each `rtl/X.v` into `build/rtl/X/` and runs `ngspice vlnggen X.v` there, which calls Verilator and gives `build/rtl/X.so`. A deck loads it with `simulation="$ROOT/build/rtl/X.so"` on its d_cosim model. Two Verilator models in one ngspice process crashed it, so a bench that needs both the phases and the search has one top of its own: `benches/channel/trim_msb.v` is built with both modules into `build/rtl/trim_msb.so`. The shared objects are built, never committed.

`signoff` is the project's sign-off and is a tool the project needs on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| path | holds |
|---|---|
| `alglayoutkit/` | `tcl.py` (Magic Tcl writer), `devices.py` (generator calls), `place.py` (rows of transistor fingers), `cell.py`, `netlist.py`, `cli.py` |
| `alglayoutkit/primitives/` | one module a primitive |
| `alglayoutkit/blocks/` | blocks built from the primitives: the op-amp, the bias block and the trim DAC with their layouts, the floorplan they share (`floorplan.py`), and the channel's netlist (`channel.py`) |
| `alglayoutkit/sizing/` | gm/ID tables of the kit's transistors and their generator, the op-amp's sizing, the trnoise fit (`trnoise.py`), and the sampled-noise record and channel model (`sampled.py`) |
| `alglayoutkit/checks/` | our own layout checks: `units.py` (flat extraction of a built cell and its unit capacitors), `fets.py` (its transistors), `resistors.py` (its resistor segments), `centroid.py`, `dummies.py`, `rings.py` |
| `benches/primitives/`, `benches/opamp/`, `benches/trimdac/` | ngspice decks of the primitive, op-amp and trim DAC rows, and the DAC's post script |
| `benches/channel/` | the channel benches' shared settings and phase vector, the supply, sweep, trim, noise and rate decks with their post scripts, the phase gap, and the trim search from a full-scale output with its Verilog top |
| `rtl/` | the phase generator and the trim search in Verilog, with their Icarus testbenches |
| `signoff/` | configurations, the copied locks and `pending` |
| `tests/` | pytest, with our own layout variants in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design notes and `design_review.rst` |
| `reports/` | short results, each with the run that made it |

The locked specification files under `signoff/` are copies and are never edited here.
