#!/usr/bin/env python3
"""Model parameters from block simulations"""

import atexit
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from preamp_thd_post import FS, START, fit, load, sample_times, thd_dbc  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 2.56e6
PERIOD = 1 / SAMPLE_RATE
SUPPLY_HZ = 217.0

# PH2 lasts half a period less the two non-overlap gaps of 3 ns that the
# clock budget allows, the time the integrators have to settle
TRANSFER_S = PERIOD / 2 - 6e-9

# Comparator staircase: a step in volts, levels each way, and the kick before each ramp
STAIR_STEP = 1e-4
STAIR_LEVELS = 21
STAIR_KICK = 0.05

# Plate nets of each capacitor, P side then N side. Ca, Cb and Cc are the arms of Cr's T-network.
PLATES = {
    "cs1": ("int1_sc", ("tp", "bp"), ("tn", "bn")),
    "ci1": ("int1_sc", ("sump", "outp"), ("sumn", "outn")),
    "ca": ("int1_sc", ("rmp", "rtp"), ("rmn", "rtn")),
    "cb": ("int1_sc", ("rmp", "rbp"), ("rmn", "rbn")),
    "cc": ("int1_sc", ("rmp", "vcmi"), ("rmn", "vcmi")),
    "cs2": ("int2_sc", ("tp", "bp"), ("tn", "bn")),
    "cd2": ("int2_sc", ("tdp", "bp"), ("tdn", "bn")),
    "ci2": ("int2_sc", ("sump", "outp"), ("sumn", "outn")),
}

# Cr's T-network: input, middle and output nodes, P side then N side
TEE = ("int1_sc", ("rtp", "rmp", "rbp"), ("rtn", "rmn", "rbn"))
MIM = "sky130_fd_pr__cap_mim_m3_1"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|run simulation\(s\) aborted",
                     re.IGNORECASE)


class ExtractError(Exception):
    pass


# Netlist

def netlist_cells(text):
    """Element lines of each subcircuit, continuations joined, and the view that each came from."""
    cells, views = {}, {}
    # The comments since the last element line: a netlist may put a title line between the
    # one that names the view and the subcircuit
    current, comment = None, ""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*"):
            comment += "\n" + line
            continue
        if head == ".subckt":
            if len(words) < 2:
                raise ExtractError("a .subckt line without a name")
            current = words[1].lower()
            cells[current] = []
            views[current] = "extracted layout" if "extracted" in comment.lower() else "schematic"
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current].append(line)
        comment = ""
    return cells, views


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ExtractError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def capacitors(lines):
    """MIM devices as (nets, w, l, count) and plain capacitors as (nets, farads)."""
    mims, plain = [], []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and any(word.lower() == MIM for word in words):
            index = [word.lower() for word in words].index(MIM)
            if index != 3:
                raise ExtractError(f"MIM with {index - 1} nets: {line}")
            keys = {}
            for word in words[index + 1:]:
                if "=" not in word:
                    raise ExtractError(f"unparsed MIM parameter {word}: {line}")
                key, value = word.split("=", 1)
                keys[key.lower()] = _value(value)
            if "w" not in keys or "l" not in keys:
                raise ExtractError(f"MIM without w and l: {line}")
            count = keys.get("mf", 1) * keys.get("m", 1) * keys.get("mult", 1)
            mims.append((frozenset((words[1].lower(), words[2].lower())), keys["w"], keys["l"], count))
        elif name.startswith("c"):
            if len(words) < 4:
                raise ExtractError(f"capacitor without a value: {line}")
            plain.append((frozenset((words[1].lower(), words[2].lower())), _value(words[3])))
    return mims, plain


def mim_sizes(text):
    """Every MIM size used by the integrator cells."""
    cells, _ = netlist_cells(text)
    sizes = set()
    for cell in {cell for cell, _, _ in PLATES.values()}:
        if cell not in cells:
            raise ExtractError(f"the netlist holds no {cell}")
        sizes |= {(w, l) for _, w, l, _ in capacitors(cells[cell])[0]}
    return sorted(sizes)


def plate_value(cell, mims, plain, unit, side):
    """One capacitor in farads: MIM devices at the corner's value per size in unit, plus any
    extracted capacitance straight across the plates."""
    nets = frozenset(side)
    device = sum(unit[(w, l)] * count for pair, w, l, count in mims if pair == nets)
    if device == 0:
        raise ExtractError(f"{cell} has no MIM between {side[0]} and {side[1]}")
    return device + sum(value for pair, value in plain if pair == nets)


def tee(cell, mims, plain, unit, side, other_side):
    """Cr of one side as the charge its T-network passes, and the load it puts on the summing
    node. The middle node's own wiring counts beside Cc, its coupling to the other side's middle
    node twice, because the two move apart."""
    top, middle, bottom = side
    ca = plate_value(cell, mims, plain, unit, (middle, top))
    cb = plate_value(cell, mims, plain, unit, (middle, bottom))
    cc = plate_value(cell, mims, plain, unit, (middle, "vcmi"))
    stray = 0.0
    for pair, value in plain:
        if middle in pair and len(pair) == 2:
            far = next(iter(pair - {middle}))
            if far == other_side[1]:
                stray += 2 * value
            elif far not in (top, bottom, "vcmi"):
                stray += value
    total = ca + cb + cc + stray
    across = sum(value for pair, value in plain if pair == frozenset((top, bottom)))
    return ca * cb / total + across, cb * (total - cb) / total


def plate_capacitances(text, unit):
    """Each integrator capacitor in farads, the mean of its two sides, with Cr from its
    T-network and cr_load, the capacitance that the T-network puts on the summing node."""
    cells, _ = netlist_cells(text)
    found = {}
    for name, (cell, *sides) in PLATES.items():
        if cell not in cells:
            raise ExtractError(f"the netlist holds no {cell}")
        mims, plain = capacitors(cells[cell])
        found[name] = sum(plate_value(cell, mims, plain, unit, side) for side in sides) / 2
    cell, p_side, n_side = TEE
    mims, plain = capacitors(cells[cell])
    tees = [tee(cell, mims, plain, unit, p_side, n_side), tee(cell, mims, plain, unit, n_side, p_side)]
    found["cr"] = sum(cr for cr, _ in tees) / 2
    found["cr_load"] = sum(load for _, load in tees) / 2
    return found


def cell_views(text):
    return netlist_cells(text)[1]


# ngspice

def figures(text, names):
    """The named figures that ngspice printed as name = value; each must be there once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise ExtractError(f"{match[1]} printed twice")
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ExtractError(f"unparsed figure line: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError("missing figures: " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ExtractError("figures not finite: " + ", ".join(bad))
    return found


def compose(bench, control, header, netlist, edits=()):
    """A runnable deck from a bench's circuit and an own control block."""
    path = os.path.join(ROOT, "benches", bench + ".sp")
    with open(path) as source:
        lines = source.read().splitlines()
    title, body = lines[0], lines[1:]
    if ".control" in [line.strip().lower() for line in body] and control is not None:
        body = body[:[line.strip().lower() for line in body].index(".control")]
    elif control is None:
        body = [line for line in body if line.strip().lower() != ".end"]
    text = "\n".join(body) + "\n"
    text = text.replace(".include fixture.inc", ".include " + os.path.join(ROOT, "benches", "fixture.inc"))
    text = text.replace(".include ../spice/", ".include " + os.path.join(ROOT, "spice") + "/")
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ExtractError(f"{bench}: expected one match of {pattern!r}, found {count}")
    deck = f"{title}\n.include {header}\n.include {netlist}\n{text}"
    if control is not None:
        deck += control
    return deck.rstrip() + "\n.end\n"


def run_ngspice(name, deck, folder):
    """Run a deck in the folder and return its output; any error fails."""
    return Started(name, deck, folder, "running").finish()


class Started:
    """One ngspice run of a deck in the folder, started at once and read by finish(), so that
    a long block run can go on beside the short ones; each run is one ngspice thread."""

    def __init__(self, name, deck, folder, verb="starting"):
        self.name = name
        self.log = os.path.join(folder, name + ".log")
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        print(f"model: {verb} {name}", flush=True)
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT, text=True)
        # A run left behind by an error elsewhere ends with this script
        atexit.register(self.stop)

    def stop(self):
        """End the run if it is still going."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def finish(self, timeout=600):
        """The run's output, once it has ended; any error fails."""
        try:
            code = self.process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            self.stop()
            raise
        with open(self.log) as handle:
            output = handle.read()
        if code != 0:
            raise ExtractError(f"{self.name}: ngspice exited with {code}, see {self.name}.log")
        for line in output.splitlines():
            if FAILURE.search(line):
                raise ExtractError(f"{self.name}: {line.strip()}")
        return output


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: expected {columns} finite columns")
    return data


# Fits

def fit_amplifier_noise(frequency, density):
    """White density and flicker coefficient K of S = white + K / f, fitted in relative error."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 4 or np.any(density <= 0) or np.any(frequency <= 0):
        raise ExtractError("noise spectrum too short or not positive")
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    white, flicker = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)[0]
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
    return white, flicker


def fit_junction_noise(frequency, density):
    """K of S = K / f^2 with the same integral over the spectrum's span."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 2 or np.any(frequency <= 0):
        raise ExtractError("junction spectrum too short")
    area = np.trapezoid(density, frequency)
    if area < 0:
        raise ExtractError("junction share is negative")
    return area / (1 / frequency[0] - 1 / frequency[-1])


def integrated_rms(frequency, density):
    return math.sqrt(np.trapezoid(density, frequency))


def harmonic_coefficients(samples, cycles, amplitude):
    """k2 and k3 of y = G (x + k2 x^2 + k3 x^3) from a record of whole cycles of a sine
    of the given amplitude at the input, with their signs."""
    weights = fit(np.asarray(samples, float), cycles)
    c1, s1, c2, s2, c3, s3 = weights[2:8]
    fundamental = math.hypot(c1, s1)
    if fundamental <= 0:
        raise ExtractError("no fundamental in the distortion record")
    phase = math.atan2(c1, s1)
    second = c2 * math.cos(2 * phase) - s2 * math.sin(2 * phase)
    third = s3 * math.cos(3 * phase) + c3 * math.sin(3 * phase)
    return -2 * second / (fundamental * amplitude), -4 * third / (fundamental * amplitude ** 2)


def sampled_tone(path):
    """The preamp output at each sampling edge after the settling time, whole cycles of 1 kHz."""
    try:
        time, vdiff, clock, _ = load(path)
    except (OSError, ValueError) as error:
        raise ExtractError(str(error))
    edges = sample_times(time, clock)
    edges = edges[edges >= START]
    per_cycle = int(round(FS / 1e3))
    cycles = len(edges) // per_cycle
    if cycles < 1:
        raise ExtractError(f"only {len(edges)} sampling edges after {START * 1e3:.2f} ms")
    edges = edges[:cycles * per_cycle]
    return np.interp(edges, time, vdiff), cycles


def pole_frequency(frequency, gain, reference_hz=1e3):
    """First frequency above the reference where the gain falls 3 dB below its value there."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(gain))
    start = np.interp(reference_hz, frequency, magnitude)
    level = start / math.sqrt(2)
    for k in range(len(frequency) - 1):
        if frequency[k] >= reference_hz and magnitude[k] > level >= magnitude[k + 1]:
            a, b = math.log(magnitude[k]), math.log(magnitude[k + 1])
            share = (a - math.log(level)) / (a - b)
            return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
    raise ExtractError("the gain never falls 3 dB within the sweep")


def staircase():
    """Comparator inputs per cycle: a kick down, a ramp up, a kick up, a ramp down."""
    half = STAIR_STEP * (STAIR_LEVELS - 1) / 2
    ramp = list(np.linspace(-half, half, STAIR_LEVELS))
    return [-STAIR_KICK] + ramp + [STAIR_KICK] + ramp[::-1]


def thresholds(inputs, decisions):
    """Offset and hysteresis of the comparator from a staircase run: the up ramp follows
    a low decision, the down ramp a high one. A 1 means the input was read as positive."""
    inputs = list(inputs)
    decisions = list(decisions)
    levels = STAIR_LEVELS
    if len(inputs) != 2 * levels + 2 or len(decisions) != len(inputs):
        raise ExtractError(f"expected {2 * levels + 2} decisions, got {len(decisions)}")
    if decisions[0] != 0 or decisions[levels + 1] != 1:
        raise ExtractError("the comparator did not follow the kicks before the ramps")
    edges = []
    for start, before, after in ((1, 0, 1), (levels + 2, 1, 0)):
        ramp = decisions[start:start + levels]
        values = inputs[start:start + levels]
        if any(bit not in (0, 1) for bit in ramp):
            raise ExtractError("a decision is neither 0 nor 1")
        if after not in ramp or ramp[0] != before:
            raise ExtractError("the threshold lies outside the staircase")
        flip = ramp.index(after)
        if any(bit != after for bit in ramp[flip:]):
            raise ExtractError("the decisions flip more than once on a ramp")
        edges.append((values[flip - 1] + values[flip]) / 2)
    rising, falling = edges
    return (rising + falling) / 2, rising - falling


def comparator_decisions(text):
    """Per-cycle decisions that the comparator deck echoes as 'decision K INPUT Y'."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "decision":
            if len(words) != 4:
                raise ExtractError(f"unparsed decision line: {line.strip()}")
            try:
                rows[int(float(words[1]))] = (float(words[2]), int(float(words[3])))
            except ValueError:
                raise ExtractError(f"unparsed decision line: {line.strip()}")
    if not rows or sorted(rows) != list(range(len(rows))):
        raise ExtractError("decision lines missing or out of order")
    return [rows[k][0] for k in range(len(rows))], [rows[k][1] for k in range(len(rows))]


# Block runs

GAIN_CONTROL = """
ac dec 20 100 10meg
let preamp_gain = (v(OUTP) - v(OUTN)) / v(MIC)
wrdata preamp_gain.txt preamp_gain
"""

PREAMP_CONTROL = """
* input-referred spectra, amplifier alone and with the junctions, on noise1's frequency scale
setplot noise1
let amplifier_in = onoise_spectrum^2 / ac1.h2
let whole_in = noise3.onoise_spectrum^2 / ac1.h2
wrdata preamp_spectra.txt amplifier_in whole_in

* gain and pole, junction resistors out again
alter Rjp = 1e18
alter Rjn = 1e18
{gain}
* supply path at the square wave's fundamental, into the output and the references
alter Vsrc acmag=0
alter Vdd acmag=1
ac lin 1 {supply_hz} {supply_hz}
let supply_path = v(OUTP) - v(OUTN)
let reference_path = v(VREFP) - v(VREFN)
let supply_re = real(supply_path)
let supply_im = imag(supply_path)
let reference_re = real(reference_path)
print supply_re supply_im reference_re
alter Vdd acmag=0
alter Vsrc acmag=1

* DAC levels from the references under their load
op
let dac_level = v(VREFP) - v(VREFN)
print dac_level

.endc
"""

LINEAR_PREAMP_CONTROL = """
.control
set num_threads=1

* DAC levels from the references under their load
op
let dac_level = v(VREFP) - v(VREFN)
print dac_level

* gain and pole
{gain}
* capsule onto MIC at the tone
ac lin 1 {tone_hz} {tone_hz}
let mic_transfer = mag(v(MIC) / v(SOURCE))
print mic_transfer
.endc
"""

# The converter bench drives MIC from the capsule with no pad between them
NO_MIC_PAD = [(r"^xcap SOURCE MIC_BOARD capsule$", "xcap SOURCE MIC capsule"),
              (r"^xpmic MIC_BOARD MIC pad$", "* no MIC pad, as in the converter bench")]

SAMPLED_NOISE_CONTROL = """
* Differential voltage across each Ci, which holds the charge that PH2 leaves behind
Eci1 ci1_diff 0 vol='v(b_o1p) - v(b_s1p) - v(b_o1n) + v(b_s1n)'
Eci2 ci2_diff 0 vol='v(b_o2p) - v(b_s2p) - v(b_o2n) + v(b_s2n)'

.control
set num_threads=1
op
alter Vin acmag=1

* Noise across each Ci in PH2, above the band
noise v(ci1_diff) Vin dec 20 100k 1g
noise v(ci2_diff) Vin dec 20 100k 1g
let int1_out_noise = noise2.onoise_total
let int2_out_noise = noise4.onoise_total
print int1_out_noise int2_out_noise
.endc
"""

COMPARATOR_CONTROL = """
.control
set num_threads=1
save v(cmp) v(y) v(diff)
let period = 390.625n
let clock_delay = 0.5u
let ncycles = {cycles}
let tstop = clock_delay + ncycles * period
tran 0.1n $&tstop 0 0.2n

* Decision 20 ns after each strobe
let half = vecmax(v(cmp)) / 2
let k = 0
while k < ncycles
  let tfrom = clock_delay + k * period - 5n
  let tstrobe = -1
  meas tran tstrobe when v(cmp)=$&half rise=1 from=$&tfrom
  let tsample = tstrobe + 20n
  let ylate = -1
  meas tran ylate find v(y) at=$&tsample
  let source = 0
  meas tran source find v(diff) at=$&tstrobe
  let got = ylate gt half
  if tstrobe < 0 | ylate < -0.5
    let got = -1
  end
  echo "decision $&k $&source $&got"
  let k = k + 1
end
.endc
"""


def stair_source(inputs, period=390.625e-9, delay=0.5e-6):
    """PWL source that holds each input through its strobe and changes at the strobe's fall."""
    points = [f"0 {inputs[0]:.6g}"]
    for k in range(1, len(inputs)):
        change = delay + (k - 0.5) * period
        points.append(f"{change:.6e} {inputs[k - 1]:.6g} {change + 1e-9:.6e} {inputs[k]:.6g}")
    return "Vdiff diff 0 pwl(" + "\n+ ".join(points) + ")"


def capacitor_ratios(header, netlist_text, views, folder, info):
    """Each integrator capacitor at the corner: MIM values of each size, then the plates."""
    sizes = mim_sizes(netlist_text)
    lines = ["MIM values at the corner", f".include {header}"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"V{k} n{k} 0 dc 0 ac 1", f"X{k} n{k} 0 {MIM} w={w} l={l}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines.append(f"let c{k} = imag(-i(V{k})) / (2 * pi * 1meg)")
        lines.append(f"print c{k}")
    lines += [".endc", ".end"]
    output = run_ngspice("mim_units", "\n".join(lines) + "\n", folder)
    values = figures(output, [f"c{k}" for k in range(len(sizes))])
    unit = {size: values[f"c{k}"] for k, size in enumerate(sizes)}
    caps = plate_capacitances(netlist_text, unit)
    for name, value in caps.items():
        info[f"{name}_ff"] = (value * 1e15, views[PLATES.get(name, TEE)[0]])
    return caps


def preamp_response(folder, info, preamp_view):
    """Gain at 1 kHz and pole of the AC run that the preamp deck wrote."""
    response = read_columns(os.path.join(folder, "preamp_gain.txt"), 3)
    gain_curve = response[:, 1] + 1j * response[:, 2]
    gain = float(np.interp(1e3, response[:, 0], np.abs(gain_curve)))
    pole = pole_frequency(response[:, 0], gain_curve)
    info["preamp_gain_db"] = (20 * math.log10(gain), preamp_view)
    info["preamp_pole_khz"] = (pole / 1e3, preamp_view)
    return gain, pole


def ota_figures(header, netlist, folder, views, info):
    """DC gain of the OTA and the crossover of each integrator's loop in PH2 under its load."""
    output = run_ngspice("ota_gain", compose("ota_gain", None, header, netlist), folder)
    ota_gain = 10 ** (figures(output, ["dc_gain_db"])["dc_gain_db"] / 20)
    output = run_ngspice("stability", compose("stability", None, header, netlist), folder)
    crossover = figures(output, ["fc_mhz_ota1_dm_ph2", "fc_mhz_ota2_dm_ph2"])
    info["ota_gain_db"] = (20 * math.log10(ota_gain), views["ota"])
    info["ota1_crossover_mhz"] = (crossover["fc_mhz_ota1_dm_ph2"], views["ota"])
    info["ota2_crossover_mhz"] = (crossover["fc_mhz_ota2_dm_ph2"], views["ota"])
    return ota_gain, crossover["fc_mhz_ota1_dm_ph2"] * 1e6, crossover["fc_mhz_ota2_dm_ph2"] * 1e6


def comparator_figures(header, netlist, folder, views, info):
    """Offset and hysteresis from a staircase up and down."""
    inputs = staircase()
    control = COMPARATOR_CONTROL.format(cycles=len(inputs))
    deck = compose("comparator_small", control, header, netlist,
                   edits=[(r"^Vdiff diff 0 pwl\((?s:.*?)\)\n", stair_source(inputs) + "\n")])
    output = run_ngspice("comparator", deck, folder)
    measured, decisions = comparator_decisions(output)
    if any(abs(a - b) > 1e-6 for a, b in zip(measured, inputs)):
        raise ExtractError("the comparator deck read other inputs than the staircase")
    offset, hysteresis = thresholds(inputs, [int(d) for d in decisions])
    info["comparator_offset_uv"] = (offset * 1e6, views["comparator"])
    info["comparator_hysteresis_uv"] = (hysteresis * 1e6, views["comparator"])
    return offset, hysteresis


def loop_params(caps, preamp, otas, comparator, dac_level, terms):
    """The model's parameter list from the block figures, with the noise, distortion and
    supply terms given apart."""
    gain, pole = preamp
    ota_gain, crossover1, crossover2 = otas
    offset, hysteresis = comparator
    params = {
        "sample_rate_hz": SAMPLE_RATE,
        "preamp_gain": gain,
        "preamp_pole_hz": pole,
        "preamp_k2": terms["preamp_k2"],
        "preamp_k3": terms["preamp_k3"],
        "preamp_white_v2_hz": terms["preamp_white_v2_hz"],
        "preamp_flicker_v2": terms["preamp_flicker_v2"],
        "preamp_junction_v2_hz": terms["preamp_junction_v2_hz"],
        "supply_gain": terms["supply_gain"],
        "reference_gain": terms["reference_gain"],
        "supply_vpp": 0.0,
        "supply_hz": SUPPLY_HZ,
        "cs1_ci1": caps["cs1"] / caps["ci1"],
        "cr_ci1": caps["cr"] / caps["ci1"],
        "cs2_ci2": caps["cs2"] / caps["ci2"],
        "cd2_ci2": caps["cd2"] / caps["ci2"],
        "ota1_gain": ota_gain,
        "ota2_gain": ota_gain,
        "ota1_crossover_hz": crossover1,
        "ota2_crossover_hz": crossover2,
        "transfer_s": TRANSFER_S,
        "int1_noise_v2": terms["int1_noise_v2"],
        "int2_noise_v2": terms["int2_noise_v2"],
        "comparator_offset_v": offset,
        "comparator_hysteresis_v": hysteresis,
        "dac_level_v": dac_level,
        "noise_on": terms["noise_on"],
    }
    return params


# Terms that the converter's model run leaves at zero
QUIET_TERMS = {
    "preamp_k2": 0.0,
    "preamp_k3": 0.0,
    "preamp_white_v2_hz": 0.0,
    "preamp_flicker_v2": 0.0,
    "preamp_junction_v2_hz": 0.0,
    "supply_gain": 0.0,
    "reference_gain": 0.0,
    "int1_noise_v2": 0.0,
    "int2_noise_v2": 0.0,
    "noise_on": 0.0,
}


def extract(header, netlist, folder, temperature):
    """Run the block decks and return the model's parameters and the figures behind them."""
    with open(netlist) as handle:
        netlist_text = handle.read()
    views = cell_views(netlist_text)
    info = {}
    caps = capacitor_ratios(header, netlist_text, views, folder, info)

    # The preamp's distortion run is the longest block run: it goes on beside the others
    distortion_run = Started("preamp_thd", compose("preamp_thd", None, header, netlist), folder)

    # Preamp: noise, gain, pole, supply path, distortion
    control = PREAMP_CONTROL.format(supply_hz=SUPPLY_HZ, gain=GAIN_CONTROL.strip() + "\n")
    deck = compose("preamp_noise", None, header, netlist, edits=[(r"^\.endc\s*$", control.strip() + "\n")])
    output = run_ngspice("preamp", deck, folder)
    printed = figures(output, ["vn_uvrms", "vn_amp_uvrms", "vn_junction_uvrms", "supply_re", "supply_im",
                               "reference_re", "dac_level"])
    preamp_view = " and ".join(sorted({views[cell] for cell in ("g1", "a1", "prefb")}))
    spectra = read_columns(os.path.join(folder, "preamp_spectra.txt"), 4)
    frequency, amplifier, whole = spectra[:, 0], spectra[:, 1], spectra[:, 3]
    white, flicker = fit_amplifier_noise(frequency, amplifier)
    junction = fit_junction_noise(frequency, whole - amplifier)
    fitted = integrated_rms(frequency, white + flicker / frequency + junction / frequency ** 2)
    info["preamp_noise_uvrms"] = (printed["vn_uvrms"], preamp_view)
    info["preamp_noise_fitted_uvrms"] = (fitted * 1e6, preamp_view + " spectrum, as the model's generators fit it")
    preamp = preamp_response(folder, info, preamp_view)

    # OTAs: DC gain, crossover of each loop in PH2 under its load, sampled noise in PH2
    otas = ota_figures(header, netlist, folder, views, info)
    output = run_ngspice("sampled_noise", compose("stability", SAMPLED_NOISE_CONTROL, header, netlist), folder)
    sampled = figures(output, ["int1_out_noise", "int2_out_noise"])
    kt = BOLTZMANN * (temperature + 273.15)
    cs1_ci1 = caps["cs1"] / caps["ci1"]
    cs2_ci2 = caps["cs2"] / caps["ci2"]

    # Cr's T-network samples its own kT/C beside Cs1 on the load it puts on the summing node
    int1_noise = (2 * kt * (caps["cs1"] + caps["cr_load"]) / caps["cs1"] ** 2
                  + (sampled["int1_out_noise"] / cs1_ci1) ** 2)

    # int2's DAC capacitor samples its own kT/C beside Cs2, referred here through Cs2
    int2_noise = 2 * kt * (caps["cs2"] + caps["cd2"]) / caps["cs2"] ** 2 + (sampled["int2_out_noise"] / cs2_ci2) ** 2
    estimate = "{} of {} with the {} of the OTA, an estimate from .noise in PH2 and kT/C in PH1"
    info["int1_noise_uvrms"] = (math.sqrt(int1_noise) * 1e6, estimate.format(views["int1_sc"], "int1_sc", views["ota"]))
    info["int2_noise_uvrms"] = (math.sqrt(int2_noise) * 1e6, estimate.format(views["int2_sc"], "int2_sc", views["ota"]))

    comparator = comparator_figures(header, netlist, folder, views, info)

    # Distortion from the preamp's own distortion run, sampled at the falls of PH1E
    output = distortion_run.finish()
    amplitude = figures(output, ["mic_mvpp"])["mic_mvpp"] / 2e3
    samples, cycles = sampled_tone(os.path.join(folder, "preamp_thd.txt"))
    k2, k3 = harmonic_coefficients(samples, cycles, amplitude)
    info["preamp_thd_dbc"] = (thd_dbc(samples, cycles), preamp_view)
    info["preamp_hd2_dbc"] = (20 * math.log10(abs(k2) * amplitude / 2 + 1e-30), preamp_view)
    info["preamp_hd3_dbc"] = (20 * math.log10(abs(k3) * amplitude ** 2 / 4 + 1e-30), preamp_view)
    terms = {
        "preamp_k2": k2,
        "preamp_k3": k3,
        "preamp_white_v2_hz": white,
        "preamp_flicker_v2": flicker,
        "preamp_junction_v2_hz": junction,
        "supply_gain": printed["supply_re"],
        "reference_gain": printed["reference_re"],
        "int1_noise_v2": int1_noise,
        "int2_noise_v2": int2_noise,
        "noise_on": 1.0,
    }
    params = loop_params(caps, preamp, otas, comparator, printed["dac_level"], terms)
    return params, info


def extract_linear(header, netlist, folder, tone_hz):
    """The short block runs that set the model's signal path (capacitors, preamp gain and pole,
    OTAs, comparator, DAC level), with every noise, distortion and supply term at zero.
    Also returns the capsule's transfer onto MIC at the tone, with no MIC pad."""
    with open(netlist) as handle:
        netlist_text = handle.read()
    views = cell_views(netlist_text)
    info = {}
    caps = capacitor_ratios(header, netlist_text, views, folder, info)

    # Preamp: DAC level, gain, pole and the capsule's transfer
    control = LINEAR_PREAMP_CONTROL.format(gain=GAIN_CONTROL.strip(), tone_hz=f"{tone_hz:.9g}")
    deck = compose("preamp_noise", control, header, netlist, edits=NO_MIC_PAD)
    output = run_ngspice("preamp_linear", deck, folder)
    printed = figures(output, ["dac_level", "mic_transfer"])
    preamp_view = " and ".join(sorted({views[cell] for cell in ("g1", "a1", "prefb")}))
    preamp = preamp_response(folder, info, preamp_view)
    info["mic_transfer"] = (printed["mic_transfer"], preamp_view + " preamp's input behind the capsule, no MIC pad")

    otas = ota_figures(header, netlist, folder, views, info)
    comparator = comparator_figures(header, netlist, folder, views, info)
    params = loop_params(caps, preamp, otas, comparator, printed["dac_level"], QUIET_TERMS)
    return params, info, printed["mic_transfer"]


def write_params(path, params, command):
    with open(path, "w") as handle:
        handle.write(f"# Generated by {command}; do not edit\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ExtractError(f"{path}:{number}: expected 'name value'")
            try:
                params[words[0]] = float(words[1])
            except ValueError:
                raise ExtractError(f"{path}:{number}: not a number: {words[1]}")
    return params
