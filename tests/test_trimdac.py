import importlib.util
import math
import re
import statistics

import numpy as np
import pytest

from alglayoutkit.blocks.trimdac import BITS, ORDER, trimdac
from alglayoutkit.primitives.resarray import SEGMENT_L, UNIT_SEGMENTS, UNIT_W
from alglayoutkit.sizing.opamp import DAC_UA
from block_lists import extracted_devices, fingers, netlist_fets, placed
from conftest import ROOT, signoff_sim

CONFIG = "signoff/channel.toml"
CODES = 2 ** BITS

spec = importlib.util.spec_from_file_location("dnl", ROOT / "benches" / "trimdac" / "dnl.py")
dnl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dnl)


# the post script's arithmetic
def ideal(lsb=0.028, steps=None):
    vout = [0.0]
    for code in range(1, CODES):
        vout.append(vout[-1] + (steps or {}).get(code, lsb))
    return vout


def figures(vout):
    return dnl.figures(vout, [1e-6] * CODES, [5e5] * CODES)


@pytest.mark.parametrize("extra,expected", [(0.499, 0.499), (0.501, 0.501)])
def test_dnl_just_inside_and_past_half_an_lsb(extra, expected):
    # one step larger by extra LSB and the last smaller, so the endpoints stay put
    lsb = 0.028
    found = figures(ideal(lsb, {10: lsb * (1 + extra), 63: lsb * (1 - extra)}))
    assert found["dnl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert found["lsb_mv"] == pytest.approx(28.0)


@pytest.mark.parametrize("first,second", [(0.3, 0.2), (0.2, 0.3)])
def test_largest_dnl_in_either_order(first, second):
    lsb = 0.028
    found = figures(ideal(lsb, {20: lsb * (1 + first), 40: lsb * (1 + second), 63: lsb * (1 - first - second)}))
    assert found["dnl_lsb"] == pytest.approx(first + second)
    assert found["dnl_code"] == 63
    found = figures(ideal(lsb, {20: lsb * (1 + first), 40: lsb * (1 - second)}))
    assert found["dnl_code"] == (20 if first > second else 40)


def test_non_monotonic_code_reads_past_one_lsb():
    lsb = 0.028
    found = figures(ideal(lsb, {32: -0.2 * lsb}))
    assert found["dnl_lsb"] > 1.0 and found["dnl_code"] == 32


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{v:.10e}" for v in row) + "\n" for row in rows))


def table(vout):
    return [(c, v, c, 1e-6, c, 5e5) for c, v in enumerate(vout)]


def test_table_reads_back(tmp_path):
    write_table(tmp_path / "dnl.dat", table(ideal()))
    vout, isup, rout = dnl.read(tmp_path / "dnl.dat")
    assert len(vout) == CODES and vout[1] == pytest.approx(0.028) and rout[0] == 5e5


@pytest.mark.parametrize("edit,message", [
    (lambda rows: rows[:-1], "holds 63 codes, not 64"),
    (lambda rows: rows[:5] + rows[6:] + [rows[5]], "row 6 is not code 5"),
    (lambda rows: [row[:5] for row in rows], "5 columns, not 6"),
])
def test_missing_or_moved_code_fails(tmp_path, edit, message):
    write_table(tmp_path / "dnl.dat", edit(table(ideal())))
    with pytest.raises(dnl.DnlError, match=message):
        dnl.read(tmp_path / "dnl.dat")


def test_garbled_or_absent_table_fails(tmp_path):
    write_table(tmp_path / "dnl.dat", table(ideal()))
    text = (tmp_path / "dnl.dat").read_text().splitlines(True)
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "dnl.dat").write_text("".join(text))
    with pytest.raises(dnl.DnlError, match="line 8 cannot be read"):
        dnl.read(tmp_path / "dnl.dat")
    with pytest.raises(dnl.DnlError, match="is missing"):
        dnl.read(tmp_path / "none.dat")
    with pytest.raises(dnl.DnlError, match="falls or stands still"):
        figures([0.0] * CODES)


# the ladder by hand: nodal equations of ideal resistors, each leg to vdd or vss
def ladder(code, legs, series, termination, vdd=1.8):
    nodes = BITS
    g = np.zeros((nodes, nodes))
    i = np.zeros(nodes)
    for k in range(nodes):
        g[k, k] += 1 / legs[k]
        i[k] += (vdd if code >> k & 1 else 0.0) / legs[k]
    g[0, 0] += 1 / termination
    for k in range(nodes - 1):
        g[k, k] += 1 / series[k]
        g[k + 1, k + 1] += 1 / series[k]
        g[k, k + 1] -= 1 / series[k]
        g[k + 1, k] -= 1 / series[k]
    return np.linalg.solve(g, i)[-1]


def hand_dnl(legs, series, termination):
    vout = [ladder(code, legs, series, termination) for code in range(CODES)]
    return figures(vout), vout


def test_ideal_ladder_by_hand():
    found, vout = hand_dnl([2.0] * BITS, [1.0] * (BITS - 1), 2.0)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert vout[CODES - 1] == pytest.approx(1.8 * 63 / 64)


def variant_netlist(name, unit, factor):
    """The trim DAC's schematic with every segment of one unit lengthened by factor."""
    folder = ROOT / "build" / "cases" / name
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    text = (ROOT / "build" / "spice" / "trimdac.spice").read_text()
    long = f"l={SEGMENT_L * factor:.4f}"
    lines = [re.sub(r"l=\S+$", long, line) if re.match(rf"X{unit}_\d ", line) else line for line in text.splitlines()]
    assert sum(long in line for line in lines) == UNIT_SEGMENTS
    (folder / "spice" / "trimdac.spice").write_text("\n".join(lines) + "\n")
    (folder / "spice" / "tgate.spice").write_text((ROOT / "build" / "spice" / "tgate.spice").read_text())
    config = ROOT / "build" / "cases" / f"{name}.toml"
    config.write_text((ROOT / CONFIG).read_text().replace('schematic = "build/spice/{cell}.spice"',
                                                          f'schematic = "build/cases/{name}/spice/{{cell}}.spice"'))
    return str(config.relative_to(ROOT))


def test_dnl_of_one_long_unit_against_hand():
    # the MSB leg's first unit 10 % long: the hand ladder with that leg at 2.1 units
    config = variant_netlist("trimdac_long_msb", "l5a", 1.10)
    _, printed = signoff_sim(config, "dnl", "--schematic", "--corner", "tt_27", "--samples", "0")
    _, nominal = signoff_sim(CONFIG, "dnl", "--schematic", "--corner", "tt_27", "--samples", "0")
    legs = [2.0] * BITS
    legs[BITS - 1] = 2.1
    hand, _ = hand_dnl(legs, [1.0] * (BITS - 1), 2.0)
    change = printed["tt_27"]["dnl_lsb"] - nominal["tt_27"]["dnl_lsb"]
    assert hand["dnl_code"] == printed["tt_27"]["dnl_code"] == CODES // 2
    assert change == pytest.approx(hand["dnl_lsb"], rel=0.2)


def test_mismatch_spread_against_the_kit():
    # the kit's body mismatch is 4.64 % um over sqrt(w l) for each segment
    segment = 0.0464 / math.sqrt(UNIT_W * SEGMENT_L)
    unit = segment / math.sqrt(UNIT_SEGMENTS)
    # hand: the DNL at the MSB's step from each unit's share, by perturbing the ideal ladder
    legs, series, termination = [2.0] * BITS, [1.0] * (BITS - 1), 2.0

    def step(legs, series, termination):
        vout = [ladder(code, legs, series, termination) for code in (0, CODES // 2 - 1, CODES // 2, CODES - 1)]
        lsb = (vout[3] - vout[0]) / (CODES - 1)
        return (vout[2] - vout[1]) / lsb - 1

    base = step(legs, series, termination)
    # each leg and the termination are two units, each moving its leg by a unit's sigma
    variance = 0.0
    for k in range(BITS):
        moved = list(legs)
        moved[k] += unit
        variance += 2 * (step(moved, series, termination) - base) ** 2
    for k in range(BITS - 1):
        moved = list(series)
        moved[k] += unit
        variance += (step(legs, moved, termination) - base) ** 2
    moved_t = termination + unit
    variance += 2 * (step(legs, series, moved_t) - base) ** 2
    expected = math.sqrt(variance)

    signoff_sim(CONFIG, "dnl", "--corner", "tt_27")
    runs = ROOT / "build" / "signoff" / "channel.sim.dnl" / "spec" / "dnl"
    steps = []
    for folder in sorted(runs.glob("tt_27_sample_*")):
        vout, _, _ = dnl.read(folder / "dnl.dat")
        lsb = (vout[-1] - vout[0]) / (CODES - 1)
        steps.append((vout[CODES // 2] - vout[CODES // 2 - 1]) / lsb - 1)
    assert len(steps) == 10
    assert 0.6 < statistics.pstdev(steps) / expected < 1.6


# the drawn ladder
def test_every_netlist_device_is_drawn_once():
    drawn, _ = fingers(trimdac().plan)
    assert sorted(drawn) == sorted(netlist_fets(trimdac().netlist().text()))


def test_units_are_drawn_once_in_their_order():
    dac = trimdac()
    text = dac.netlist().text()
    assert not re.search(r"\bm\s*=", text)
    segments = [line.split()[0][1:] for line in text.splitlines() if "res_xhigh" in line]
    names = ["dummy0", *ORDER, "dummy1"]
    assert segments == [f"{unit}_{k}" for unit in names for k in range(UNIT_SEGMENTS)]
    drawn, dummies = fingers(dac.plan)
    assert sorted(placed(dac.layout("../gds/trimdac.gds").text())) == sorted(
        [name for name, *_ in drawn + dummies] + segments)


def test_each_leg_is_centred_in_the_row():
    middle = (len(ORDER) - 1) / 2
    for leg in [f"l{k}" for k in range(BITS)] + ["t"]:
        a, b = ORDER.index(f"{leg}a"), ORDER.index(f"{leg}b")
        assert (a + b) / 2 == middle


def test_extraction_holds_the_drawn_devices(extraction):
    fets, passives, ports = extracted_devices(extraction("trimdac"), "trimdac")
    drawn, dummies = fingers(trimdac().plan)
    assert fets == len(drawn) + len(dummies)
    assert passives == {"sky130_fd_pr__res_xhigh_po_0p69": (len(ORDER) + 2) * UNIT_SEGMENTS}
    assert set(trimdac().ports) <= ports


def test_supply_table_counts_the_worst_code_at_ff_85():
    config = ROOT / "build" / "cases" / "dnl_ff85.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text((ROOT / CONFIG).read_text().replace('include = "signoff/channel.limits.toml"',
                                                          'include = "signoff/opamp.limits.toml"'))
    _, printed = signoff_sim(str(config.relative_to(ROOT)), "dnl", "--corner", "ff_85", "--samples", "0")
    assert DAC_UA == pytest.approx(printed["ff_85"]["supply_ua"], rel=0.02)


def test_cli_lists_the_dac_for_the_row_checks(capsys):
    from alglayoutkit import cli

    assert cli.main(["--list-rows"]) == 0
    assert "trimdac" in capsys.readouterr().out.split()
    assert cli.main(["--list-fets"]) == 0
    assert "trimdac" not in capsys.readouterr().out.split()


def test_cli_lists_the_dac_for_the_resistor_checks(capsys):
    from alglayoutkit import cli

    assert cli.main(["--list-resistors"]) == 0
    assert capsys.readouterr().out.split() == ["resarray", "bias", "trimdac"]
    assert cli.main(["--list-ladders"]) == 0
    assert capsys.readouterr().out.split() == ["trimdac"]
