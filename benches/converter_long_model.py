#!/usr/bin/env python3
"""The model on the long converter record's stimulus: the model's block runs at the corner, then
the model on the same tone, level and record length as the long transistor run, read through the
same window and SNDR, once for each of several noise seeds and once with every noise term off"""

import math
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import bench  # noqa: E402
import converter  # noqa: E402
import converter_long_post  # noqa: E402
import extract  # noqa: E402
import spectrum  # noqa: E402

DECK = "converter_long"
SEEDS = tuple(range(1, 9))
MODEL_CELLS = converter.MODEL_CELLS


class BenchError(Exception):
    pass


def spread(values):
    """Mean, lowest and highest of the records' SNDR in dB; the mean is of the decibels."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError("no records, or a record with no finite SNDR")
    return sum(values) / len(values), min(values), max(values)


def run_length(env, deck_cycles):
    """Cycles to run and bits to read: the long deck's own, or those of a transistor run that
    ended early, given as SIGNOFF_CYCLES (its last CLK rise) and SIGNOFF_RECORD (`--at`)."""
    try:
        cycles = int(float(env.get("SIGNOFF_CYCLES", deck_cycles)))
        record = converter_long_post.record_length(str(int(float(env.get("SIGNOFF_RECORD",
                                                                        converter_long_post.RECORD)))))
    except ValueError as error:
        raise BenchError(f"bad SIGNOFF_CYCLES or SIGNOFF_RECORD ({error})")
    except converter_long_post.WaveError as error:
        raise BenchError(str(error))
    if not record <= cycles <= deck_cycles:
        raise BenchError(f"{cycles} cycles cannot hold a record of {record} bits within the deck's {deck_cycles}")
    return cycles, record


def record_sndr(stream, record=converter_long_post.RECORD, lowest=1):
    """SNDR and level of the last record of the model's stream, read as the bench reads DOUT,
    with the band counted from bin lowest as the long run's post counts it."""
    bits = converter.as_read(stream)
    if len(bits) < record:
        raise BenchError(f"the model wrote {len(bits)} bits, the record needs {record}")
    try:
        return converter_long_post.sndr(bits[-record:], lowest)
    except converter_long_post.WaveError as error:
        raise BenchError(str(error))


def main():
    started = time.time()
    env = bench.environment()
    folder = env["SIGNOFF_DIR"]
    with open(env["SIGNOFF_NETLIST"]) as handle:
        views = extract.cell_views(handle.read())
    timing = converter.stimulus(extract.compose(DECK, None, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    cycles, record = run_length(os.environ, timing["cycles"])

    # Block runs: every parameter with its noise and distortion, and the capsule's transfer onto MIC
    params, info = extract.extract(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, float(env["SIGNOFF_TEMP"]))
    _, _, mic_transfer = extract.extract_linear(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                                                timing["frequency"])
    extract.write_params(os.path.join(folder, "params.txt"), params,
                         f"benches/converter_long_model.py at corner {env['SIGNOFF_CORNER']}")
    blocks = {cell: view for cell, view in views.items() if cell in MODEL_CELLS}
    source = "model, on block runs at the corner of " + bench.describe(blocks)
    print(f"model_long: parameters from block runs in {time.time() - started:.0f} s", flush=True)

    # The long deck's tone as it reaches MIC, from the step at which it reaches the sampling edge
    amplitude = timing["source_amplitude"] * mic_transfer
    onset = converter.model_onset(timing)
    print(f"model_long: {cycles} cycles, MIC {2e3 * amplitude:.2f} mVpp at {timing['frequency'] / 1e3:g} kHz "
          f"from step {onset:.2f}; SNDR of the last {record} bits, Hann window", flush=True)
    sndr, above, levels = [], [], []
    for seed in SEEDS:
        model = bench.Model(folder, seed)
        stream = model.run(params, f"long_seed{seed}", amplitude, timing["frequency"], cycles=cycles,
                           settle=0, onset=onset)
        value, level = record_sndr(stream, record)
        sndr.append(value)
        above.append(record_sndr(stream, record, lowest=2)[0])
        levels.append(level)
        print(f"model_long: seed {seed}: SNDR {value:.2f} dB at {level:+.2f} dBFS, {above[-1]:.2f} dB above 1 kHz",
              flush=True)
    mean, low, high = spread(sndr)
    above_mean, above_low, above_high = spread(above)
    quiet = bench.Model(folder).run(dict(params, noise_on=0.0), "long_quiet", amplitude, timing["frequency"],
                                    cycles=cycles, settle=0, onset=onset)
    quiet_sndr, _ = record_sndr(quiet, record)

    records = f"{len(SEEDS)} records of {record} bits ending at cycle {cycles}, seeds {SEEDS[0]} to {SEEDS[-1]}"
    bench.report("model_mic_mvpp", 2e3 * amplitude, source)
    bench.report("model_long_sndr_db", mean, f"{source}, mean of {records}")
    bench.report("model_long_sndr_min_db", low, f"{source}, lowest of {records}")
    bench.report("model_long_sndr_max_db", high, f"{source}, highest of {records}")
    bench.report("model_long_sndr_above_1k_db", above_mean, f"{source}, mean of {records}, band from bin 2")
    bench.report("model_long_sndr_above_1k_min_db", above_low, f"{source}, lowest of {records}, band from bin 2")
    bench.report("model_long_sndr_above_1k_max_db", above_high, f"{source}, highest of {records}, band from bin 2")
    bench.report("model_long_level_dbfs", spread(levels)[0], f"{source}, mean of {records}")
    bench.report("model_long_quiet_sndr_db", quiet_sndr, f"{source}, every noise term off, distortion kept")
    print(f"model_long: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, bench.BenchError, converter.BenchError, extract.ExtractError, spectrum.SpectrumError,
            subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"model_long: {error}", file=sys.stderr)
        sys.exit(1)
