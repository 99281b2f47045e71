import pathlib

import pytest

from lepbridgeamp import datasheet

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
LIMITS = datasheet.read_limits([CASES / "limits.toml"])
ROW = {row["name"]: row for row in LIMITS}


# WORST FIGURE
@pytest.mark.parametrize("name", ["two_runs_a.csv", "two_runs_b.csv"])
def test_worst_is_nearest_the_limit_in_either_order(name):
    values = datasheet.read_values(CASES / name)
    assert datasheet.worst(values["margin_low"], ROW["margin_low"])[1] == 47
    assert datasheet.worst(values["error_window"], ROW["error_window"])[1] == 0.9


def test_two_sided_margin_takes_the_nearer_bound():
    assert datasheet.margin(0.9, ROW["error_window"]) == pytest.approx(0.1)
    assert datasheet.margin(-0.6, ROW["error_window"]) == pytest.approx(0.4)
    assert datasheet.margin(-0.95, ROW["error_window"]) == pytest.approx(0.05)


def test_status_follows_the_last_run():
    runs = [("a", CASES / "two_runs_a.csv", "a.md", "first"), ("b", CASES / "two_runs_b.csv", "b.md", "second")]
    lines = datasheet.table(runs, LIMITS).splitlines()
    current = next(line for line in lines if line.startswith("| current_high"))
    assert current == "| current_high | at most 200 uA | 150 (tt) | 210 (tt) | missed |"
    printed = next(line for line in lines if line.startswith("| printed_only"))
    assert printed.endswith("| not measured (stretch) |")


# BROKEN INPUTS
@pytest.mark.parametrize("name", ["garbled_value.csv", "short_record.csv", "wrong_header.csv"])
def test_broken_values_fail(name):
    with pytest.raises(ValueError):
        datasheet.read_values(CASES / name)


def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(CASES / "absent.csv")


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        datasheet.replace_block("no markers here", "table")


# COMMITTED DOCUMENTS
def test_stale_documents_are_named():
    readme = f"intro\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n"
    fresh = datasheet.replace_block(readme, "new table")
    assert datasheet.stale_documents(fresh, "sheet", "new table", "sheet") == []
    assert datasheet.stale_documents(readme, "sheet", "new table", "sheet") == ["README.md"]
    assert datasheet.stale_documents(fresh, "old sheet", "new table", "sheet") == ["doc/datasheet.md"]


def test_check_without_a_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.main(["--check", "--values", str(tmp_path / "values.csv")])


# DATASHEET
def test_spread_gives_least_typical_and_greatest():
    values = datasheet.read_values(CASES / "spread.csv")
    assert datasheet.spread(values["margin_low"]) == (47, 60, 60)
    least, typical, greatest = datasheet.spread(values["error_window"])
    assert (least, greatest) == (-0.9, 0.2)
    assert typical == pytest.approx(-0.2)


def test_model_rows_name_the_model_as_source():
    assert datasheet.source_of({"figure": "model.settle_error_pct"}) == "model"
    assert datasheet.source_of({"figure": "loop.pm_deg"}) == "extracted"


def test_datasheet_fills_its_template():
    run = ("test", CASES / "spread.csv", "a.md", "a test run")
    limits = [row for row in LIMITS]
    text = datasheet.datasheet(run, limits, CASES / "template.md.in")
    assert "Margin 47 deg at ff_hot, limit at least 45 deg." in text
    assert "| margin_low |  | 47 deg | 60 deg | 60 deg | at least 45 deg | extracted |" in text


def test_datasheet_refuses_an_unknown_field():
    run = ("test", CASES / "spread.csv", "a.md", "a test run")
    with pytest.raises(ValueError, match="absent_row"):
        datasheet.datasheet(run, LIMITS, CASES / "unknown_key.md.in")


def test_datasheet_refuses_a_row_without_figures():
    run = ("test", CASES / "two_runs_a.csv", "a.md", "a test run")
    with pytest.raises(ValueError, match="printed_only"):
        datasheet.datasheet(run, LIMITS, CASES / "template.md.in")



# PENDING ROWS
def test_pending_list_gives_this_configuration_rows_and_plain_keys():
    pending = datasheet.read_pending(CASES / "pending")
    assert pending == {"printed_only": "no bench prints it yet", "spare_key": "a row of the project's own"}


def test_pending_row_without_figures_is_printed_as_pending():
    run = ("test", CASES / "two_runs_a.csv", "a.md", "a test run")
    pending = datasheet.read_pending(CASES / "pending")
    text = datasheet.datasheet(run, LIMITS, CASES / "template.md.in", pending)
    assert "| printed_only |" in text and text.split("| printed_only |")[1].splitlines()[0].endswith("| pending |")
    runs = [run]
    line = next(line for line in datasheet.table(runs, LIMITS, pending).splitlines() if line.startswith("| printed_only"))
    assert line.endswith("| pending (stretch) |")
