"""Tests of the README's results table"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


SOURCES = {"ac": "schematic", "dc": "schematic", "tran": "extracted core", "noise": "model"}


def make_table(values=CASES / "values.csv", sources=SOURCES):
    limits = results_table.read_limits([CASES / "limits.toml"])
    pending = results_table.read_pending(CASES / "pending")
    return results_table.table(limits, results_table.read_values(values), pending, sources)


def line_of(table, name):
    return next(line for line in table.splitlines() if line.startswith(f"| {name} |"))


def test_corner_columns_keep_their_values():
    cells = [cell.strip() for cell in line_of(make_table(), "gain").split("|")[1:-1]]
    assert cells == ["gain", "14 to 16 dB", "15.5", "14.2", "", "", "tt sample 1: 15.1",
                     "schematic", "extracted, schematic", "met"]


def test_source_follows_the_bench_and_an_unknown_bench_fails():
    assert line_of(make_table(), "cost").split("|")[-4].strip() == "extracted core"
    assert line_of(make_table(), "noise").split("|")[-4].strip() == "model"
    with pytest.raises(ValueError, match="no source"):
        make_table(sources={"ac": "schematic"})


def test_three_sigma_pair_and_pending_status():
    cells = [cell.strip() for cell in line_of(make_table(), "offset").split("|")[1:-1]]
    assert cells[2] == "-21.5, 26.25"
    assert cells[-1] == "pending"


def test_counts_print_whole_and_missing_rows_say_so():
    table = make_table()
    assert "| 229675 |" in line_of(table, "cost")
    assert line_of(table, "cost").split("|")[2].strip() == "at most 276000"
    assert line_of(table, "noise").rstrip().endswith("| no figure |")


def test_stretch_row_below_its_limit_is_not_met(tmp_path):
    assert line_of(make_table(), "rejection").rstrip().endswith("| not met (stretch) |")
    # Both corners meet it once the low value is raised past the limit
    lifted = tmp_path / "values.csv"
    lifted.write_text((CASES / "values.csv").read_text().replace("rejection,tt,10.36", "rejection,tt,60.5"))
    assert line_of(make_table(lifted), "rejection").rstrip().endswith("| met |")


def test_a_row_outside_its_bound_at_one_corner_is_missed(tmp_path):
    assert line_of(make_table(), "swing").rstrip().endswith("| missed |")
    # The same values in the other order read the same
    swapped = tmp_path / "values.csv"
    swapped.write_text((CASES / "values.csv").read_text()
                       .replace("swing,tt,390", "swing,tt,X").replace("swing,ss_cold,410", "swing,ss_cold,390")
                       .replace("swing,tt,X", "swing,tt,410"))
    assert line_of(make_table(swapped), "swing").rstrip().endswith("| missed |")


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,value\ngain,15.5\n")
    with pytest.raises(ValueError):
        make_table(garbled)
    garbled.write_text("row,where,value,unit,netlist\ngain,tt,fifteen,dB,schematic\n")
    with pytest.raises(ValueError):
        make_table(garbled)


def test_missing_values_fail():
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results_table.py"),
                             str(CASES / "absent.csv"), str(CASES / "pending"), str(CASES / "limits.toml")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_every_bench_of_the_project_has_a_source():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "mic_frontend.toml").read_text())
    benches = [bench["name"] for bench in config["bench"]]
    assert benches, "the configuration lists no bench"
    assert set(benches) <= set(results_table.SOURCES)


def test_a_figure_of_its_own_overrides_its_bench():
    print("the converter's agreement figure compares the model with the transistors")
    sources = {"converter": "extracted core", "converter.model_err_db": "model against extracted core"}
    assert results_table.source_of({"name": "a", "figure": "converter.err_db"}, sources) == "extracted core"
    assert results_table.source_of({"name": "b", "figure": "converter.model_err_db"}, sources) \
        == "model against extracted core"
    with pytest.raises(ValueError):
        results_table.source_of({"name": "c", "figure": "startup.cm_err_mv"}, sources)
