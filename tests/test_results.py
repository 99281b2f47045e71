import pathlib

import pytest

from lepbridgeamp import results

CASES = pathlib.Path(__file__).parent / "cases" / "results"
LIMITS = results.read_limits([CASES / "limits.toml"])
ROW = {row["name"]: row for row in LIMITS}


# WORST FIGURE
@pytest.mark.parametrize("name", ["two_runs_a.csv", "two_runs_b.csv"])
def test_worst_is_nearest_the_limit_in_either_order(name):
    values = results.read_values(CASES / name)
    assert results.worst(values["margin_low"], ROW["margin_low"])[1] == 47
    assert results.worst(values["error_window"], ROW["error_window"])[1] == 0.9


def test_two_sided_margin_takes_the_nearer_bound():
    assert results.margin(0.9, ROW["error_window"]) == pytest.approx(0.1)
    assert results.margin(-0.6, ROW["error_window"]) == pytest.approx(0.4)
    assert results.margin(-0.95, ROW["error_window"]) == pytest.approx(0.05)


def test_status_follows_the_last_run():
    runs = [("a", CASES / "two_runs_a.csv", "a.md", "first"), ("b", CASES / "two_runs_b.csv", "b.md", "second")]
    lines = results.table(runs, LIMITS).splitlines()
    current = next(line for line in lines if line.startswith("| current_high"))
    assert current == "| current_high | at most 200 uA | 150 (tt) | 210 (tt) | missed |"
    printed = next(line for line in lines if line.startswith("| printed_only"))
    assert printed.endswith("| not measured (stretch) |")


# BROKEN INPUTS
@pytest.mark.parametrize("name", ["garbled_value.csv", "short_record.csv", "wrong_header.csv"])
def test_broken_values_fail(name):
    with pytest.raises(ValueError):
        results.read_values(CASES / name)


def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        results.read_values(CASES / "absent.csv")


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        results.replace_block("no markers here", "table")


# README
def test_readme_table_is_the_generated_one():
    readme = (results.ROOT / "README.md").read_text()
    assert readme == results.replace_block(readme, results.table())
