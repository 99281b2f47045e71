import pathlib

import pytest

from lepbridgeamp import logic

CASES = pathlib.Path(__file__).parent / "cases" / "logic"


def output(name):
    return (CASES / name).read_text()


# FIGURE LINES
def test_a_passing_bench_reads_zero_failures_of_its_checks():
    assert logic.bench_result("sequencer_bench", output("bench_pass.log")) == (0, 1852)


def test_failures_are_read_as_printed():
    assert logic.bench_result("sequencer_bench", output("bench_three_failures.log")) == (3, 1852)


@pytest.mark.parametrize("case, message", [
    ("bench_no_failures_line.log", "missing: failures"),
    ("bench_garbled.log", "garbled"),
    ("bench_negative.log", "garbled"),
    ("bench_twice.log", "twice"),
    ("bench_no_checks.log", "no checks"),
])
def test_a_missing_or_garbled_figure_fails(case, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.bench_result("sequencer_bench", output(case))


def test_the_reset_figure_is_not_taken_for_the_bench_figure():
    with pytest.raises(logic.LogicError, match="missing: unknown_outputs"):
        logic.bench_result("sequencer_reset", output("bench_pass.log"))


# ICARUS RUNS
def test_a_failed_compile_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_bench("sequencer_bench", CASES / "does_not_compile.sv", tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not on PATH"):
        logic.run_bench("sequencer_reset", logic.RTL, tmp_path)


def test_every_sample_of_unknown_outputs_is_counted(tmp_path):
    unknown, checks = logic.run_bench("sequencer_reset", CASES / "unknown_outputs.sv", tmp_path)
    assert checks > 0
    assert unknown == checks


def test_outputs_stuck_low_fail_the_bench_but_not_the_reset_test(tmp_path):
    failures, checks = logic.run_bench("sequencer_bench", CASES / "outputs_low.sv", tmp_path)
    assert 0 < failures < checks
    unknown, _ = logic.run_bench("sequencer_reset", CASES / "outputs_low.sv", tmp_path)
    assert unknown == 0
