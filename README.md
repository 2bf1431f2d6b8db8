# alglayoutkit

alglayoutkit is a Python library of SKY130 layout primitives and the potentiometric pH/CHEMFET readout channel built from them. Each cell is a Python function that writes a Magic 8.3 Tcl script, which calls Magic's own sky130 device generators to draw the layout, and writes the cell's own SPICE netlist from the same device list. ngspice runs the benches on the extracted netlists.

The first signed-off cell is `caparray_cds`, the capacitor array that holds C1, C2 and Ct of the correlated double sampler. The design and its numbers are in [doc/caparray.md](doc/caparray.md).

## Fresh machine

    make
    make test

`make` installs what is missing into a project environment (`.venv`), builds every layout and netlist from source into `build/`, and runs `signoff run signoff/primitives.toml`, ending on its verdict. `make test` runs pytest.

## Tools

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC in Magic and KLayout, LVS, extraction and the specification rows over corners |
| Magic 8.3 | drawing, through the kit's generators |
| ngspice 45 | benches |
| Python 3.11 with pytest | the library and its tests |
| sky130A in `$PDK_ROOT` | models, Magic technology and generators |

Every tool in the table is on the machine, so nothing stands in for one. pytest is the one package fetched, from PyPI into `.venv`.

`signoff` is the project's sign-off and is a tool the project needs on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| path | holds |
|---|---|
| `alglayoutkit/` | `tcl.py` (Magic Tcl writer), `devices.py` (generator calls), `netlist.py`, `sim.py` (standalone bench runs), `cli.py` |
| `alglayoutkit/primitives/` | one module a primitive |
| `benches/primitives/` | ngspice decks of the primitive rows |
| `signoff/` | configurations, the copied locks and `pending` |
| `tests/` | pytest |
| `doc/` | design notes and `design_review.rst` |
| `reports/` | short results, each with the run that made it |

The locked specification files under `signoff/` are copies and are never edited here.
