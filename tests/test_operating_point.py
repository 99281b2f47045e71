import pathlib

import pytest

from lepbridgeamp import operating_point
from lepbridgeamp.operating_point import OperatingPointError

CASES = pathlib.Path(__file__).parent / "cases" / "operating_point"


def fingers_of(name):
    _, fingers, nets = operating_point.subcircuit((CASES / name).read_text())
    return fingers, nets


# TERMINAL MATCHER
def test_every_key_device_has_its_two_fingers():
    fingers, _ = fingers_of("fingers.spice")
    found = operating_point.match(fingers)
    assert {name: len(pairs) for name, pairs in found.items()} == {
        "M1": 2, "M2": 2, "M3": 2, "M4": 2, "M5": 2, "M6": 2, "M7": 2, "M7C": 2}


def test_a_finger_written_source_first_matches_reversed():
    fingers, _ = fingers_of("fingers.spice")
    found = operating_point.match(fingers)
    assert [(finger.name, sense) for finger, sense in found["M1"]] == [("X0", 1), ("X1", -1)]
    assert [(finger.name, sense) for finger, sense in found["M3"]] == [("X4", -1), ("X5", 1)]


def test_case_and_continuation_lines_do_not_matter():
    fingers, _ = fingers_of("fingers.spice")
    found = operating_point.match(fingers)
    assert [finger.name for finger, _ in found["M6"]] == ["X10", "X11"]
    assert found["M5"][1][0].parameters == ("w=20", "l=1")


def test_other_devices_and_other_subcircuits_stay_out():
    fingers, _ = fingers_of("fingers.spice")
    found = operating_point.match(fingers)
    matched = {finger.name for pairs in found.values() for finger, _ in pairs}
    assert {finger.name for finger in fingers} - matched == {"X16", "X17", "X18", "X19"}


def test_a_hierarchy_prefix_and_a_global_mark_do_not_count():
    assert operating_point.normal("ota_0/First") == "first"
    assert operating_point.normal("VDD!") == "vdd"


def test_internal_nets_keep_their_extracted_spelling():
    _, nets = fingers_of("fingers.spice")
    assert operating_point.net_names(nets, ("tail", "cascode")) == {"tail": "tail", "cascode": "cascode"}
    with pytest.raises(OperatingPointError, match="ambiguous"):
        operating_point.net_names(nets, ("first",))
    with pytest.raises(OperatingPointError, match="missing"):
        operating_point.net_names(nets, ("bias",))


def test_a_missing_key_device_fails():
    fingers, _ = fingers_of("missing_m7c.spice")
    with pytest.raises(OperatingPointError, match="M7C"):
        operating_point.match(fingers)


def test_a_netlist_without_the_ota_fails():
    with pytest.raises(OperatingPointError, match="no .subckt ota"):
        operating_point.subcircuit(".subckt ladder A B\n.ends ladder\n")


def test_an_unparsed_line_fails():
    with pytest.raises(OperatingPointError, match="unparsed"):
        operating_point.subcircuit(".subckt ota A B\nQ1 A B 0 npn\n.ends ota\n")


# REGION RULE
@pytest.mark.parametrize("gm_id, level", [
    (25.0, "weak"), (20.01, "weak"), (20.0, "moderate"), (15.0, "moderate"),
    (10.0, "moderate"), (9.99, "strong"), (4.0, "strong")])
def test_inversion_from_gm_id(gm_id, level):
    assert operating_point.inversion(gm_id) == level


@pytest.mark.parametrize("vds, vdsat, state", [
    (0.30, 0.10, "saturation"), (0.15, 0.10, "saturation"), (0.149, 0.10, "edge"),
    (0.10, 0.10, "edge"), (0.09, 0.10, "triode"), (-0.30, -0.10, "saturation"), (-0.12, 0.10, "edge")])
def test_saturation_from_the_margin_over_vdsat(vds, vdsat, state):
    assert operating_point.saturation(vds, vdsat) == state


def test_a_finger_written_source_first_gets_its_true_vgs_and_vds():
    device = operating_point.KEY_DEVICES[0]
    parameters = {"id": 3e-7, "gm": 5e-6, "vgs": 0.0287, "vds": -0.6655, "vth": 0.877, "vdsat": 0.046}
    gm_id, vgs, vds, vth, vdsat = operating_point.finger_point(device, -1, parameters)
    assert gm_id == pytest.approx(16.667, rel=1e-4)
    assert vgs == pytest.approx(0.6942)
    assert vds == pytest.approx(0.6655)
    assert (vth, vdsat) == (0.877, 0.046)


def test_a_finger_with_no_current_fails():
    device = operating_point.KEY_DEVICES[0]
    parameters = {"id": 0.0, "gm": 5e-6, "vgs": 0.7, "vds": 0.6, "vth": 0.877, "vdsat": 0.046}
    with pytest.raises(OperatingPointError, match="gm/ID"):
        operating_point.finger_point(device, 1, parameters)


# NGSPICE OUTPUT
def test_printed_values_are_read_by_their_expression():
    values = operating_point.printed_values((CASES / "print.log").read_text())
    assert values["v(xchip.xota.first)"] == pytest.approx(0.62869)
    assert operating_point.value_of(values, "@m.xchip.xota.X0.msky130_fd_pr__pfet_01v8[gm]", "deck") \
        == pytest.approx(5.02576e-6)


def test_a_value_ngspice_did_not_print_fails():
    values = operating_point.printed_values((CASES / "print.log").read_text())
    with pytest.raises(OperatingPointError, match="no value for v\\(xchip.vbp\\)"):
        operating_point.value_of(values, "v(xchip.vbp)", "deck")


# SIGNOFF FOLDER
def test_a_missing_header_fails():
    with pytest.raises(OperatingPointError, match="no header.spice"):
        operating_point.read_folder(CASES / "missing_header" / "tt")


def test_a_header_of_another_corner_fails():
    with pytest.raises(OperatingPointError, match="names corner 'tt'"):
        operating_point.read_folder(CASES / "wrong_corner" / "ss_cold")


def test_the_command_fails_on_a_missing_header(capsys):
    assert operating_point.main([str(CASES / "missing_header" / "tt")]) == 1
    assert "no header.spice" in capsys.readouterr().err
