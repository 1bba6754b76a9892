"""Model bench command outside signoff"""
import os
import subprocess
import sys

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
