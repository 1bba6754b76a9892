# Isolation post script tests
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import isolation_post as post

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "isolation_post.py")
PERIOD = 390.625e-9
VDD = 1.8
CYCLES = 6


def ramp(time, start, rising, width=1e-9):
    """Clean 0 to VDD edge (or VDD to 0) centred on start."""
    shape = np.clip((time - start) / width + 0.5, 0, 1)
    return VDD * shape if rising else VDD * (1 - shape)


def make_run(driver_delays=(6e-9,), rail_bumps=(), output_steps=None, clock_delay=4e-9, extra_clock=None):
    """Synthetic run: PH1E falls at T/2 + kT, DOUT toggles driver_delays after each fall."""
    time = np.arange(0, (CYCLES + 0.6) * PERIOD, 0.1e-9)
    falls = 0.5 * PERIOD + np.arange(CYCLES + 1) * PERIOD
    ph1e = np.full_like(time, VDD)
    for k, fall in enumerate(falls):
        ph1e = np.minimum(ph1e, np.maximum(ramp(time, fall, False), ramp(time, fall + 0.5 * PERIOD, True)))
    dout = np.zeros_like(time)
    level = 0
    for k, fall in enumerate(falls[:CYCLES]):
        delay = driver_delays[k % len(driver_delays)]
        if delay is None:
            continue
        edge = ramp(time, fall + delay, level == 0)
        dout = np.where(time >= fall + delay - 0.5e-9, edge, dout)
        level = 1 - level
    vdd = np.full_like(time, VDD)
    for start, length, size in rail_bumps:
        vdd = vdd + np.where((time >= start) & (time < start + length), size, 0.0)
    output = np.zeros_like(time)
    if output_steps is not None:
        for fall, step in zip(falls, output_steps):
            output = output + np.where(time > fall + 0.25 * PERIOD, step, 0.0)
    phd = np.full_like(time, VDD)
    for fall in falls:
        phd = np.minimum(phd, np.maximum(ramp(time, fall + clock_delay, True),
                                         ramp(time, fall - 0.5 * PERIOD + clock_delay, False)))
    if extra_clock is not None:
        start, width = extra_clock
        phd = np.where((time >= start) & (time < start + width), 0.0, phd)
    dp = np.where(((time // PERIOD) % 2 == 0) & ((time % PERIOD) > 0.55 * PERIOD), VDD, 0.0)
    dn = np.where(((time // PERIOD) % 2 == 1) & ((time % PERIOD) > 0.55 * PERIOD), VDD, 0.0)
    return {"time": time, "ph1e": ph1e, "dout": dout, "vdd": vdd, "vss": np.zeros_like(time),
            "o1p": 0.9 + output / 2, "o1n": 0.9 - output / 2, "dp": dp, "dn": dn,
            "xoutdrv.phd": phd}


def write_run(path, run):
    names = ["time"] + list(post.COLUMNS)
    header = " ".join(["time"] + ["v(%s)" % name for name in post.COLUMNS])
    np.savetxt(path, np.column_stack([run[name] for name in names]), header=header, comments="")


def run_script(folder, **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **settings)
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def quiet_of(run):
    quiet = dict(run)
    quiet["dout"] = np.zeros_like(run["time"])
    quiet["vdd"] = np.full_like(run["time"], VDD)
    return quiet


def test_known_delay_reads_within_100_ps():
    print("known 6 ns driver delay")
    toggle = make_run(driver_delays=(6e-9,))
    result = post.figures(toggle, quiet_of(toggle), quiet_of(toggle))
    assert abs(result["edge_delay_ns"] - 6.0) < 0.1


def test_swapped_edge_does_not_pass():
    print("driver edge 6 ns ahead of the sampling edge")
    toggle = make_run(driver_delays=(-6e-9,))
    result = post.figures(toggle, quiet_of(toggle), quiet_of(toggle))
    assert result["edge_delay_ns"] < 0


@pytest.mark.parametrize("delays", [(5e-9, 9e-9), (9e-9, 5e-9)])
def test_least_delay_in_both_orders(delays):
    print("unequal delays", delays)
    toggle = make_run(driver_delays=delays)
    result = post.figures(toggle, quiet_of(toggle), quiet_of(toggle))
    assert abs(result["edge_delay_ns"] - 5.0) < 0.1


@pytest.mark.parametrize("order", [0, 1])
def test_least_settle_margin_in_both_orders(order):
    print("rail bumps of 50 and 150 ns, order", order)
    falls = 0.5 * PERIOD + np.arange(CYCLES) * PERIOD
    lengths = (50e-9, 150e-9) if order == 0 else (150e-9, 50e-9)
    bumps = [(falls[k] + 6e-9, lengths[k % 2], 5e-3) for k in range(CYCLES)]
    toggle = make_run(driver_delays=(6e-9,), rail_bumps=bumps)
    result = post.figures(toggle, quiet_of(toggle), quiet_of(toggle))
    expected = PERIOD - 6e-9 - 150e-9
    assert abs(result["settle_margin_ns"] - expected * 1e9) < 0.5


def test_unsettled_rail_gives_negative_margin():
    print("rail deviation past the next sampling edge")
    falls = 0.5 * PERIOD + np.arange(CYCLES) * PERIOD
    bumps = [(falls[2] + 6e-9, PERIOD + 20e-9, 5e-3)]
    toggle = make_run(driver_delays=(6e-9,), rail_bumps=bumps)
    result = post.figures(toggle, quiet_of(toggle), quiet_of(toggle))
    assert result["settle_margin_ns"] < 0


@pytest.mark.parametrize("position", [3, 4])
def test_charge_difference_known_step(position):
    print("15 uV extra step at int1's output in cycle", position)
    quiet = quiet_of(make_run(output_steps=[1e-3] * (CYCLES + 1)))
    steps = [1e-3] * (CYCLES + 1)
    steps[position] += 15e-6
    toggle = make_run(output_steps=steps)
    toggle["dout"], toggle["ph1e"] = make_run()["dout"], quiet["ph1e"]
    result = post.figures(toggle, quiet, quiet)
    assert abs(result["charge_diff_uv"] - 30.0) < 0.3
    assert result["floor_uv"] == 0


def test_clean_runs_pass_and_print(tmp_path):
    print("script on three clean runs")
    toggle = make_run()
    for name, run in (("toggle", toggle), ("quiet", quiet_of(toggle)), ("floor", quiet_of(toggle))):
        write_run(tmp_path / ("isolation_%s.txt" % name), run)
    completed = run_script(tmp_path)
    assert completed.returncode == 0, completed.stdout
    assert "edge_delay_ns = 6" in completed.stdout


def test_high_floor_fails(tmp_path):
    print("floor run 10 uV off in one cycle")
    toggle = make_run(output_steps=[0.0] * (CYCLES + 1))
    floor_steps = [0.0] * (CYCLES + 1)
    floor_steps[3] = 5e-6
    floor = quiet_of(make_run(output_steps=floor_steps))
    for name, run in (("toggle", toggle), ("quiet", quiet_of(toggle)), ("floor", floor)):
        write_run(tmp_path / ("isolation_%s.txt" % name), run)
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert "floor_uv = 10" in completed.stdout


def write_scale_case(folder, extra_step):
    toggle = make_run(output_steps=[0.0] * (CYCLES + 1))
    floor_steps = [0.0] * (CYCLES + 1)
    floor_steps[3] = extra_step
    floor = quiet_of(make_run(output_steps=floor_steps))
    for name, run in (("toggle", toggle), ("quiet", quiet_of(toggle)), ("floor", floor)):
        write_run(folder / ("isolation_%s.txt" % name), run)


@pytest.mark.parametrize("step, expected", [(15e-6, 30.0), (-30e-6, 60.0)])
def test_scale_check_reads_injected_charge(tmp_path, step, expected):
    print("floor run carrying a known step of", step, "V, read as a scale check")
    write_scale_case(tmp_path, step)
    completed = run_script(tmp_path, SIGNOFF_INJECT_CHARGE="3e-17")
    assert completed.returncode == 0, completed.stdout
    line = [text for text in completed.stdout.splitlines() if text.startswith("scale_uv = ")]
    assert len(line) == 1
    assert abs(float(line[0].split("=")[1]) - expected) < 0.3
    assert "charge_diff_uv" not in completed.stdout


@pytest.mark.parametrize("charge", ["0", "thirty", "-3e-17"])
def test_scale_step_fails_without_a_good_injected_charge(tmp_path, charge):
    print("floor step with injected charge", charge)
    write_scale_case(tmp_path, 15e-6)
    completed = run_script(tmp_path, SIGNOFF_INJECT_CHARGE=charge)
    assert completed.returncode != 0
    assert "scale_uv" not in completed.stdout


def test_different_dac_sequence_fails():
    print("quiet run with another DAC sequence")
    toggle = make_run()
    quiet = quiet_of(toggle)
    quiet["dp"], quiet["dn"] = toggle["dn"], toggle["dp"]
    with pytest.raises(post.BenchError):
        post.figures(toggle, quiet, quiet)


def test_missing_file_fails(tmp_path):
    print("missing run files")
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    print("garbled run file")
    toggle = make_run()
    for name in ("quiet", "floor"):
        write_run(tmp_path / ("isolation_%s.txt" % name), quiet_of(toggle))
    (tmp_path / "isolation_toggle.txt").write_text("time v(ph1e)\n1 2 3\nnot numbers\n")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("extra", [(5e-6, 15e-6), (15e-6, 5e-6)])
def test_largest_charge_difference_in_both_orders(extra):
    print("extra steps of 5 and 15 uV in cycles 3 and 4, order", extra)
    quiet = quiet_of(make_run(output_steps=[1e-3] * (CYCLES + 1)))
    steps = [1e-3] * (CYCLES + 1)
    steps[3] += extra[0]
    steps[4] += extra[1]
    toggle = make_run(output_steps=steps)
    result = post.figures(toggle, quiet, quiet)
    assert abs(result["charge_diff_uv"] - 30.0) < 0.3


def test_clock_rises_once_per_cycle():
    print("PHD rises 4 ns after each sampling edge")
    toggle = make_run()
    result = post.figures(toggle, quiet_of(toggle), quiet_of(toggle))
    assert result["clock_edges"] == CYCLES + 1


def test_doubled_clock_edge_fails():
    print("PHD dips and rises again 2 ns after its edge in cycle 2")
    fall = 0.5 * PERIOD + 2 * PERIOD
    toggle = make_run(extra_clock=(fall + 5e-9, 1e-9))
    with pytest.raises(post.BenchError, match="PHD"):
        post.figures(toggle, quiet_of(toggle), quiet_of(toggle))


def test_missing_clock_edge_fails():
    print("PHD held high through cycle 3")
    toggle = make_run()
    fall = 0.5 * PERIOD + 3 * PERIOD
    toggle["xoutdrv.phd"] = np.where((toggle["time"] > fall - 0.6 * PERIOD) & (toggle["time"] < fall + 0.4 * PERIOD),
                                     VDD, toggle["xoutdrv.phd"])
    with pytest.raises(post.BenchError, match="PHD"):
        post.figures(toggle, quiet_of(toggle), quiet_of(toggle))


def test_doubled_driver_edge_fails():
    print("DOUT glitches back 3 ns after its edge in cycle 2")
    toggle = make_run()
    fall = 0.5 * PERIOD + 2 * PERIOD
    window = (toggle["time"] > fall + 9e-9) & (toggle["time"] < fall + 10e-9)
    toggle["dout"] = np.where(window, VDD - toggle["dout"], toggle["dout"])
    with pytest.raises(post.BenchError, match="DOUT has"):
        post.figures(toggle, quiet_of(toggle), quiet_of(toggle))


def test_ringing_on_a_slow_edge_counts_once():
    print("DOUT rises over 10 ns with 20 mV of 2.5 GHz ringing across the middle")
    time = np.arange(0, 40e-9, 0.01e-9)
    wave = VDD * np.clip((time - 10e-9) / 10e-9, 0, 1) + 0.02 * np.sin(2 * np.pi * 2.5e9 * time)
    assert len(post.crossings(time, wave, 0.5 * VDD, 0)) > 1
    edges = post.logic_edges(time, wave, 0.5 * VDD, 0.05 * VDD)
    assert len(edges) == 1
    assert abs(edges[0] - 15e-9) < 0.2e-9


def test_runt_across_the_band_counts_twice():
    print("DOUT high, then a 1 ns dip to 0.3 VDD, then high")
    time = np.arange(0, 40e-9, 0.01e-9)
    wave = np.where((time > 20e-9) & (time < 21e-9), 0.3 * VDD, VDD)
    wave = np.where(time < 5e-9, 0.0, wave)
    edges = post.logic_edges(time, wave, 0.5 * VDD, 0.05 * VDD)
    assert len(edges) == 3
    assert edges[1] < edges[2]
    assert abs(edges[1] - 20e-9) < 0.02e-9


def test_wiggle_inside_the_band_is_no_edge():
    print("DOUT low with a 50 mV bump at the middle")
    time = np.arange(0, 40e-9, 0.01e-9)
    wave = np.where((time > 20e-9) & (time < 21e-9), 0.5 * VDD + 0.05, 0.5 * VDD - 0.2)
    assert len(post.logic_edges(time, wave, 0.5 * VDD, 0.05 * VDD)) == 0


def test_quiet_driver_moving_fails():
    print("quiet run with a DOUT edge in cycle 3")
    toggle = make_run()
    quiet = quiet_of(toggle)
    fall = 0.5 * PERIOD + 3 * PERIOD
    quiet["dout"] = np.where(quiet["time"] > fall + 6e-9, VDD, 0.0)
    with pytest.raises(post.BenchError, match="quiet"):
        post.figures(toggle, quiet, quiet)


def test_quiet_driver_settling_in_first_cycle_passes():
    print("quiet run whose flop starts high and falls after the first sampling edge")
    toggle = make_run()
    quiet = quiet_of(toggle)
    quiet["dout"] = np.where(quiet["time"] < 0.5 * PERIOD + 6e-9, VDD, 0.0)
    result = post.figures(toggle, quiet, quiet)
    assert abs(result["edge_delay_ns"] - 6.0) < 0.1


def test_run_without_clock_column_fails(tmp_path):
    print("toggling run written without PHD")
    toggle = make_run()
    for name, run in (("toggle", toggle), ("quiet", quiet_of(toggle)), ("floor", quiet_of(toggle))):
        write_run(tmp_path / ("isolation_%s.txt" % name), run)
    columns = ["time"] + [name for name in post.COLUMNS if name != "xoutdrv.phd"]
    header = " ".join(["time"] + ["v(%s)" % name for name in columns[1:]])
    np.savetxt(tmp_path / "isolation_toggle.txt", np.column_stack([toggle[name] for name in columns]),
               header=header, comments="")
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert "lacks xoutdrv.phd" in completed.stdout
