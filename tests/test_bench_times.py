"""Tests of the CI bench-time report"""

import os
import subprocess
import sys
import time

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", ".ci", "bench_times.py")
sys.path.insert(0, os.path.join(HERE, "..", ".ci"))
import bench_times  # noqa: E402


def make_run(folder, bench, run, seconds, finished=True, command="ngspice -b run.sp", log="run.log"):
    path = folder / bench / run
    path.mkdir(parents=True)
    start = time.time() - 1000
    (path / f"{log}.cmd").write_text(command + "\n")
    (path / log).write_text(bench_times.END_MARK + "\n" if finished else "tran running\n")
    os.utime(path / f"{log}.cmd", (start, start))
    os.utime(path / log, (start + seconds, start + seconds))


def test_known_times(tmp_path):
    print("two benches, three runs")
    make_run(tmp_path, "converter", "tt", 420)
    make_run(tmp_path, "converter", "ss_hot", 480)
    make_run(tmp_path, "stability", "tt", 9)
    times = bench_times.bench_times(tmp_path)
    assert sorted(value for value, _ in times["converter"]) == pytest.approx([420, 480], abs=1)
    assert times["stability"][0][0] == pytest.approx(9, abs=1)


def test_longest_bench_first_in_both_orders(tmp_path):
    for first, second in (("alpha", "beta"), ("beta", "alpha")):
        print(f"{first} is the long one")
        folder = tmp_path / first
        make_run(folder, first, "tt", 600)
        make_run(folder, second, "tt", 60)
        result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
        assert result.returncode == 0
        rows = result.stdout.splitlines()
        assert rows[1].split()[0] == first
        assert float(rows[1].split()[3]) == pytest.approx(10, abs=0.05)


def test_missing_folder_fails(tmp_path):
    print("no run folder")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0


def test_run_without_log_fails(tmp_path):
    print("a run that left no log")
    make_run(tmp_path, "converter", "tt", 420)
    os.remove(tmp_path / "converter" / "tt" / "run.log")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_unfinished_run_is_counted(tmp_path):
    print("a run stopped by its ceiling")
    make_run(tmp_path, "converter", "tt", 420)
    make_run(tmp_path, "converter", "ff_cold", 600, finished=False)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    row = result.stdout.splitlines()[1].split()
    assert row[:3] == ["converter", "2", "1"]


def test_command_bench_prints_a_dash(tmp_path):
    print("a command bench beside a deck")
    make_run(tmp_path, "converter", "tt", 420)
    make_run(tmp_path, "decimator", "tt", 30, finished=False, command="bash tb/decimator.sh")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()[1:]}
    assert rows["decimator"][2] == "-"
    assert rows["converter"][2] == "0"


def test_command_bench_log_is_read(tmp_path):
    print("a command bench that writes command.log, as signoff lays it out")
    make_run(tmp_path, "converter", "tt", 120)
    make_run(tmp_path, "model", "tt", 240, finished=False, command="python3 model/bench.py", log="command.log")
    times = bench_times.bench_times(tmp_path)
    assert times["model"][0][0] == pytest.approx(240, abs=1)
    assert times["model"][0][1] is None
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.stdout.splitlines()[1].split()[:3] == ["model", "1", "-"]


def test_command_bench_without_log_fails(tmp_path):
    print("a command bench that left no command.log")
    make_run(tmp_path, "model", "tt", 240, command="python3 model/bench.py", log="command.log")
    os.remove(tmp_path / "model" / "tt" / "command.log")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
