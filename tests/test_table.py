import pathlib

from lepbridgeamp import table

CASES = pathlib.Path(__file__).parent / "cases" / "table"


def test_rows_are_named_from_the_configuration_and_its_include(capsys):
    assert table.main([CASES / "run"], CASES / "config.toml") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| Row | Limit |")
    assert lines[2] == "| locked_row | at least 2 | 3 | V | tt | 3 | 4 | met |"
    assert lines[3] == "| own_row | at most 1 | 0.5 | V | ss_hot | 0.2 | 0.5 | met |"


def test_a_row_that_no_configuration_holds_fails(capsys):
    assert table.main([CASES / "unknown"], CASES / "config.toml") == 1
    assert "no row of the configuration" in capsys.readouterr().err


def test_a_missing_table_fails(tmp_path, capsys):
    assert table.main([tmp_path], CASES / "config.toml") == 1
    assert "is missing" in capsys.readouterr().err


def test_no_folders_fails(capsys):
    assert table.main([], CASES / "config.toml") == 1
