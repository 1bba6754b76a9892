"""Tests of the long-run SNDR measurement"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import converter_long_post  # noqa: E402
import loop  # noqa: E402

PERIOD = 1 / 2.56e6
DELAY = 3e-6
CYCLES = 4200
VDD = 1.8
SCRIPT = os.path.join(HERE, "..", "benches", "converter_long_post.py")


def stream(level_dbfs=-3.05, noise=0.0, seed=0, ramp=0.0):
    """Bits of the ideal loop on a 10 kHz tone, with white noise and a ramp of ramp V over the
    run at its input."""
    rng = np.random.default_rng(seed)
    count = np.arange(CYCLES)
    inputs = 0.4 * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * 1e4 * count * PERIOD) + noise * rng.normal(size=CYCLES)
    inputs = inputs + ramp * count / CYCLES
    return loop.modulate(inputs, 2.5e-3)


def write(folder, bits, header="time dout", lag=8e-9):
    """DOUT on a 2 ns grid, each bit held from shortly after its clock edge."""
    time = np.arange(0, DELAY + PERIOD * CYCLES, 2e-9)
    index = np.floor((time - DELAY - lag) / PERIOD).astype(int)
    level = np.where(index < 0, -1.0, bits[np.clip(index, 0, CYCLES - 1)])
    path = os.path.join(folder, "converter_long_waves.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, np.column_stack([time, VDD / 2 * (1 + level)]), fmt="%.6e")


def write_input(folder, slope=0.0, mic_peak=0.05, header="time v(mic) v(xdut.vinp) v(xdut.vinn)"):
    """MIC and the preamp's outputs on a 20 ns grid: a 10 kHz tone with its third harmonic, a
    drift of slope V/s on MIC and twice that across the outputs, and 3 mV of output offset."""
    time = np.arange(0, DELAY + PERIOD * CYCLES, 20e-9)
    tone = np.sin(2 * np.pi * 1e4 * time)
    third = 0.01 * np.sin(2 * np.pi * 3e4 * time + 0.3)
    mic = 0.2 + mic_peak * (tone + third) + slope * time
    difference = 3e-3 + 10 * mic_peak * (tone + third) + 2 * slope * time
    path = os.path.join(folder, "converter_long_input.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, np.column_stack([time, mic, 0.9 + difference / 2, 0.9 - difference / 2]), fmt="%.9e")


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def run_script(folder, *extra):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT, "--clock-delay", str(DELAY + PERIOD), *extra],
                          capture_output=True, text=True, env=env)


def test_ideal_loop_reaches_its_sqnr():
    print("ideal loop at -3.05 dBFS")
    bits = stream()
    sndr_db, level_dbfs = converter_long_post.sndr(bits[-4096:])
    assert sndr_db > 70
    assert level_dbfs == pytest.approx(-3.05, abs=0.1)


def test_noise_at_known_level():
    print("white noise of 1 mV rms at the input")
    sndr_db, _ = converter_long_post.sndr(stream(noise=1e-3)[-4096:])

    # Hann-windowed white noise over the 27 in-band bins left beside the tone
    amplitude = 0.4 * 10 ** (-3.05 / 20)
    expected = 10 * np.log10(amplitude ** 2 * 4096 / (4 * 1e-6 * 27))
    assert sndr_db == pytest.approx(expected, abs=1.5)


def test_script_reads_written_stream(tmp_path):
    print("script on a written DOUT record")
    write(tmp_path, stream())
    write_input(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["long_sndr_db"]) > 70
    assert float(figures["long_sndr_above_1k_db"]) > 70
    assert float(figures["long_level_dbfs"]) == pytest.approx(-3.05, abs=0.1)
    assert int(figures["long_bits"]) == 4096


def test_sign_of_dout_does_not_matter_but_a_shift_does(tmp_path):
    print("inverted DOUT, then bits read half a cycle late")
    write(tmp_path, -stream())
    write_input(tmp_path)
    figures = dict(line.split(" = ") for line in run_script(tmp_path).stdout.splitlines())
    assert float(figures["long_sndr_db"]) > 70
    bits = stream()
    shifted = np.where(np.arange(CYCLES) % 2 == 0, bits, np.roll(bits, 1))
    assert converter_long_post.sndr(shifted[-4096:])[0] < 60


def test_short_run_fails(tmp_path):
    print("a run of 3000 cycles")
    write(tmp_path, stream())
    write_input(tmp_path)
    path = tmp_path / "converter_long_waves.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * 3000 / CYCLES)]) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "record needs" in result.stderr


def test_run_ended_early_reads_a_shorter_record(tmp_path):
    print("a run of 3000 cycles read over its last 2048 bits, then over lengths that are refused")
    bits = stream()
    write(tmp_path, bits)
    write_input(tmp_path)
    for name in ("converter_long_waves.txt", "converter_long_input.txt"):
        path = tmp_path / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:int(len(lines) * 3000 / CYCLES)]) + "\n")
    result = run_script(tmp_path, "--record", "2048")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert int(figures["long_bits"]) == 2048

    # The same bits as the script reads them, from the written wave's last CLK rises
    time = np.loadtxt(tmp_path / "converter_long_waves.txt", skiprows=1)[:, 0]
    cycles = converter_long_post.cycles_in(time, PERIOD, DELAY + PERIOD)
    expected, level = converter_long_post.sndr(bits[cycles - 2048:cycles])
    assert float(figures["long_sndr_db"]) == pytest.approx(expected, abs=0.01)
    assert float(figures["long_level_dbfs"]) == pytest.approx(-3.05, abs=0.1)
    for refused in ("2000", "1024", "two thousand"):
        result = run_script(tmp_path, "--record", refused)
        assert result.returncode != 0
        assert "record" in result.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    print("no file, then a wrong header, then text in the data")
    assert run_script(tmp_path).returncode != 0
    write_input(tmp_path)
    write(tmp_path, stream(), header="time dout mic")
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "converter_long_waves.txt").write_text("time dout\n1e-9 x\n")
    assert run_script(tmp_path).returncode != 0


def test_drift_of_known_sign_and_size(tmp_path):
    print("MIC drifting at +2 V/s, then at -0.5 V/s, with a 100 mVpp tone")
    write(tmp_path, stream())
    for slope in (2.0, -0.5):
        write_input(tmp_path, slope=slope)
        result = run_script(tmp_path)
        assert result.returncode == 0, result.stderr
        figures = figures_of(result)
        assert float(figures["mic_drift_v_per_s"]) == pytest.approx(slope, rel=0.01)
        assert float(figures["preamp_drift_v_per_s"]) == pytest.approx(2 * slope, rel=0.01)
        assert float(figures["mic_mvpp"]) == pytest.approx(100, rel=0.01)
        assert float(figures["preamp_offset_mv"]) == pytest.approx(3 + 2e3 * slope * (DELAY + PERIOD * (CYCLES - 2048)),
                                                                   abs=0.05)


def test_mean_is_taken_over_the_record_only(tmp_path):
    print("MIC at 0.2 V with no drift reads 200 mV; a tone of 40 mVpp reads 40")
    write(tmp_path, stream())
    write_input(tmp_path, mic_peak=0.02)
    figures = figures_of(run_script(tmp_path))
    assert float(figures["mic_mean_mv"]) == pytest.approx(200, abs=0.01)
    assert float(figures["mic_mvpp"]) == pytest.approx(40, rel=0.01)
    assert abs(float(figures["mic_drift_v_per_s"])) < 1e-3


def test_missing_or_garbled_input_fails(tmp_path):
    print("no input file, then one with three columns")
    write(tmp_path, stream())
    result = run_script(tmp_path)
    assert result.returncode != 0 and "converter_long_input.txt" in result.stderr
    write_input(tmp_path, header="time v(mic) v(xdut.vinp)")
    assert run_script(tmp_path).returncode != 0


def test_a_ramp_reaches_bin_one_most():
    print("a 2 mV ramp over the run: the whole band drops, the band above 1 kHz far less")
    bits = stream(ramp=0.002)[-4096:]
    whole, _ = converter_long_post.sndr(bits)
    above, _ = converter_long_post.sndr(bits, lowest=2)
    print(f"whole band {whole:.1f} dB, above 1 kHz {above:.1f} dB")
    assert whole < 62
    assert above - whole > 10


def test_white_noise_from_bin_two():
    print("white noise of 1 mV rms, counted over the 26 bins from bin 2")
    sndr_db, _ = converter_long_post.sndr(stream(noise=1e-3)[-4096:], lowest=2)
    amplitude = 0.4 * 10 ** (-3.05 / 20)
    expected = 10 * np.log10(amplitude ** 2 * 4096 / (4 * 1e-6 * 26))
    assert sndr_db == pytest.approx(expected, abs=1.5)
    with pytest.raises(converter_long_post.WaveError):
        converter_long_post.sndr(stream()[-4096:], lowest=0)
