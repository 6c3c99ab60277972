# ------------------------------------------------------------------------------
# model.py  command benches of the real-number model
# ------------------------------------------------------------------------------
"""python3 -m samos.model model: parameters from block simulations, then the model.

The command runs in the sign-off tool's folder for one corner and simulates the
blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Nothing is kept between runs.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import levels, spectrum, waveform

ROOT = Path(__file__).resolve().parent.parent
MODEL_IMAGE = ROOT / "build" / "model" / "samos_model.vvp"

BOLTZMANN = 1.380649e-23
CYCLES = 33
LENGTH = 65536
BAND = 20e3 / 2e6

# Bench references and VCM, as in the whole-circuit rig
VREFP, VREFM, VREFN, VCM = 1.0, 0.5, 0.0, 0.45

# Kit mismatch of cap_cmim: 1 % over the square root of the area in um2
MISMATCH_UM = 1e-2
SEED = 1
SUBARRAY_MISMATCH = 0.01

# Transfer tables on evenly spaced HELD levels
TRANSFER_RANGE = (0.10, 0.80)
FILTER_RANGE = (0.25, 0.65)
FILTER_AMPLITUDE = 0.13
TABLE_STEP = 0.005

# Sampled noise is taken from 1 MHz up: slower op-amp noise is common to the
# zero phase and the drive that follows it, so the auto-zero removes it, and
# the noise row counts it at OUT.
NOISE_START = 1e6
NOISE_STOP = 10e9


class ModelError(Exception):
    """A block simulation or the model failed, or gave what cannot be used."""


# ------------------------------------------------------------------------------
# Corner and simulation
# ------------------------------------------------------------------------------
def corner():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    found = {key: os.environ.get(name, "") for key, name in names.items()}
    if missing := [names[key] for key, value in found.items() if not value]:
        raise ModelError(f"{', '.join(missing)} not set; the command runs under signoff")
    return {"header": Path(found["header"]), "netlist": Path(found["netlist"]), "folder": Path(found["folder"]),
            "vdd": float(found["vdd"]), "temp": float(found["temp"])}


def simulate(deck, folder, name, limit=1800):
    """Run one ngspice deck in folder; any error or a missing output stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=limit)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {limit} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^error|\berror\b.*line|timestep too small|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise ModelError(f"{name}: ngspice failed: {bad[0] if bad else f'exit {result.returncode}'}")
    return log


def preamble(title, place):
    return (f"* {title}\n.include {place['header']}\n.include {place['netlist']}\n"
            f".include {ROOT / 'design' / 'samos.spice'}\n")


SUPPLIES = f"""vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd 1 noisy=0
vvcm vcm_source 0 {VCM}
rvcm vcm_source vcm 1k noisy=0
cvcm vcm 0 10p
"""


# ------------------------------------------------------------------------------
# Capacitances of the array
# ------------------------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def array_elements(netlist):
    """(MIM capacitors as (top, bottom, w, l), wire capacitors as (a, b, farad)) of samos_dac."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and inside and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "samos_dac"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(raw)
    if not lines:
        raise ModelError(f"{netlist}: no subcircuit samos_dac")
    mims, wires = [], []
    for line in lines:
        words = line.split()
        if words[0][0] in "Xx" and "cap_cmim" in words:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            mims.append((words[1].upper(), words[2].upper(), spice_number(values["w"]), spice_number(values["l"])))
        elif words[0][0] in "Cc":
            wires.append((words[1].upper(), words[2].upper(), spice_number(words[3])))
    return mims, wires


def mim_capacitance(shapes, place):
    """{(w, l): farad} of each cap_cmim shape at the corner, from an AC current at 1 MHz."""
    deck = [f"* cap_cmim at the corner\n.include {place['header']}"]
    for index, (width, length) in enumerate(shapes):
        deck.append(f"v{index} p{index} 0 dc 0 ac 1\nx{index} p{index} 0 cap_cmim w={width:.6g} l={length:.6g}")
    deck.append(".control\nac lin 1 1e6 1e6")
    deck += [f"print imag(i(v{index}))" for index in range(len(shapes))]
    deck.append(".endc\n.end\n")
    log = simulate("\n".join(deck), place["folder"], "capacitance")
    values = re.findall(r"^imag\(i\(v(\d+)\)\)\s*=\s*(\S+)", log, re.MULTILINE)
    if len(values) != len(shapes):
        raise ModelError(f"capacitance: {len(values)} of {len(shapes)} currents printed")
    found = {int(index): abs(float(value)) / (2 * math.pi * 1e6) for index, value in values}
    return {shape: found[index] for index, shape in enumerate(shapes)}


def array_capacitances(place):
    """Unit capacitances of sub-arrays A and B, CF, and the rest of the summing node, in farad.

    A unit is its MIM capacitor and the wire capacitance between SUM and its bottom
    plate, CF the MIM capacitors and wires between SUM and HELD.
    """
    mims, wires = array_elements(place["netlist"])
    value = mim_capacitance(sorted({(width, length) for _, _, width, length in mims}), place)
    units = {f"BP_{side}{index}": 0.0 for side in "AB" for index in range(16)}
    feedback = parasitic = 0.0
    for top, bottom, width, length in mims:
        pair = {top, bottom}
        if "SUM" not in pair:
            continue
        other = (pair - {"SUM"}).pop()
        if other == "HELD":
            feedback += value[(width, length)]
        elif other in units:
            units[other] += value[(width, length)]
        else:
            raise ModelError(f"a MIM capacitor joins SUM to {other}")
    for first, second, farad in wires:
        if "SUM" not in (first, second) or first == second:
            continue
        other = second if first == "SUM" else first
        if other == "HELD":
            feedback += farad
        elif other in units:
            units[other] += farad
        else:
            parasitic += farad
    if empty := [name for name, farad in units.items() if farad == 0]:
        raise ModelError(f"no capacitor from SUM to {empty[0]}")
    if feedback == 0:
        raise ModelError("no capacitor from SUM to HELD")
    unit_a = np.array([units[f"BP_A{index}"] for index in range(16)])
    unit_b = np.array([units[f"BP_B{index}"] for index in range(16)])
    unit_area = mims[0][2] * mims[0][3] * 1e12
    return {"unit_a": unit_a, "unit_b": unit_b, "feedback": feedback, "parasitic": parasitic,
            "unit_area_um2": unit_area}


def draw_mismatch(capacitances, seed=SEED):
    """The capacitances with the kit's unit mismatch drawn, CF as the sum of 16 units."""
    generator = np.random.default_rng(seed)
    sigma = MISMATCH_UM / math.sqrt(capacitances["unit_area_um2"])
    drawn = dict(capacitances)
    drawn["unit_a"] = capacitances["unit_a"] * (1 + sigma * generator.standard_normal(16))
    drawn["unit_b"] = capacitances["unit_b"] * (1 + sigma * generator.standard_normal(16))
    drawn["feedback"] = capacitances["feedback"] * (1 + sigma * generator.standard_normal(16).mean())
    return drawn


# ------------------------------------------------------------------------------
# DC transfers, sampled noise and the chain's transient
# ------------------------------------------------------------------------------
def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != count or len(data) < 4:
        raise ModelError(f"{path}: expected {count} columns and several rows, found {data.shape}")
    return data


def evenly(levels_in, values, low, high):
    """values resampled on HELD levels from low to high in TABLE_STEP, inside the swept range."""
    if np.any(np.diff(levels_in) <= 0):
        raise ModelError("HELD does not rise monotonically over the sweep")
    low, high = max(low, levels_in[0]), min(high, levels_in[-1])
    grid = np.arange(low, high + TABLE_STEP / 2, TABLE_STEP)
    return grid, np.interp(grid, levels_in, values)


def amplifier_transfer(place):
    """The charge amplifier's DC transfer with the filter and rated load: SUM - VCM against HELD.

    A bench servo moves SUM until HELD meets a swept target, so that the op-amp's
    own loop gain sets each pair of SUM and HELD.
    """
    deck = preamble("charge amplifier DC transfer with the filter attached", place) + SUPPLIES + f"""
xamp vdd 0 ibias_ca vcm sum held samos_charge_amp
xfilter vdd 0 ibias_filter vcm held out samos_filter
xbias vdd 0 ibias_ca ibias_filter samos_bias
rload out 0 10k
cload out 0 20p
vtarget target 0 {VCM}
bservo sum 0 v = v(vcm) - (v(target) - v(held))
.option rshunt=1e12
.control
dc vtarget {TRANSFER_RANGE[0] - 0.02} {TRANSFER_RANGE[1] + 0.02} 0.0025
let offset = v(sum) - v(vcm)
set wr_singlescale
wrdata transfer.txt v(held) offset v(target)
.endc
.end
"""
    simulate(deck, place["folder"], "transfer")
    data = read_columns(place["folder"] / "transfer.txt", 4)
    held, offset, target = data[:, 1], data[:, 2], data[:, 3]
    inside = (target >= TRANSFER_RANGE[0]) & (target <= TRANSFER_RANGE[1])
    if np.max(np.abs(held[inside] - target[inside])) > 0.01:
        raise ModelError("the charge amplifier's output misses the servo's target by over 10 mV")
    return evenly(held, offset, *TRANSFER_RANGE)


def filter_transfer(place):
    """The filter's large-signal transfer from HELD to OUT into the rated load.

    A 15.625 kHz sine at HELD is used, as in the filterhd bench, so that the table
    holds the output stage as it drives an audio-band signal, with an amplitude that
    covers the model's mean levels. OUT over the last period is fitted with a cubic
    in its own fundamental, and the table maps HELD through the fundamental's gain
    into that cubic.
    """
    frequency, amplitude = 15.625e3, FILTER_AMPLITUDE
    period = 1 / frequency
    deck = preamble("filter large-signal transfer into the rated load", place) + SUPPLIES + f"""
vheld held_source 0 sin({VCM} {amplitude} {frequency:g} 0 0 0)
rheld held_source held 50
xfilter vdd 0 ibias_filter vcm held out samos_filter
xbias vdd 0 ibias_ca ibias_filter samos_bias
xamp vdd 0 ibias_ca vcm follower follower samos_charge_amp
rload out 0 10k
cload out 0 20p
.option reltol=1e-5 abstol=1e-13 vntol=1e-8 rshunt=1e12
.control
optran 1 1 1 1u 2m 0
tran 10n {3 * period:.9g} {2 * period:.9g} 10n
linearize v(out)
set wr_singlescale
wrdata filter.txt v(out)
.endc
.end
"""
    simulate(deck, place["folder"], "filter")
    data = read_columns(place["folder"] / "filter.txt", 2)
    time, out = data[:, 0], data[:, 1]
    time, out = time[:-1], out[:-1]
    if len(out) < 1000:
        raise ModelError(f"filter: {len(out)} samples over the analysed period")
    angle = 2 * np.pi * frequency * (time - time[0])
    cosine, sine = 2 * np.mean(out * np.cos(angle)), 2 * np.mean(out * np.sin(angle))
    fundamental = cosine * np.cos(angle) + sine * np.sin(angle)
    gain = -math.hypot(cosine, sine) / amplitude
    cubic = np.polyfit(fundamental, out, 3)
    grid = np.arange(FILTER_RANGE[0], FILTER_RANGE[1] + TABLE_STEP / 2, TABLE_STEP)
    return grid, np.polyval(cubic, gain * (grid - VCM))


def sampled_noise(place, capacitances):
    """rms of the zero phase's noise sample as a held level, and the summing node's capacitance.

    The circuit rests in the zero phase with CLK low. The sample is the charge that the
    reset's opening traps on the summing node, CF (SUM - HELD) + Csum SUM, over CF.
    Csum is the array, its wires and the input device's whole gate capacitance,
    which overstates the share of the pair.
    """
    grounded = " ".join(["0"] * 64)
    deck = preamble("zero-phase noise as charge on the summing node", place) + SUPPLIES + f"""
vrefp vrefp 0 {VREFP}
vrefm vrefm 0 {VREFM}
vrefn vrefn 0 {VREFN}
vclock clk 0 0
xsamos vdd 0 vrefp vrefm vrefn vcm clk {grounded} out logic_clk samos
rload out 0 10k
cload out 0 20p
.option rshunt=1e12
.control
op
let gate = @n.xsamos.xamp.xm2.nsg13_lv_pmos[cgg]
print gate
print v(xsamos.ph_zero)
.endc
.end
"""
    log = simulate(deck, place["folder"], "gate")
    gate = re.search(r"^gate\s*=\s*(\S+)", log, re.MULTILINE)
    closed = re.search(r"^v\(xsamos\.ph_zero\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not gate or not closed:
        raise ModelError("gate: the input device's capacitance or PH_ZERO was not printed")
    if float(closed.group(1)) < place["vdd"] / 2:
        raise ModelError("gate: the reset is open with CLK low")
    summing = (capacitances["unit_a"].sum() + capacitances["unit_b"].sum() + capacitances["parasitic"]
               + abs(float(gate.group(1))))
    ratio = summing / capacitances["feedback"]
    deck = deck.split(".control")[0].replace(f"vvcm vcm_source 0 {VCM}", f"vvcm vcm_source 0 {VCM} ac 1") + f"""bprobe probe 0 v = v(xsamos.sum) - v(xsamos.held) + {ratio:.6g} * v(xsamos.sum)
.noise v(probe) vvcm dec 20 {NOISE_START:g} {NOISE_STOP:g}
.control
run
setplot noise2
print onoise_total
.endc
.end
"""
    log = simulate(deck, place["folder"], "noise")
    total = re.search(r"^onoise_total\s*=\s*(\S+)", log, re.MULTILINE)
    if not total:
        raise ModelError("noise: no integrated output noise printed")
    return float(total.group(1)), summing


RECORD = ["clk", "held", "vcm", "odd"] + [f"applied{bit}" for bit in range(4)] + ["ph_zero"]


def chain_record(place):
    """Transient of the whole chain applying every code once: the inl bench's own deck.

    A command bench gets no $ROOT from signoff, so the deck's text is read and given
    the project's root here; the record and its saved vectors stay in one place.
    """
    image = ROOT / "build" / "cosim" / "once.vvp"
    if not image.is_file():
        raise ModelError(f"{image} is missing (make build)")
    text = (ROOT / "bench" / "inl.sp").read_text().replace("$ROOT", str(ROOT))
    loaded = f'sim_args=["{image}"]'
    if loaded not in text:
        raise ModelError(f"bench/inl.sp does not load {image}")

    # Icarus runs the image in-process, and runs started together from one image
    # path came up with no ports, so each run loads its own copy.
    local = place["folder"] / f"cosim{os.getpid()}.vvp"
    shutil.copyfile(image, local)
    deck = (f"* whole chain applying every code once\n.include {place['header']}\n"
            f".include {place['netlist']}\n" + text.replace(loaded, f'sim_args=["./{local.name}"]'))
    log = simulate(deck, place["folder"], "chain")
    if "mismatched XSPICE/co-simulator" in log:
        raise ModelError("chain: the encoder image came up with the wrong ports")
    table = waveform.read(place["folder"] / "levels.txt", RECORD)
    return table, levels.conversions(table, place["vdd"])


def hold_time(table, vdd):
    """Median time from the reset's opening to its closing, the life of a noise sample."""
    time, threshold = table["time"], vdd / 2
    opens = waveform.crossings(time, table["ph_zero"], threshold, rising=False)
    closes = waveform.crossings(time, table["ph_zero"], threshold, rising=True)
    spans = [closes[closes > start][0] - start for start in opens if np.any(closes > start)]
    if len(spans) < 4:
        raise ModelError(f"the record holds {len(spans)} zero phases")
    return float(np.median(spans))


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def write_parameters(path, capacitances, transfer, filter_table, widths, rest_area, hold, noise_rms, period=5e-7):
    def row(name, values):
        return name + " " + " ".join(f"{value:.9e}" for value in np.atleast_1d(values))

    def table(name, grid, values):
        pairs = " ".join(f"{x:.9e} {y:.9e}" for x, y in zip(grid, values))
        return f"{name} {len(grid)} {pairs}"

    lines = [row("unit_a", capacitances["unit_a"]), row("unit_b", capacitances["unit_b"]),
             row("feedback", capacitances["feedback"]), row("parasitic", capacitances["parasitic"]),
             row("up_step", VREFP - VREFM), row("down_step", VREFM - VREFN), row("vcm", VCM),
             row("period", period), row("width", widths), row("rest_area", rest_area),
             row("hold_time", hold), row("noise_rms", noise_rms), row("seed", SEED),
             table("transfer", *transfer), table("filter", *filter_table), "end"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, name, parameters, codes=None):
    """The model's conversions as an array of (code, odd, held, area, out)."""
    if not MODEL_IMAGE.is_file():
        raise ModelError(f"{MODEL_IMAGE} is missing (make build)")
    output = folder / f"{name}.txt"
    command = ["vvp", "-n", str(MODEL_IMAGE), f"+model={parameters}", f"+output={output}"]
    if codes is not None:
        code_file = folder / f"{name}_codes.txt"
        code_file.write_text("\n".join(str(code) for code in codes) + "\n")
        command += [f"+codes={code_file}", f"+length={len(codes)}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout:
        raise ModelError(f"{name}: the model failed: {result.stdout.strip().splitlines()[-1:]}")
    data = read_columns(output, 5)
    expected = LENGTH if codes is None else len(codes)
    if len(data) != expected:
        raise ModelError(f"{name}: {len(data)} conversions written, {expected} expected")
    return data


def replay(folder, name, parameters, found):
    """The model fed the chain's codes. Conversion n + 1 of the chain drives the code that
    the encoder registered at the end of conversion n, so the chain's first one, which
    drives the reset state, has no model conversion."""
    applied = [conversion.code for conversion in found[1:]]
    data = run_model(folder, name, parameters, applied)
    for conversion, (code, odd) in zip(found[1:], data[:, :2]):
        if conversion.code != code or conversion.odd != bool(odd):
            raise ModelError(f"the model's conversion from {conversion.start:g} s has code {code:.0f}, "
                             f"odd {odd:.0f} against the chain's {conversion.code}, {conversion.odd}")
    return data


def last_of_each_code(found, skip=2):
    """{code: index into found} of the last conversion of each code after the first ones."""
    chosen = {conversion.code: index for index, conversion in enumerate(found) if index >= skip}
    if missing := [code for code in levels.CODES if code not in chosen]:
        raise ModelError(f"the chain's record has no conversion of code {missing[0]}")
    return chosen


def agreement_mv(found, predicted):
    """Worst difference between the chain's and the model's held levels, relative to code 0."""
    chosen = last_of_each_code(found)
    chain = {code: found[index].level for code, index in chosen.items()}
    model = {code: predicted[index - 1] for code, index in chosen.items()}
    return max(abs((chain[code] - chain[0]) - (model[code] - model[0])) for code in levels.CODES) * 1e3


def pulse_widths(found, predicted):
    """Per-code area per volt of the model's own level, from the chain's pulse areas.

    Dividing by the model's level for the same units makes the model give back the
    chain's area exactly for those units, so mismatch and rotation act on top of it.
    """
    chosen = last_of_each_code(found)
    rest_area = found[chosen[0]].area
    rest = predicted[chosen[0] - 1]
    widths = {}
    for code, index in chosen.items():
        if code != 0:
            widths[code] = (found[index].area - rest_area) / (predicted[index - 1] - rest)
    widths[0] = (widths[1] + widths[-1]) / 2
    return np.array([widths[code] for code in levels.CODES]), rest_area


def largest_tone_dbc(samples, cycles, band_fraction, reference=None):
    """Largest in-band bin other than the tone and DC, in dBc of the tone of reference.

    reference defaults to samples itself. Given a difference of two records, it names
    the record whose tone the spur is measured against.
    """
    samples = np.asarray(samples, dtype=float)
    reference = samples if reference is None else np.asarray(reference, dtype=float)
    if len(reference) != len(samples) or len(samples) < 64:
        raise ModelError(f"records of {len(samples)} and {len(reference)} samples cannot give a spur")
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    tone = np.abs(np.fft.rfft(reference - reference.mean()))[cycles]
    last = int(np.floor(band_fraction * len(samples)))
    if not 1 <= cycles < last:
        raise ModelError(f"the tone bin {cycles} lies outside the band of {last} bins")
    if tone == 0:
        raise ModelError("the record holds no tone")
    spurs = np.delete(magnitude[1:last + 1], cycles - 1)
    return float(20 * np.log10(max(spurs.max(), np.finfo(float).tiny) / tone))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def model(place):
    capacitances = array_capacitances(place)
    transfer = amplifier_transfer(place)
    table, found = chain_record(place)
    nominal = place["folder"] / "nominal.txt"
    write_parameters(nominal, capacitances, transfer, (transfer[0], transfer[0]), np.ones(16), 0.0, 0.0, 0.0)
    predicted = replay(place["folder"], "replay", nominal, found)[:, 2]
    print(f"unit_ff = {capacitances['unit_a'].mean() * 1e15:.6g}")
    print(f"feedback_ff = {capacitances['feedback'] * 1e15:.6g}")
    print(f"max_error_mv = {agreement_mv(found, predicted):.6g}")

    filter_table = filter_transfer(place)
    noise_rms, summing = sampled_noise(place, capacitances)
    hold = hold_time(table, place["vdd"])
    widths, rest_area = pulse_widths(found, predicted)
    hand = math.sqrt(BOLTZMANN * (place["temp"] + 273.15) / capacitances["feedback"])
    print(f"summing_pf = {summing * 1e12:.6g}")
    print(f"ktc_sample_uv = {noise_rms * 1e6:.6g}")
    print(f"ktc_reset_hand_uv = {hand * 1e6:.6g}")
    print(f"hold_ns = {hold * 1e9:.6g}")

    folder = place["folder"]
    drawn = folder / "drawn.txt"
    write_parameters(drawn, draw_mismatch(capacitances), transfer, filter_table, widths, rest_area, hold, noise_rms)
    output = run_model(folder, "model_output", drawn)[:, 4]
    np.savetxt(folder / "model_output.txt", output, header="model OUT per conversion (V)")
    print(f"sndr_db = {spectrum.inband_ratio_db(output, CYCLES, BAND):.6g}")
    print(f"largest_tone_dbc = {largest_tone_dbc(output, CYCLES, BAND):.6g}")

    skewed = draw_mismatch(capacitances)
    skewed["unit_b"] = skewed["unit_b"] * (1 + SUBARRAY_MISMATCH)
    mismatched = folder / "mismatched.txt"
    write_parameters(mismatched, skewed, transfer, filter_table, widths, rest_area, hold, noise_rms)
    output_skewed = run_model(folder, "mismatched_output", mismatched)[:, 4]
    print(f"tone_mismatch_dbc = {largest_tone_dbc(output_skewed, CYCLES, BAND):.6g}")
    added = largest_tone_dbc(output_skewed - output, CYCLES, BAND, reference=output)
    print(f"tone_mismatch_added_dbc = {added:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samos.model")
    parser.add_argument("command", choices=["model"])
    parser.parse_args(argv)
    try:
        model(corner())
    except (ModelError, waveform.WaveformError, levels.LevelsError, spectrum.SpectrumError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
