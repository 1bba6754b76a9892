#!/usr/bin/env python3
"""Converter bench: the whole circuit and the model on the same input"""

import math
import os
import re
import signal
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import bench  # noqa: E402
import converter_post  # noqa: E402
import extract  # noqa: E402
import spectrum  # noqa: E402

DECK = "converter"
WAVES = "converter_waves.txt"
PRINTED = ("tran_points", "idd_ua", "int1_peak_mv", "int2_peak_mv")
MEASURED = ("idd_avg", "peak_o1p", "peak_o1n", "peak_o2p", "peak_o2n")
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s+(?:from|at)=")
MODEL_CELLS = ("g1", "a1", "prefb", "ota", "int1_sc", "int2_sc", "comparator")
PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SOURCE = re.compile(r"^Vsource\s+\S+\s+\S+\s+sin\(\s*0\s+\{source_amplitude\}\s+(\S+)\s+(\S+)\s*\)\s*$",
                    re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def stimulus(text):
    """Clock and tone of the converter deck: period, clock delay, cycles, source amplitude,
    tone frequency and the time at which the tone starts."""
    found = {}
    for match in PARAM.finditer(text):
        if match[1].lower() in found:
            raise BenchError(f"the deck sets {match[1]} twice")
        found[match[1].lower()] = match[2]
    names = ("period", "clock_delay", "cycles", "source_amplitude")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("the deck sets no " + ", ".join(missing))
    sources = SOURCE.findall(text)
    if len(sources) != 1:
        raise BenchError(f"expected one Vsource sin(0 {{source_amplitude}} F DELAY), found {len(sources)}")
    try:
        values = {name: extract._value(found[name]) for name in names}
        values["frequency"] = extract._value(sources[0][0])
        values["onset"] = extract._value(sources[0][1])
    except extract.ExtractError as error:
        raise BenchError(f"the deck's stimulus: {error}")
    cycles = values["cycles"]
    if cycles != int(cycles) or cycles < converter_post.RECORD:
        raise BenchError(f"the deck runs {cycles:g} cycles, fewer than a record of {converter_post.RECORD}")
    values["cycles"] = int(cycles)
    if min(values["period"], values["frequency"], values["source_amplitude"]) <= 0 or values["onset"] < 0:
        raise BenchError("the deck's period, tone and amplitude must be positive and its onset not negative")
    per_record = values["frequency"] * values["period"] * converter_post.RECORD
    if abs(per_record - 1) > 1e-6:
        raise BenchError(f"the tone makes {per_record:.4f} cycles in a record of {converter_post.RECORD}, not one")
    return values


def measures(text, names):
    """Results of ngspice's meas lines (name = value at= or from= ...), each there once and finite."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise BenchError(f"{match[1]} measured twice")
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"unparsed measure line: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing measures: " + ", ".join(missing))
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError("a measure is not finite")
    return {name: found[name] for name in names}


def model_onset(timing, lead=converter_post.PREAMP_LEAD):
    """Step of the model, counted from the first rise of CLK, at which the tone reaches the
    preamp output that the sampling edge holds."""
    sample = timing["clock_delay"] + timing["period"] / 2 - lead
    return (timing["onset"] - sample) / timing["period"]


def as_read(decisions):
    """The model's decisions as the bench reads DOUT: each cycle's bit is on the pad at the
    next rise of CLK, so the stream starts one cycle late."""
    decisions = np.asarray(decisions, float)
    if decisions.ndim != 1 or len(decisions) < converter_post.RECORD + 1 or set(np.unique(decisions)) - {-1.0, 1.0}:
        raise BenchError("the model's stream is short or holds other values than +1 and -1")
    return np.concatenate(([-1.0], decisions[:-1]))


def level_dbfs(stream):
    """Fundamental of a +1/-1 stream through the converter's sinc3 and DFT, in dBFS."""
    level = abs(converter_post.tone(converter_post.sinc3(stream))) / converter_post.sinc3_gain(1)
    if not level > 1e-6:
        raise BenchError("the stream holds no fundamental")
    return 20 * math.log10(level)


def model_err_db(model_level, transistor_level):
    return model_level - transistor_level


def preamp_gain_db(params, frequency):
    """The model preamp's gain at a frequency, from its one-pole difference equation."""
    step = 1 - math.exp(-2 * math.pi * params["preamp_pole_hz"] / params["sample_rate_hz"])
    z = np.exp(2j * math.pi * frequency / params["sample_rate_hz"])
    return 20 * math.log10(params["preamp_gain"] * abs(step / (1 - (1 - step) / z)))


class Transient:
    """The whole-circuit deck, run by ngspice in the background."""

    def __init__(self, deck, folder):
        self.folder = folder
        self.path = os.path.join(folder, DECK + ".sp")
        self.log = os.path.join(folder, DECK + ".log")
        with open(self.path, "w") as handle:
            handle.write(deck)
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.path], cwd=folder, stdout=self.handle,
                                        stderr=subprocess.STDOUT)

    def wait(self):
        code = self.process.wait()
        self.handle.close()
        with open(self.log) as handle:
            output = handle.read()
        if code != 0:
            raise BenchError(f"{DECK}: ngspice exited with {code}, see {DECK}.log")
        for line in output.splitlines():
            if extract.FAILURE.search(line):
                raise BenchError(f"{DECK}: {line.strip()}")
        return output

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_model(env, views, timing):
    """Block runs at the corner, then the model on the converter's input; its figures."""
    folder = env["SIGNOFF_DIR"]
    params, info, mic_transfer = extract.extract_linear(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                                                        timing["frequency"])
    for name, (value, source) in info.items():
        bench.report("model_" + name, float(value), source)
    extract.write_params(os.path.join(folder, "params.txt"), params,
                         f"benches/converter.py at corner {env['SIGNOFF_CORNER']}")

    # Run the model noiseless on the tone as it reaches MIC
    amplitude = timing["source_amplitude"] * mic_transfer
    onset = model_onset(timing)
    print(f"converter: model run of {timing['cycles']} cycles, noiseless (noise_on 0, the preamp's noise, "
          "distortion and supply terms and both integrators' sampled noise at zero, so no seed is drawn); "
          f"MIC {2e3 * amplitude:.2f} mVpp at {timing['frequency'] / 1e3:g} kHz, starting at step {onset:.2f}",
          flush=True)
    model = bench.Model(folder)
    stream = model.run(params, "converter", amplitude, timing["frequency"], cycles=timing["cycles"], settle=0,
                       onset=onset)
    blocks = {cell: view for cell, view in views.items() if cell in MODEL_CELLS}
    source = "model, on block runs at the corner of " + bench.describe(blocks) + ", noiseless"
    figures = {
        "model_mic_mvpp": (2e3 * amplitude, source),
        "model_gain_10k_db": (preamp_gain_db(params, timing["frequency"]), source),
        "model_level_dbfs": (level_dbfs(as_read(stream)), source + ", through the converter's sinc3 and DFT"),
    }
    return figures


def main():
    started = time.time()
    env = bench.environment()
    folder = env["SIGNOFF_DIR"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD missing or not a number")
    with open(env["SIGNOFF_NETLIST"]) as handle:
        views = extract.cell_views(handle.read())
    deck = extract.compose(DECK, None, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    timing = stimulus(deck)

    # Start the transient, and stop it with the bench
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    transient = Transient(deck, folder)
    try:
        print(f"converter: transient started at {env['SIGNOFF_CORNER']}, blocks: {bench.describe(views)}",
              flush=True)

        # Run the model beside it. A failure here is raised only after the transistor
        # figures are printed, so that a broken model run does not hide them.
        failure = None
        try:
            model = run_model(env, views, timing)
        except (BenchError, bench.BenchError, extract.ExtractError, spectrum.SpectrumError,
                subprocess.TimeoutExpired, OSError, ValueError) as error:
            model, failure = {}, f"model: {error}"
        print(f"converter: model side done in {time.time() - started:.0f} s, waiting for the transient", flush=True)
        output = transient.wait()
    finally:
        transient.stop()
    print(f"converter: transient done in {time.time() - started:.0f} s", flush=True)

    # Print the transistor figures under the names of the former deck and post script
    printed = extract.figures(output, PRINTED)
    printed["tran_points"] = int(round(printed["tran_points"]))
    printed.update(measures(output, MEASURED))
    waves = converter_post.read_waves(os.path.join(folder, WAVES))
    measured = converter_post.measure(waves, timing["period"], timing["clock_delay"], timing["cycles"], vdd,
                                      converter_post.PREAMP_LEAD)
    print(f"converter: transistor figures from the whole circuit ({bench.describe(views)})")
    for name, value in list(printed.items()) + list(measured.items()):
        print(converter_post.figure_line(name, value))

    # Compare the model with the transistors
    if failure:
        raise BenchError(failure)
    for name, (value, source) in model.items():
        bench.report(name, value, source)
    difference = model_err_db(model["model_level_dbfs"][0], measured["level_dbfs"])
    bench.report("model_err_db", difference, "model's level_dbfs less the transistors' level_dbfs, the same sinc3 "
                 "and DFT over the same cycles")
    print(f"converter: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, bench.BenchError, extract.ExtractError, converter_post.WaveError, OSError,
            ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
