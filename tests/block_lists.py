"""The drawn transistors of a block's floorplan and the transistors of its netlist, as comparable lists."""

import re
from collections import Counter

from alglayoutkit.checks.fets import PASSIVES
from alglayoutkit.checks.units import read_ext, read_unit


def fingers(plan):
    """Every drawn transistor as (name, kind, drain, gate, source, w, l), and the dummies apart."""
    drawn, dummies = [], []
    for rows, body in ((plan.nrows, "vss"), (plan.prows, "vdd")):
        for row in rows:
            for f in row.fingers:
                entry = (f.name, row.device.kind, f.drain, f.gate, f.source, row.device.w, row.device.l)
                (dummies if f.drain == f.gate == f.source == body else drawn).append(entry)
    return drawn, dummies


def netlist_fets(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X") and "fet_01v8" in line:
            words = line.split()
            sizes = dict(word.split("=") for word in words[6:])
            found.append((words[0][1:], words[5][14], words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"])))
    return found


def placed(script):
    """Instance names of a layout script."""
    return re.findall(r"^\s*identify (\S+)$", script, re.M)


def extracted_devices(build, cell):
    """Transistor count, the kit's passives by model, and ports of a cell that the extraction fixture extracted."""
    folder = build / "checks" / cell
    extraction = read_ext(folder / f"{cell}.ext", read_unit(folder / "unit.txt"))
    fets = sum("fet" in d.model for d in extraction.devices)
    passives = Counter(d.model for d in extraction.devices if d.model in PASSIVES)
    return fets, passives, extraction.ports
