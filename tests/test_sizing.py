import math

import pytest

from lepbridgeamp import sizing
from lepbridgeamp.gmid import TABLES


# WORKED EXAMPLE
def test_worked_example_of_the_slides():
    example = sizing.worked_example()
    assert example["gm1_id1"] == pytest.approx(12.57, rel=0.01)
    assert example["cc"] == pytest.approx(443e-15, rel=0.01)
    assert example["slew_check"] == pytest.approx(0.091, rel=0.01)


def test_example_ratio_fails_its_own_slew_check():
    example = sizing.worked_example()
    assert example["slew_check"] < 0.1


# PHASE-MARGIN EQUATION
def test_rz_form_returns_the_plan_capacitance():
    # k = 1.25, ID1/ID6 = 0.2, CL = 2.3 pF at 73 degrees
    assert sizing.miller_cc(1.25, 0.2, 2.3e-12, 73, zero_cancelled=True) == pytest.approx(1.88e-12, rel=0.01)


def test_rz_form_needs_less_capacitance_than_the_zero_form():
    with_zero = sizing.miller_cc(1.0, 0.1, 2e-12, 60)
    without = sizing.miller_cc(1.0, 0.1, 2e-12, 60, zero_cancelled=True)
    assert without < with_zero


def test_solution_meets_the_equation():
    cc = sizing.miller_cc(0.9, 0.15, 2.3e-12, 65)
    margin = 90 - math.degrees(math.atan(0.9 * 0.15 * 2.3e-12 / cc)) - math.degrees(math.atan(0.9 * 0.15))
    assert margin == pytest.approx(65, abs=1e-6)


def test_unreachable_margin_is_an_error():
    with pytest.raises(ValueError, match="out of reach"):
        sizing.miller_cc(2.0, 0.5, 2e-12, 60)


def test_gm_id_for_gbw_and_slew():
    assert sizing.gm_id_for(16e6, 10e6) == pytest.approx(20.1, rel=0.01)


def test_poly_length_round_trip():
    length = sizing.poly_length(20e3, 2.85)
    resistance = 325.0 * (length + 0.247) / 2.85 + 345.8 / (2.85 + 0.1558)
    assert resistance == pytest.approx(20e3, rel=1e-9)


# REPORT
def test_committed_report_matches_the_tables(tmp_path):
    if not any(TABLES.glob("*.npz")):
        pytest.fail(f"no gm/ID tables in {TABLES}; run 'make gmid' first")
    output = tmp_path / "sizing.md"
    assert sizing.main(["--output", str(output)]) == 0
    committed = (sizing.ROOT / "doc" / "sizing.md").read_text()
    assert output.read_text() == committed, "doc/sizing.md is stale; run 'make sizing'"
