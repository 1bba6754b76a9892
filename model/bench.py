#!/usr/bin/env python3
"""Model bench: block runs for the parameters, then the real-number model"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract  # noqa: E402
import spectrum  # noqa: E402

ROOT = extract.ROOT
SOURCES = [os.path.join(ROOT, "model", "mic_frontend_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
LENGTH = 2 ** 16
SETTLE = 4096
TONE_BIN = 29
LEVELS = (-40.0, -30.0, -20.0, -15.0, -12.0, -10.0, -8.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0)
QUIET_LEVELS = (-6.0, -4.0, -3.0)
SUPPLY_PP = 0.1
PSR_CYCLES = 2 ** 17

# Noise sources run alone at ten times their amplitude, because the quantization noise
# scatters by several percent in power from run to run and would swamp a small share
BOOST = 10.0
PREAMP_NOISE = ("preamp_white_v2_hz", "preamp_flicker_v2", "preamp_junction_v2_hz")
DISTORTION = ("preamp_k2", "preamp_k3")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def describe(views):
    """Which blocks of the run are schematics and which extracted layout."""
    groups = {}
    for cell, view in sorted(views.items()):
        groups.setdefault(view, []).append(cell)
    return "; ".join(f"{view}: {', '.join(cells)}" for view, cells in sorted(groups.items()))


def report(name, value, source):
    print(f"{name} = {value:.6g}")
    print(f"  {name} comes from the {source}")


def alone(params, source, boost=BOOST):
    """Parameters with one source of the budget on and every other noise and distortion term off;
    a noise source is raised to boost times its amplitude."""
    noises = {"preamp": PREAMP_NOISE, "int1": ("int1_noise_v2",), "rest": ("int2_noise_v2",)}
    if source not in ("quantization", "distortion") and source not in noises:
        raise BenchError(f"no source named {source}")
    quiet = dict(params, noise_on=0.0)
    for name in PREAMP_NOISE + DISTORTION + ("int1_noise_v2", "int2_noise_v2"):
        quiet[name] = 0.0

    # Turn on the one source
    if source == "distortion":
        quiet.update({name: params[name] for name in DISTORTION})
    elif source in noises:
        quiet["noise_on"] = 1.0
        quiet.update({name: params[name] * boost ** 2 for name in noises[source]})
    return quiet


def in_band_uv(mean_square, full_scale):
    """Root of a mean square in full scale squared, in microvolts at the modulator input."""
    return math.sqrt(mean_square) * full_scale * 1e6


class Model:
    """The model compiled once in Icarus; each run rewrites its parameter file."""

    def __init__(self, folder, seed=None):
        self.folder = folder
        self.params_path = os.path.join(folder, "run_params.txt")
        self.binary = os.path.join(folder, "model_tb.vvp" if seed is None else f"model_tb_seed{seed}.vvp")
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
        # The noise generators' seed is a macro of the testbench, 1 unless given
        defines = [] if seed is None else [f"-DMODEL_SEED={int(seed)}"]
        command = ["iverilog", "-g2012", f'-DMODEL_PARAMS="{self.params_path}"'] + defines + ["-o", self.binary] + SOURCES
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)

    def run(self, params, name, amplitude=0.0, frequency=1e3, cycles=LENGTH, settle=SETTLE, onset=0.0):
        extract.write_params(self.params_path, params, "model/bench.py for the run " + name)
        bits = os.path.join(self.folder, f"bits_{name}.txt")
        if os.path.exists(bits):
            os.remove(bits)
        command = ["vvp", "-n", self.binary, f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.9g}",
                   f"+cycles={cycles}", f"+settle={settle}", f"+onset={onset:.9g}", f"+out={bits}"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output.upper() or "ERROR" in output.upper():
            raise BenchError(f"model run {name} failed:\n{output}")
        stream = spectrum.read_bits(bits)
        if len(stream) != cycles:
            raise BenchError(f"model run {name} wrote {len(stream)} bits, expected {cycles}")
        return stream


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="also copy the extracted parameters to this file")
    arguments = parser.parse_args()
    started = time.time()
    env = environment()
    folder = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]

    # Block runs
    params, info = extract.extract(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, float(env["SIGNOFF_TEMP"]))
    with open(env["SIGNOFF_NETLIST"]) as handle:
        views = extract.cell_views(handle.read())
    print(f"model: blocks at {corner}: {describe(views)}")
    for name, (value, source) in info.items():
        report(name, float(value), source)
    extracted = os.path.join(folder, "params.txt")
    extract.write_params(extracted, params, f"model/bench.py at corner {corner} (make model CORNER={corner})")
    if arguments.params:
        shutil.copyfile(extracted, arguments.params)
    print(f"model: parameters in {extracted}, {time.time() - started:.0f} s", flush=True)

    # Level sweep with every noise source on
    model = Model(folder)
    full_scale = params["dac_level_v"]
    frequency = TONE_BIN * extract.SAMPLE_RATE / LENGTH
    source = "model, on " + describe(views)
    sndr = []
    whole = {}
    for level in LEVELS:
        amplitude = full_scale * 10 ** (level / 20) / params["preamp_gain"]
        stream = model.run(params, f"level{level:+.0f}", amplitude, frequency)
        value, _, read_level = spectrum.tone_figures(stream, TONE_BIN)
        sndr.append(value)
        whole[level] = spectrum.band_power(stream, TONE_BIN)[0]
        print(f"model: {level:+.0f} dBFS asked, {read_level:+.2f} dBFS read, SNDR {value:.2f} dB", flush=True)
    best, best_level = spectrum.peak(list(LEVELS), sndr)
    print(f"model: peak SNDR at {best_level:+.0f} dBFS")
    report("sndr_db", best, source)

    # Each source of the budget alone at the peak level, in band at the modulator input
    amplitude = full_scale * 10 ** (best_level / 20) / params["preamp_gain"]
    alone_power = {}
    for name in ("quantization", "preamp", "int1", "distortion", "rest"):
        stream = model.run(alone(params, name), f"alone_{name}", amplitude, frequency)
        alone_power[name] = spectrum.band_power(stream, TONE_BIN)
    quantization, quantization_harmonics = alone_power["quantization"]
    shares = {"quantization": in_band_uv(quantization, full_scale)}
    for name in ("preamp", "int1", "distortion", "rest"):
        if name == "distortion":
            value = spectrum.share(alone_power[name][1], quantization_harmonics)
        else:
            value = spectrum.share(alone_power[name][0], quantization, BOOST)
        shares[name] = value * full_scale * 1e6
    about = {
        "quantization": "every noise and distortion term off",
        "preamp": f"the preamp's noise alone at {BOOST:g} times its amplitude, quantization taken out",
        "int1": f"the first integrator's sampled noise alone at {BOOST:g} times its amplitude, quantization "
                "taken out",
        "distortion": "the preamp's distortion alone, in the bins of harmonics 2 to 5, quantization's "
                      "own power there taken out",
        "rest": f"the second integrator's sampled noise alone at {BOOST:g} times its amplitude, "
                "quantization taken out",
    }
    for name, value in shares.items():
        report(f"share_{name}_uv", value, f"{source}, at {best_level:+.0f} dBFS, {about[name]}")
    total = in_band_uv(whole[best_level], full_scale)
    summed = math.sqrt(sum(math.copysign(value ** 2, value) for value in shares.values()))
    print(f"model: in band at {best_level:+.0f} dBFS with every source on {total:.1f} uV, "
          f"the shares' root sum of squares {summed:.1f} uV")
    in_band = math.sqrt(params["int1_noise_v2"] * 2 * spectrum.BAND / params["sample_rate_hz"])
    report("int1_noise_uv", in_band * 1e6, "model's parameter in band, from the " + info["int1_noise_uvrms"][1])

    # Noiseless runs: quantization alone, the harmonics' bins left out of the noise
    quiet = dict(params, noise_on=0.0)
    for level in QUIET_LEVELS:
        amplitude = full_scale * 10 ** (level / 20) / params["preamp_gain"]
        stream = model.run(quiet, f"quiet{level:+.0f}", amplitude, frequency)
        _, value, _ = spectrum.tone_figures(stream, TONE_BIN)
        report(f"sqnr_m{abs(level):.0f}_db", value, source + ", every noise source off")

    # Supply square wave with MIC quiet, through the preamp's and the references' paths
    ripple = dict(params, supply_vpp=SUPPLY_PP)
    stream = model.run(ripple, "supply", 0.0, frequency, cycles=PSR_CYCLES)
    line = spectrum.line_amplitude(stream, params["supply_hz"])
    rejection = spectrum.rejection_db(SUPPLY_PP, line, full_scale)
    print(f"model: {params['supply_hz']:.0f} Hz line in the stream {20 * math.log10(line):.1f} dBFS")
    report("psr_db", rejection, source + ", supply path from the preamp's AC run, references fixed")
    print(f"model: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, extract.ExtractError, spectrum.SpectrumError, subprocess.TimeoutExpired,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
