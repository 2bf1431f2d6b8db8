"""Noise bench of the channel: .noise on its static pieces, trnoise sources fitted to them, and the
channel's output read once a cycle with those sources.

    python3 benches/channel/noise.py [record=N]         the channel with its fitted sources
    python3 benches/channel/noise.py floor [record=N]   the same run with every source at zero amplitude
    python3 benches/channel/noise.py static             the sources on a switch and on A1 in its reset, against .noise

The record is 50 cycles after 12 of settling, or N.
"""

from __future__ import annotations

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from alglayoutkit.sizing import trnoise  # noqa: E402
from alglayoutkit.sizing import sampled  # noqa: E402
from alglayoutkit.sizing.trnoise import Fit, NoiseError  # noqa: E402
from phases import PhaseError, judge_run, printed  # noqa: E402

FS = 1e6
SETTLE = 12
RECORD = 50
# trnoise step at every corner. Each breakpoint of the sources restarts the integration, so the
# step sets the run's cost. The sources stay white to 250 MHz, far above the op-amps' unity-gain
# frequency of about 5 MHz, and each switch's level is raised by the step's share of its own RC.
STEP = 2e-9
# the switch piece whose RC gives the printed on-resistance and the static check
STEP_C = 1e-12
MODEL_CYCLES = 1_000_000
MINUTES = 80

# units of 100 fF, and the Miller capacitor of cap_mim_m3_1 26.5 um square
C1 = C2 = 1.6e-12
CT = 0.1e-12
C3 = CR = C4 = 1.0e-12
CC = 1.4e-12

# each switch and the capacitance it drives
DRIVES = {
    "reset": C2, "c1_in": C1, "c1_cm": C1, "ct_dac": CT, "ct_cm": CT,
    "charge_out0": C3, "charge_out1": C3, "charge_o1": CC,
    "c3_cm": C3, "c3_y": C3, "cr_top_cm": CR, "cr_bot_cm": CR, "cr_top_y": CR, "cr_bot_out": CR,
}

# white band of a switch, below its pole; op-amp fit band
SWITCH_BAND = (1e3, 1e6)
# op-amp: 1/f over the band under the CI record's lowest bin, white above it weighed by |H|^2
FLICKER_BAND = (1.0, 1e4)
WHITE_BAND = (1e4, 1e9)
GAIN_AT = 100.0
OPAMP_TOP = 1e9

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)

SWITCH_DECK = """
xdut a b phi vdd vss tgate
vdd vdd 0 {{vdd}}
vss vss 0 0
vphi phi 0 {{vdd}}
va a 0 dc 0.9 ac 1
chold b 0 {capacitance}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(b) va dec 20 1k 1e12
setplot noise1
wrdata spectrum.txt onoise_spectrum
setplot noise2
let variance = onoise_total^2
echo "variance = $&variance"
.endc
"""

# A1 and A2 in each feedback configuration. A B-source of 1 Tohm (noiseless) gives the
# capacitive feedback its operating point; its pole sits near 0.1 Hz.
OPAMP_DECKS = {
    "a1_reset": """
xa1 vdd vss ref x vcds o1 ib_a opamp
xreset x vcds on vdd vss tgate
xcds x c1_bot x vcds x ct_bot vss caparray_cds
vc1 c1_bot 0 0.9
vct ct_bot 0 0.9
c3 vcds 0 1p
""",
    "a1_transfer": """
xa1 vdd vss ref x vcds o1 ib_a opamp
xcds x c1_bot x vcds x ct_bot vss caparray_cds
vc1 c1_bot 0 0.9
vct ct_bot 0 0.9
bdc x vcds i=(v(x)-v(vcds))*1e-12
c3 vcds 0 1p
""",
    "a2_transfer": """
xa2 vdd vss ref y vout o1 ib_b opamp
xlp y c3_bot y vout y vout vss caparray_lp
vc3 c3_bot 0 0.9
bdc y vout i=(v(y)-v(vout))*1e-12
cload vout 0 5p
""",
    "a2_hold": """
xa2 vdd vss ref y vout o1 ib_b opamp
xlp c3_top c3_bot cr_top cr_bot y vout vss caparray_lp
vc3t c3_top 0 0.9
vc3b c3_bot 0 0.9
vcrt cr_top 0 0.9
vcrb cr_bot 0 0.9
bdc y vout i=(v(y)-v(vout))*1e-12
cload vout 0 5p
""",
}

OPAMP_COMMON = """
xbias vdd vss ib_a ib_b vrep 0 bias
vdd vdd 0 {{vdd}}
vss vss 0 0
von on 0 {{vdd}}
vref ref 0 dc 0.9 ac 1

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v({output}) vref dec 20 1 1e9
setplot noise1
wrdata input.txt inoise_spectrum
wrdata output.txt onoise_spectrum
.endc
"""

SWITCH_TRAN = """
xdut a b phi vdd vss tgate
vdd vdd 0 {{vdd}}
vss vss 0 0
vphi phi 0 {{vdd}}
{source}
chold b 0 {capacitance}
.options klu
.tran {grid:.4g} {stop:.4g} 0 {step:.4g}

.control
set noaskquit
set num_threads=1
set wr_singlescale
run
linearize v(b)
wrdata wave.txt v(b)
.endc
"""

OPAMP_TRAN = """
.options klu
.tran {grid:.4g} {stop:.4g} 0 {step:.4g}

.control
set noaskquit
set num_threads=1
set wr_singlescale
run
linearize v({output})
wrdata wave.txt v({output})
.endc
"""

# static check: a 60 us and a 110 us transient, the first 10 us of the op-amp's left out
STATIC_SWITCH_US = 60
STATIC_OPAMP_US = 110
STATIC_SETTLE_US = 10
STATIC_PIECE = "a1_reset"

OUTPUTS = {"a1_reset": "vcds", "a1_transfer": "vcds", "a2_transfer": "vout", "a2_hold": "vout"}


class BenchError(RuntimeError):
    """A run that failed or left something we cannot read."""


def environment() -> dict:
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    return os.environ


def ngspice(folder: Path, body: str, minutes: float = 5) -> str:
    """Run a deck after the run's header and netlist; any error line fails."""
    env = environment()
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "spinit"
    if not os.environ.get("SPICE_USERINIT_DIR"):
        shutil.copy(init, folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(f"* {folder.name}\n.include {env['SIGNOFF_HEADER']}\n.include {netlist_of(folder)}\n"
                    f"{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder.name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise BenchError(f"{folder.name}: ngspice failed ({found.group(0) if found else done.returncode}); "
                         f"see {folder / 'run.log'}")
    return log


def netlist_of(folder: Path) -> str:
    noisy = folder / "channel_sources.spice"
    return str(noisy) if noisy.is_file() else os.environ["SIGNOFF_NETLIST"]


def with_sources(netlist: str) -> str:
    """The channel with a source in series with each switch, on the side of the plate it drives."""
    out, inside, found = [], False, []
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "channel"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x") and words[-1] == "tgate":
            name = words[0][1:].lower()
            if name not in DRIVES:
                raise BenchError(f"switch {name} of the channel drives no capacitance in our table")
            out.append(f"vn_{name} {words[1]} nz_{name} dc 0 trnoise({{na_{name}}} {{noise_step}} 0 0)")
            words[1] = f"nz_{name}"
            line = " ".join(words)
            found.append(name)
        out.append(line)
    if sorted(found) != sorted(DRIVES):
        raise BenchError(f"the channel's switches are {sorted(found)}, not the {len(DRIVES)} of our table")
    return "\n".join(out) + "\n"


def switch_piece(folder: Path, capacitance: float) -> dict:
    log = ngspice(folder, SWITCH_DECK.format(capacitance=capacitance))
    frequency, density = trnoise.read_spectrum(folder / "spectrum.txt")
    white = trnoise.fit(frequency, density, SWITCH_BAND)
    variance = printed(log, "variance")
    if not variance > 0:
        raise BenchError(f"{folder.name}: variance {variance}")
    return {"white": white.white, "variance": variance, "rc": white.white / (4 * variance)}


def opamp_piece(folder: Path, name: str) -> dict:
    ngspice(folder, OPAMP_DECKS[name] + OPAMP_COMMON.format(output=OUTPUTS[name]))
    frequency, inside = trnoise.read_spectrum(folder / "input.txt")
    check, outside = trnoise.read_spectrum(folder / "output.txt")
    if len(check) != len(frequency) or any(abs(check / frequency - 1) > 1e-9):
        raise BenchError(f"{folder.name}: input and output spectra differ in frequency")
    fitted = trnoise.fit(frequency, inside, WHITE_BAND, FLICKER_BAND, weight=outside / inside)

    # what the white source alone gives at the output
    out_white = fitted.white * trnoise.integrate(frequency, outside / inside, frequency[0], OPAMP_TOP)
    gain = math.sqrt(float(outside[frequency >= GAIN_AT][0] / inside[frequency >= GAIN_AT][0]))
    return {"white": fitted.white, "corner_hz": fitted.corner_hz, "out_white_variance": out_white,
            "noise_gain": gain, "sampled_variance": out_white / gain ** 2}


def sources(folder: Path, temp_c: float) -> dict:
    """Every piece at this corner and the sources fitted to them."""
    switches = {}
    for capacitance in sorted(set(DRIVES.values())):
        switches[capacitance] = switch_piece(folder / f"switch_{capacitance * 1e15:.0f}f", capacitance)
    opamps = {name: opamp_piece(folder / name, name) for name in OPAMP_DECKS}

    step_rc = switches[STEP_C]["rc"] if STEP_C in switches else None
    if step_rc is None:
        raise BenchError("no switch piece holds 1 pF, which gives the on-resistance")
    step = STEP

    result = {"step": step, "ron": step_rc / STEP_C, "switches": {}, "opamps": opamps,
              "pieces": {f"{c * 1e15:.0f}f": piece for c, piece in switches.items()}}
    for name, capacitance in DRIVES.items():
        piece = switches[capacitance]
        source, factor = trnoise.switch_source(Fit(piece["white"]), piece["variance"], capacitance, temp_c)
        share = trnoise.step_share(piece["rc"], step)
        result["switches"][name] = {"white": source.white, "factor": factor, "capacitance": capacitance,
                                    "rc": piece["rc"], "step_share": share, "drawn_white": source.white / share,
                                    "sampled_variance": piece["variance"] * factor}
    for amp in ("a1", "a2"):
        configs = [opamps[name] for name in opamps if name.startswith(amp)]
        white = max(c["white"] for c in configs)
        flicker = max(c["white"] * c["corner_hz"] for c in configs)
        result[amp] = asdict(Fit(white, flicker / white))
    return result


def wave_variance(path: Path, start: float) -> tuple[float, float]:
    """Variance of a linearized wave after start, and the length it covers."""
    if not path.is_file():
        raise BenchError(f"{path}: no wave")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 1000:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    kept = data[data[:, 0] >= start, 1]
    if len(kept) < 1000:
        raise BenchError(f"{path}: {len(kept)} rows after {start:g} s, fewer than 1000")
    return float(np.var(kept)), float(data[-1, 0] - start)


def static_check(run: Path, found: dict) -> dict:
    """The trnoise sources on their own static pieces against the .noise variance of each."""
    step = found["step"]
    piece = found["pieces"][f"{STEP_C * 1e15:.0f}f"]
    source = Fit(piece["white"] / trnoise.step_share(piece["rc"], step))
    folder = run / "static_switch"
    deck = SWITCH_TRAN.format(source=trnoise.source_line("a", "a", "0", 0.9, source, step),
                              capacitance=STEP_C, grid=step / 4, stop=STATIC_SWITCH_US * 1e-6, step=step)
    ngspice(folder, deck, minutes=20)
    switch_tran, _ = wave_variance(folder / "wave.txt", 50 * piece["rc"])

    amp = found["opamps"][STATIC_PIECE]
    folder = run / "static_opamp"
    line = trnoise.source_line("ref", "ref", "0", 0.9, Fit(amp["white"], amp["corner_hz"]), step)
    body = OPAMP_DECKS[STATIC_PIECE] + OPAMP_COMMON.split(".control")[0].replace("vref ref 0 dc 0.9 ac 1", line)
    body = body.replace("{{vdd}}", "{vdd}")
    ngspice(folder, body + OPAMP_TRAN.format(grid=step * 4, stop=STATIC_OPAMP_US * 1e-6, step=step,
                                             output=OUTPUTS[STATIC_PIECE]), minutes=40)
    opamp_tran, length = wave_variance(folder / "wave.txt", STATIC_SETTLE_US * 1e-6)
    frequency, outside = trnoise.read_spectrum(run / "pieces" / STATIC_PIECE / "output.txt")
    opamp_noise = trnoise.integrate(frequency, outside, 1 / length, frequency[-1])
    return {"switch_noise_v2": piece["variance"], "switch_tran_v2": switch_tran,
            "switch_ratio": switch_tran / piece["variance"],
            "opamp_noise_v2": opamp_noise, "opamp_tran_v2": opamp_tran, "opamp_ratio": opamp_tran / opamp_noise}


def sources_deck(found: dict, floor: bool) -> str:
    step = found["step"]
    lines = [f".param noise_step = {step:.4g}"]
    for name, switch in found["switches"].items():
        amplitude = 0.0 if floor else trnoise.trnoise_args(Fit(switch["drawn_white"]), step)[0]
        lines.append(f".param na_{name} = {amplitude:.6g}")
    for amp, port in (("a1", "vcm_cds"), ("a2", "vcm_lp")):
        source = None if floor else Fit(**found[amp])
        lines.append(trnoise.source_line(f"noise_{amp}", port, "0", 0.9, source, step))
    return "\n".join(lines) + "\n"


def model_sources(found: dict) -> sampled.Sources:
    opamps = found["opamps"]
    return sampled.Sources(
        a1_reset=opamps["a1_reset"]["sampled_variance"], a1_transfer=opamps["a1_transfer"]["sampled_variance"],
        a2_transfer=opamps["a2_transfer"]["sampled_variance"], a2_hold=opamps["a2_hold"]["sampled_variance"],
        flicker_a1=Fit(**found["a1"]).flicker, flicker_a2=Fit(**found["a2"]).flicker,
        switches={name: s["sampled_variance"] for name, s in found["switches"].items()})


def expand(text: str) -> str:
    """A deck with each .include $ROOT/... in place and $ROOT set, as signoff reads its own decks."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("$ROOT/"):
            lines.append(expand((ROOT / words[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def channel_run(folder: Path, found: dict, floor: bool, record: int = RECORD) -> tuple[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "channel_sources.spice").write_text(with_sources(netlist))
    (folder / "sources.sp").write_text(sources_deck(found, floor))
    body = expand((ROOT / "benches" / "channel" / "noise.sp").read_text())
    default = f".param record = {RECORD}\n"
    if default not in body:
        raise BenchError(f"noise.sp does not set {default.strip()}")
    body = body.replace(default, f".param record = {record}\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice(folder, body, minutes=MINUTES * (SETTLE + record) / (SETTLE + RECORD))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main(argv: list[str]) -> int:
    try:
        record = RECORD
        if argv and re.fullmatch(r"record=\d+", argv[-1]) and argv[:1] != ["static"]:
            record = int(argv.pop()[len("record="):])
        if argv not in ([], ["floor"], ["static"]) or record < RECORD:
            raise BenchError(f"usage: noise.py [floor] [record=N], N at least {RECORD}; or noise.py static")
        floor = argv == ["floor"]
        env = environment()
        run = Path(env["SIGNOFF_DIR"])
        found = sources(run / "pieces", float(env["SIGNOFF_TEMP"]))
        (run / "sources.json").write_text(json.dumps(found, indent=1))
        if argv == ["static"]:
            for name, value in static_check(run, found).items():
                print(f"{name} = {value:.5g}")
            return 0

        log, cpu_s = channel_run(run / "channel", found, floor, record)
        judge_run(run / "channel")
        samples = sampled.read_record(log, record)

        model = model_sources(found)
        white_out, flicker_out = (0.0, 0.0) if floor else sampled.low_band(model)
        figure = sampled.noise_vrms(samples, FS, white_out, flicker_out)
        name = "floor_uvrms" if floor else "noise_uvrms"
        print(f"{name} = {figure['total_vrms'] * 1e6:.4g}")
        print(f"record_uvrms = {math.sqrt(figure['record_v2']) * 1e6:.4g}")
        print(f"low_band_uvrms = {math.sqrt(figure['low_band_v2']) * 1e6:.4g}")
        if not floor:
            print(f"model_uvrms = {sampled.model_vrms(model, cycles=MODEL_CYCLES) * 1e6:.4g}")
            for group, vrms in sampled.shares(model).items():
                print(f"model_{group}_uvrms = {vrms * 1e6:.4g}")
        print(f"noise_step_ns = {found['step'] * 1e9:.4g}")
        print(f"ron_ohm = {found['ron']:.4g}")
        for amp in ("a1", "a2"):
            print(f"{amp}_white_nv = {math.sqrt(found[amp]['white']) * 1e9:.4g}")
            print(f"{amp}_corner_hz = {found[amp]['corner_hz']:.4g}")
        print(f"switch_factor = {max(s['factor'] for s in found['switches'].values()):.4g}")
        simulated_us = (printed(log, "cycles") + 0.1)
        print(f"cpu_s = {cpu_s:.4g}")
        print(f"cpu_s_per_us = {cpu_s / simulated_us:.4g}")
    except (BenchError, NoiseError, PhaseError, sampled.RecordError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
