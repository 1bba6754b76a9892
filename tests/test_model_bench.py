"""Model bench command outside signoff"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "model", "bench.py")
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import bench  # noqa: E402


def test_fails_outside_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_fails_on_a_missing_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_describe_groups_views():
    views = {"ota": "extracted layout", "g1": "schematic", "int1_sc": "extracted layout"}
    assert bench.describe(views) == "extracted layout: int1_sc, ota; schematic: g1"


def params():
    return {"noise_on": 1.0, "preamp_white_v2_hz": 1e-16, "preamp_flicker_v2": 2e-12,
            "preamp_junction_v2_hz": 3e-11, "preamp_k2": -0.02, "preamp_k3": -0.8,
            "int1_noise_v2": 5e-8, "int2_noise_v2": 2e-7, "cs1_ci1": 0.5}


@pytest.mark.parametrize("source, on", [
    ("quantization", ()),
    ("preamp", ("preamp_white_v2_hz", "preamp_flicker_v2", "preamp_junction_v2_hz")),
    ("int1", ("int1_noise_v2",)),
    ("distortion", ("preamp_k2", "preamp_k3")),
    ("rest", ("int2_noise_v2",)),
])
def test_alone_keeps_one_source(source, on):
    print(f"{source} alone")
    values = params()
    quiet = bench.alone(values, source)
    assert quiet["cs1_ci1"] == 0.5
    assert quiet["noise_on"] == (0.0 if source in ("quantization", "distortion") else 1.0)
    for name in ("preamp_white_v2_hz", "preamp_flicker_v2", "preamp_junction_v2_hz", "preamp_k2", "preamp_k3",
                 "int1_noise_v2", "int2_noise_v2"):
        if name not in on:
            assert quiet[name] == 0.0, name
        elif name.startswith("preamp_k"):
            assert quiet[name] == values[name], name
        else:
            # Ten times the amplitude is a hundred times the variance
            assert quiet[name] == pytest.approx(100 * values[name]), name


def test_alone_rejects_an_unknown_source():
    with pytest.raises(bench.BenchError):
        bench.alone(params(), "comparator")


def test_in_band_uv():
    print("a mean square of 1e-8 full scale squared at 0.4 V")
    assert bench.in_band_uv(1e-8, 0.4) == pytest.approx(40.0)
