"""Tests of the model's side of the long converter record"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import converter_long_model  # noqa: E402
import loop  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "converter_long_model.py")
PERIOD = 1 / 2.56e6


def test_spread_in_both_orders():
    print("records of 64.9, 74.7 and 71.2 dB, forwards and backwards")
    for values in ([64.9, 74.7, 71.2], [71.2, 74.7, 64.9]):
        mean, low, high = converter_long_model.spread(values)
        assert mean == pytest.approx(70.2667, abs=1e-3)
        assert (low, high) == (64.9, 74.7)


def test_spread_of_nothing_or_nan_fails():
    print("no records, then one without a finite SNDR")
    for values in ([], [70.0, float("nan")]):
        with pytest.raises(converter_long_model.BenchError):
            converter_long_model.spread(values)


def test_record_reads_the_last_bits_one_cycle_late():
    print("ideal loop at -3.05 dBFS: the record reads its level; a stream too short fails")
    count = np.arange(4400)
    stream = loop.modulate(0.4 * 10 ** (-3.05 / 20) * np.sin(2 * np.pi * 1e4 * count * PERIOD), 2.5e-3)
    sndr_db, level_dbfs = converter_long_model.record_sndr(stream)
    assert sndr_db > 70
    assert level_dbfs == pytest.approx(-3.05, abs=0.1)
    with pytest.raises(converter_long_model.BenchError):
        converter_long_model.record_sndr(stream[:3000])


def test_without_signoff_it_fails(tmp_path):
    print("run outside signoff")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert "model_long_sndr_db" not in result.stdout


def test_run_length_of_a_run_ended_early():
    print("the deck's own length, then 2800 cycles with 2048 bits, then lengths that are refused")
    assert converter_long_model.run_length({}, 4400) == (4400, 4096)
    assert converter_long_model.run_length({"SIGNOFF_CYCLES": "2800.0", "SIGNOFF_RECORD": "2048.0"}, 4400) == (2800, 2048)
    for env in ({"SIGNOFF_CYCLES": "2000", "SIGNOFF_RECORD": "2048"}, {"SIGNOFF_CYCLES": "5000"},
                {"SIGNOFF_RECORD": "2000"}, {"SIGNOFF_CYCLES": "many"}):
        with pytest.raises(converter_long_model.BenchError):
            converter_long_model.run_length(env, 4400)


def test_script_takes_the_run_length_from_signoff(tmp_path):
    print("SIGNOFF_CYCLES and SIGNOFF_RECORD as `--at` sets them reach the script; a bad one stops it")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_CYCLES="2400.0", SIGNOFF_RECORD="2000.0")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "none.spice").write_text("* no models\n")
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "2000 bits" in result.stderr
