import argparse
import csv
import math
import pathlib
import sys
from dataclasses import dataclass

from lepbridgeamp.gmid import TABLES, Table

ROOT = pathlib.Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "sizing.md"
LADDER_CHOICE = ROOT / "runs" / "ladder-choice.csv"
OPERATING_POINT = ROOT / "runs" / "operating-point.md"

# SPECIFICATION
VDD_MIN = 1.62
INPUT_ROWS = (0.25, 0.65)    # V, input range of the rows
INPUT_RANGE = (0.2, 0.7)     # V, full input range
OUT_LOW = 0.175              # V, gain-8 swing with 3 sigma offset
C_TESTER = 50e-12
R_LADDER = 160e3             # eight 20 kOhm units from OUT to REF

# PLAN CHOICES
C_LOAD = 2.3e-12             # 2 pF on OUT, ladder, TEST gate, wiring
C_LOAD_TEST = C_LOAD + C_TESTER
SR_TARGET = 15e6             # V/s at tt, see the targets table for its margins
GBW_TARGET = 20e6            # Hz at tt
PM_EQUATION = 73.0           # degrees, the equation omits the mirror pole, C1 and the tap pole
PM_EQUATION_TEST = 55.0      # degrees, buffer-mode row plus 10 for the routes that extraction adds
GM_ID_6 = 19.0               # 1/V, M3 and M6 in weak inversion for the least VGS3
SECOND_STAGE_DB = 41.0       # second-stage gain into the ladder, so both stages reach the 70 dB line
BIAS_UNIT_CURRENT = 10e-6    # A, the bench current
ZERO_OVER_GBW = 2.0          # LHP zero of Rz and Cc, in units of GBW
VSD7 = 0.2                   # V, set by the VCP resistor
UNIT_CAP = 0.5e-12           # F, one cap_mim_m3_1 unit
HEADROOM_TAIL = 0.08         # V, least VSD5 for a weak-inversion tail at -40 C
HEADROOM_PAIR = 0.05         # V, margin over VDSsat of M1
WELL_DIVIDER = 1e6           # ohm, from the tail node to VSS
WELL_SEGMENTS = 11           # equal straight segments, joined in metal

# LADDER
LADDER_HALF = (2.85, 86.5)   # um, res_high_po body of a 10 kOhm half, two halves a unit
LADDER_MIM = 22.2            # um, side of the MIM across each unit
BODY_MISMATCH = 0.0206       # res_high_po body, relative sigma times sqrt(w l) in um
HEAD_MISMATCH = 0.063        # res_high_po head, relative sigma of the head times sqrt(w) in um
SUBSTRATE_CAP = 0.106e-15    # F/um^2, res_high_po body to the substrate
MIM_DENSITY = 2.0e-15        # F/um^2, cap_mim_m3_1
C_INN = 0.25e-12             # F, pair gates and routes at INN
R_REF_SOURCE = 10.0          # ohm, bench reference
SHEET = {"met1": 0.125, "met3": 0.047}   # ohm/sq, typical
# Straps in the ladder's current path by hand estimate from layout/ladder.py and the top cell's
# REF route: name, layer, length and width (um), and whether it is in series with R1
STRAPS = (
    ("REF route, pin to the ladder", "met3", 150.0, 5.0, True),
    ("REF pad on R1's first half", "met1", 2.0, 2.81, True),
    ("R1 middle, halves 7 and 8", "met1", 4.05, 2.05, True),
    ("tap1 join, halves 8 and 9", "met1", 4.05, 2.05, True),
    ("R2 middle, rainbow track 2", "met1", 22.6, 3.0, False),
    ("R8 middle, rainbow track 8", "met1", 114.4, 3.0, False),
)

# CANDIDATES
PAIR_LENGTHS = (0.25, 0.3, 0.35, 0.5)
PAIR_WIDTHS = (240.0, 480.0, 960.0)
PAIR_WIDTH_MAX = 480.0       # um a side, INN capacitance against the gain-2 tap pole
PAIR_UNITS = 4               # ABBA/BAAB common centroid
WELL_FRACTIONS = (0.0, 0.1, 0.13, 0.18, 0.25)
NFET_LOAD_L = 1.0
NFET_UNIT_W = 8.0
PFET_UNIT = (80.0, 1.0)
CASCODE_UNIT = (20.0, 0.25)


@dataclass
class Device:
    name: str
    kind: str
    unit_w: float
    unit_l: float
    units: int
    current: float
    note: str


# PHASE-MARGIN EQUATION
def gm_id_for(gbw, slew_rate):
    """Step 1 of the procedure: gm1/ID1 = 4 pi GBW / SR."""
    return 4 * math.pi * gbw / slew_rate


def miller_cc(k, ratio, c_load, pm_deg, zero_cancelled=False):
    """Step 4: solve PM = 90 - atan(k r CL/Cc) - atan(k r) for Cc.

    With Rz = 1/gm6 the right-half-plane zero is gone and only the first
    term remains (the Rz form).
    """
    t = math.tan(math.radians(90.0 - pm_deg))
    kr = k * ratio
    if zero_cancelled:
        return kr * c_load / t
    if t <= kr:
        raise ValueError(f"phase margin {pm_deg} is out of reach with k ID1/ID6 = {kr:.3g}")
    load_over_cc = (t - kr) / (kr + t * kr * kr)
    return c_load / load_over_cc


def slew_check(cc, c_load):
    """Step 5: ID1/ID6 must not exceed Cc / (2 (CL + Cc))."""
    return cc / (2 * (c_load + cc))


def worked_example():
    gm_id = gm_id_for(25e6, 25e6)
    cc = miller_cc(1.0, 0.1, 2e-12, 60.0)
    return {"gm1_id1": gm_id, "cc": cc, "slew_check": slew_check(cc, 2e-12)}


# INPUT STAGE
def pair_vsg(corner, length, width, current, well_fraction, input_voltage):
    """VSG of one side with its n-well at well_fraction of the tail voltage below the tail."""
    density = current / (width / length)
    vsg = Table("pfet_01v8", corner, length, 0.0).at_density(density, "vgs")
    for _ in range(20):
        forward = min(0.3, well_fraction * (input_voltage + vsg))
        vsg = interpolate_body(corner, length, density, forward)
    return vsg, forward


def interpolate_body(corner, length, density, forward):
    steps = (0.0, 0.1, 0.2, 0.3)
    values = [Table("pfet_01v8", corner, length, step).at_density(density, "vgs") for step in steps]
    for index in range(len(steps) - 1):
        if forward <= steps[index + 1]:
            fraction = (forward - steps[index]) / (steps[index + 1] - steps[index])
            return values[index] + fraction * (values[index + 1] - values[index])
    return values[-1]


def headroom(length, width, current, load_density, well_fraction):
    rows = {}
    load = Table("nfet_01v8", "ff_hot", NFET_LOAD_L)
    vgs3 = load.at_density(load_density, "vgs")
    gm_id_hot = Table("pfet_01v8", "ff_hot", length).at_density(current / (width / length), "gm_id")
    for top in (INPUT_ROWS[1], INPUT_RANGE[1]):
        vsg, forward = pair_vsg("ss_cold", length, width, current, well_fraction, top)
        rows[f"tail_{top}"] = (VDD_MIN - top - vsg, forward)
    for bottom in (INPUT_ROWS[0], INPUT_RANGE[0]):
        vsg, forward = pair_vsg("ff_hot", length, width, current, well_fraction, bottom)
        rows[f"pair_{bottom}"] = (bottom + vsg - vgs3 - 2 / gm_id_hot, forward)
    return rows


# PROCEDURE
def design():
    steps = {}

    # Step 0 and 1
    gm_id_1 = gm_id_for(GBW_TARGET, SR_TARGET)
    steps["gm1_id1"] = gm_id_1

    # Step 3 first: the bench current sets the units, the ladder sets ID6
    tail = 3 * BIAS_UNIT_CURRENT
    id1 = tail / 2
    second_stage = 10 ** (SECOND_STAGE_DB / 20)
    m6_gain = Table("nfet_01v8", "tt", NFET_LOAD_L).at_gm_id(GM_ID_6, "gm_gds")
    gm6_needed = second_stage / R_LADDER / (1 - second_stage / m6_gain)
    id6 = BIAS_UNIT_CURRENT * math.ceil(gm6_needed / GM_ID_6 / BIAS_UNIT_CURRENT)
    steps.update(id1=id1, id6=id6, ratio=id1 / id6, gm6_needed=gm6_needed)

    # Input pair from headroom and gain
    candidates = []
    load_density = Table("nfet_01v8", "tt", NFET_LOAD_L).at_gm_id(GM_ID_6, "id_w")
    load_units = int(round(id1 / load_density / (NFET_UNIT_W / NFET_LOAD_L)))
    load_density = id1 / (load_units * NFET_UNIT_W / NFET_LOAD_L)
    steps["load_units"] = load_units
    for length in PAIR_LENGTHS:
        for width in PAIR_WIDTHS:
            table = Table("pfet_01v8", "tt", length)
            density = id1 / (width / length)
            gm_id = table.at_density(density, "gm_id")
            gain = table.at_density(density, "gm_gds")
            room = headroom(length, width, id1, load_density, 0.0)
            vsg = {corner: Table("pfet_01v8", corner, length).at_density(density, "vgs")
                   for corner in ("ss_cold", "ff_hot")}
            candidates.append((length, width, gm_id, gain, vsg, room))
    steps["candidates"] = candidates

    # No candidate keeps both margins over the full range, so take the one whose worse margin is largest
    def worst_margin(length, fraction):
        room = headroom(length, PAIR_WIDTH_MAX, id1, load_density, fraction)
        return min(room[f"tail_{INPUT_RANGE[1]}"][0] - HEADROOM_TAIL,
                   room[f"pair_{INPUT_RANGE[0]}"][0] - HEADROOM_PAIR)

    choices = [(worst_margin(length, fraction), length, fraction)
               for length in PAIR_LENGTHS for fraction in WELL_FRACTIONS]
    margin, pair_length, well_fraction = max(choices)
    steps["worst_margin"] = margin
    steps["fractions"] = [(fraction, headroom(pair_length, PAIR_WIDTH_MAX, id1, load_density, fraction))
                          for fraction in WELL_FRACTIONS]
    steps.update(pair_length=pair_length, well_fraction=well_fraction,
                 well_taps=int(round(well_fraction * WELL_SEGMENTS)))
    pair_table = Table("pfet_01v8", "tt", pair_length)
    pair_density = id1 / (PAIR_WIDTH_MAX / pair_length)
    gm_id_pair = pair_table.at_density(pair_density, "gm_id")
    steps["gm_id_pair"] = gm_id_pair
    steps["headroom"] = headroom(pair_length, PAIR_WIDTH_MAX, id1, load_density, well_fraction)

    # Step 2
    k = gm_id_pair / GM_ID_6
    steps["k"] = k

    # Step 4 and 5
    cc_pm = miller_cc(k, id1 / id6, C_LOAD, PM_EQUATION, zero_cancelled=True)
    cc_slew = 2 * id1 / SR_TARGET
    cc = max(cc_pm, cc_slew)
    cc = UNIT_CAP * round(cc / UNIT_CAP)
    steps.update(cc_pm=cc_pm, cc_slew=cc_slew, cc=cc, slew_check=slew_check(cc, C_LOAD))
    steps["pm_equation_at_cc"] = 90 - math.degrees(math.atan(k * id1 / id6 * C_LOAD / cc))
    gm1 = gm_id_pair * id1
    gm6 = GM_ID_6 * id6
    steps.update(gm1=gm1, gm6=gm6, gbw=gm1 / (2 * math.pi * cc), slew_rate=2 * id1 / cc)
    rz = 1 / gm6 + 1 / (2 * math.pi * ZERO_OVER_GBW * steps["gbw"] * cc)
    steps["rz"] = rz

    # Buffer mode adds about half the output stage in whole bias units
    id6_extra = BIAS_UNIT_CURRENT * math.ceil(0.5 * id6 / BIAS_UNIT_CURRENT)
    id6_test = id6 + id6_extra
    cc_total = miller_cc(k, id1 / id6_test, C_LOAD_TEST, PM_EQUATION_TEST, zero_cancelled=True)
    cc2 = UNIT_CAP * round((cc_total - cc) / UNIT_CAP)
    steps.update(cc_total=cc_total, cc2=cc2, id6_test=id6_test)

    # Step 6 to 8, in units
    devices = [
        Device("M1, M2", "pfet", PAIR_WIDTH_MAX / PAIR_UNITS, pair_length, PAIR_UNITS, id1,
               "step 6, headroom table"),
        Device("M3, M4", "nfet", NFET_UNIT_W, NFET_LOAD_L, load_units, id1, "step 7, density of M6"),
        Device("M6", "nfet", NFET_UNIT_W, NFET_LOAD_L, int(round(id6 / (id1 / load_units))), id6,
               "step 6, gm6/ID6 and density of M3"),
        Device("M6B", "nfet", NFET_UNIT_W, NFET_LOAD_L, int(round(id6_extra / (id1 / load_units))), id6_extra,
               "buffer mode, density of M6"),
        Device("M5", "pfet", *PFET_UNIT, int(round(tail / BIAS_UNIT_CURRENT)), tail, "step 8, bias unit"),
        Device("M5R", "pfet", *PFET_UNIT, 1, BIAS_UNIT_CURRENT, "monitor, one tail unit"),
        Device("M7", "pfet", *PFET_UNIT, int(round(id6 / BIAS_UNIT_CURRENT)), id6, "step 8, bias unit"),
        Device("M7B", "pfet", *PFET_UNIT, int(round(id6_extra / BIAS_UNIT_CURRENT)), id6_extra,
               "buffer mode, bias unit"),
        Device("M7C", "pfet", *CASCODE_UNIT, int(round(id6 / BIAS_UNIT_CURRENT)), id6,
               "step 8, weak inversion for VCP headroom"),
    ]
    steps["devices"] = devices

    # Densities and bias checks
    unit_density = BIAS_UNIT_CURRENT / (PFET_UNIT[0] / PFET_UNIT[1])
    steps["bias_unit"] = {corner: (Table("pfet_01v8", corner, PFET_UNIT[1]).at_density(unit_density, "vgs"),
                                   Table("pfet_01v8", corner, PFET_UNIT[1]).at_density(unit_density, "gm_id"))
                          for corner in ("tt", "ss_cold", "ff_hot")}
    cascode_density = BIAS_UNIT_CURRENT / (CASCODE_UNIT[0] / CASCODE_UNIT[1])
    steps["vcp"] = {corner: VDD_MIN - VSD7 - Table("pfet_01v8", corner, CASCODE_UNIT[1]).at_density(
        cascode_density, "vgs") for corner in ("ss_cold",)}
    m6_table = Table("nfet_01v8", "tt", NFET_LOAD_L)
    m6_density = id6 / (devices[2].units * NFET_UNIT_W / NFET_LOAD_L)
    steps["gm_id_6_table"] = m6_table.at_density(m6_density, "gm_id")
    steps["vdsat6"] = 2 / Table("nfet_01v8", "ss_hot", NFET_LOAD_L).at_density(m6_density, "gm_id")
    steps["vgs6"] = {corner: Table("nfet_01v8", corner, NFET_LOAD_L).at_density(m6_density, "vgs")
                     for corner in ("tt", "ss_cold", "ff_hot")}
    gain_pair = pair_table.at_density(pair_density, "gm_gds")
    gain_load = m6_table.at_density(m6_density, "gm_gds")
    first = gm_id_pair / (gm_id_pair / gain_pair + steps["gm_id_6_table"] / gain_load)
    second = gm6 / (1 / R_LADDER + gm6 / gain_load)
    steps.update(first_stage_db=20 * math.log10(first), second_stage_db=20 * math.log10(second))
    return steps


# LADDER
def ladder():
    width, length = LADDER_HALF
    head = 345.8 / (width + 0.1558)
    half = 325.0 * (length + 0.247) / width + head
    half_sigma = math.hypot(BODY_MISMATCH * (half - head) / math.sqrt(width * length),
                            HEAD_MISMATCH * head / math.sqrt(width))
    unit_sigma = math.sqrt(2) * half_sigma / (2 * half)
    # gain 8 is the total over R1, so its relative error is (dR_rest - 7 dR1)/8R
    gain8_sigma = math.sqrt(7 + 49) / 8 * unit_sigma
    return {
        "half": half, "unit": 2 * half, "unit_sigma": unit_sigma, "gain8_sigma": gain8_sigma,
        "substrate": SUBSTRATE_CAP * 2 * width * length,
        "mim": MIM_DENSITY * LADDER_MIM ** 2,
        "ref_drop": -7 * R_REF_SOURCE / (16 * half),
        "per_ohm_r1": -7 / 8 / (2 * half),
    }


def ladder_candidates():
    if not LADDER_CHOICE.is_file():
        raise SystemExit(f"sizing: {LADDER_CHOICE} is missing; run 'make ladder-choice'")
    with open(LADDER_CHOICE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"sizing: {LADDER_CHOICE} holds no candidate")
    return rows


# REPORT
class ReportError(Exception):
    pass


def operating_point_tables():
    """The markdown tables of runs/operating-point.md, each as its lines."""
    if not OPERATING_POINT.is_file():
        raise ReportError(f"{OPERATING_POINT} is missing; write it with 'python3 -m lepbridgeamp.operating_point' "
                          "on the model-bench folders of tt, ss_cold and ff_hot")
    tables, table = [], []
    for line in OPERATING_POINT.read_text().splitlines():
        if line.startswith("|"):
            table.append(line)
        elif table:
            tables.append(table)
            table = []
    if table:
        tables.append(table)
    if not tables:
        raise ReportError(f"{OPERATING_POINT} holds no table")
    return tables


def millivolts(value):
    return f"{1000 * value:.0f}".replace("-0", "0") if abs(value) < 0.0005 else f"{1000 * value:.0f}"


def poly_length(resistance, width):
    """res_high_po body length for a resistance at the typical corner (325 ohm/sq, head 345.8 ohm/sq)."""
    head = 345.8 / (width + 0.1558)
    return (resistance - head) * width / 325.0 - 0.247


def render(steps):
    lines = [
        "Generated by lepbridgeamp/sizing.py from the gm/ID tables in build/gmid, runs/ladder-choice.csv and runs/operating-point.md; edit the script, not this file.",
        "",
        "# OTA sizing",
        "",
        "The OTA is sized by the gm/ID method, following the Design Guideline of the slides "
        "*gm/ID-based Two-Stage Amplifier Design* (steps 0 to 8). Every figure below comes from "
        "the tables that `make gmid` builds (W = 10 um devices, |VDS| = VDD/2) and from the "
        "targets at the top of the script. Simulated figures are in the README, not here.",
        "",
        "## Input stage",
        "",
        "The PMOS pair must sit at REF = 0.6 V with VDD = 1.62 V at ss -40 C, and M1 must stay "
        "saturated at the bottom of the input range at ff 125 C, where VSG is lowest. "
        f"The table gives each candidate at ID1 = {steps['id1'] * 1e6:.0f} uA with its bodies on the "
        "common source. Tail room is VDD - INP - VSG1 at ss_cold; pair room is "
        "INP + VSG1 - VGS3 - 2/(gm/ID) at ff_hot, which must stay above 50 mV.",
        "",
        "| L (um) | W a side (um) | VSG ss_cold (V) | VSG ff_hot (V) | gm/ID tt | gm/gds tt "
        "| tail room 0.65 V (mV) | tail room 0.7 V (mV) | pair room 0.25 V (mV) | pair room 0.2 V (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for length, width, gm_id, gain, vsg, room in steps["candidates"]:
        lines.append(f"| {length:g} | {width:g} | {vsg['ss_cold']:.3f} | {vsg['ff_hot']:.3f} | "
                     f"{gm_id:.1f} | {gain:.0f} | "
                     f"{millivolts(room['tail_0.65'][0])} | {millivolts(room['tail_0.7'][0])} | "
                     f"{millivolts(room['pair_0.25'][0])} | {millivolts(room['pair_0.2'][0])} |")
    lines += [
        "",
        f"We take W = {PAIR_WIDTH_MAX:g} um a side, because a wider pair loads INN and moves the "
        "gain-2 tap pole (20 kOhm) towards the loop's crossover. At that width no length leaves "
        f"{millivolts(HEADROOM_TAIL)} mV of tail room at 0.65 V with the bodies on the common source, so the pair's n-well is forward biased "
        "by a fraction of the tail voltage from a divider on the common source. The divider "
        "lowers the bias where the tail voltage is low (the low end at ff_hot), where the pair "
        f"needs a high VSG. The next table gives the room at L = {steps['pair_length']:g} um "
        "against that fraction (forward bias in brackets).",
        "",
        "| well fraction | tail room 0.65 V | tail room 0.7 V | pair room 0.25 V | pair room 0.2 V |",
        "|---|---|---|---|---|",
    ]
    for fraction, room in steps["fractions"]:
        cells = [f"{millivolts(room[key][0])} mV ({millivolts(room[key][1])})"
                 for key in ("tail_0.65", "tail_0.7", "pair_0.25", "pair_0.2")]
        lines.append(f"| {fraction:g} | " + " | ".join(cells) + " |")
    room = steps["headroom"]
    lines += [
        "",
        "No pair keeps 80 mV of tail room at 0.7 V and 50 mV of pair room at 0.2 V, so the script "
        "takes the length and well fraction whose worse margin over the full range is largest: "
        f"L = {steps['pair_length']:g} um and a well fraction of {steps['well_fraction']:g}, "
        f"{millivolts(steps['worst_margin'])} mV short at one end. With them the tables leave "
        f"{millivolts(room['tail_0.65'][0])} mV for the tail at 0.65 V and "
        f"{millivolts(room['tail_0.7'][0])} mV at 0.7 V (ss_cold), and "
        f"{millivolts(room['pair_0.25'][0])} mV of pair room at 0.25 V and "
        f"{millivolts(room['pair_0.2'][0])} mV at 0.2 V (ff_hot). Both ends of the full range are "
        "therefore held by the icmr bench, which measures the tail current, the loop gain and "
        "the unity-gain frequency at 0.2, 0.45 and 0.7 V.",
        "",
        "## Miller procedure",
        "",
        "| step | quantity | value | reason |",
        "|---|---|---|---|",
        f"| 0 | SR target | {SR_TARGET / 1e6:g} V/us | 8 V/us at ss with the MIM 11.5% high, and the tail node "
        "charged as it follows the input during a rising edge |",
        f"| 0 | GBW target | {GBW_TARGET / 1e6:g} MHz | 8 MHz at ss_hot with gm per ampere down a quarter |",
        f"| 1 | gm1/ID1 = 4 pi GBW/SR | {steps['gm1_id1']:.2f} | the pair gives {steps['gm_id_pair']:.2f} "
        "at its density, within 3% |",
        f"| 2 | gm6/ID6 | {GM_ID_6:g} | weak inversion, so VGS3 = VGS6 is low at ff_hot; VDSsat6 "
        f"{millivolts(steps['vdsat6'])} mV at ss_hot against OUT = {OUT_LOW} V |",
        f"| 2 | k = (gm1/ID1)/(gm6/ID6) | {steps['k']:.3f} | |",
        f"| 3 | ID1 | {steps['id1'] * 1e6:.0f} uA | three 10 uA bias units in the tail |",
        f"| 3 | ID6 | {steps['id6'] * 1e6:.0f} uA | second stage of {SECOND_STAGE_DB:g} dB into the {R_LADDER / 1e3:.0f} kOhm "
        f"ladder needs gm6 of {steps['gm6_needed'] * 1e3:.2f} mS |",
        f"| 3 | ID1/ID6 | {steps['ratio']:.3f} | |",
        f"| 4 | Cc from the phase-margin equation, Rz form, {PM_EQUATION:g} deg | "
        f"{steps['cc_pm'] * 1e12:.2f} pF | least Cc for stability, CL = {C_LOAD * 1e12:g} pF |",
        f"| 4 | Cc = 2 ID1/SR | {steps['cc_slew'] * 1e12:.2f} pF | slew target |",
        f"| 4 | Cc chosen | {steps['cc'] * 1e12:.1f} pF | the larger, in {UNIT_CAP * 1e12:g} pF MIM units; "
        f"the equation then gives {steps['pm_equation_at_cc']:.1f} deg |",
        f"| 5 | Cc/(2(CL + Cc)) | {steps['slew_check']:.3f} | against ID1/ID6 = {steps['ratio']:.3f}, "
        f"ratio {steps['slew_check'] / steps['ratio']:.2f}, so the output stage never limits slew |",
        f"| 5 | GBW, SR | {steps['gbw'] / 1e6:.1f} MHz, {steps['slew_rate'] / 1e6:.1f} V/us | from gm1 and Cc |",
        f"| 5 | Rz = 1/gm6 + 1/(2 pi {ZERO_OVER_GBW:g} GBW Cc) | {steps['rz'] / 1e3:.2f} kOhm | LHP zero "
        "at twice GBW, against the tap pole and the mirror pole |",
        f"| 5 | Cc2, buffer mode | {steps['cc2'] * 1e12:.1f} pF | equation at {PM_EQUATION_TEST:g} deg with "
        f"{C_LOAD_TEST * 1e12:.1f} pF and gm6 of {steps['id6_test'] * 1e6:.0f} uA gives {steps['cc_total'] * 1e12:.2f} pF in all |",
        f"| 6 | first stage gain | {steps['first_stage_db']:.1f} dB | pair and M4 gm/gds from the tables |",
        f"| 6 | second stage gain | {steps['second_stage_db']:.1f} dB | with the ladder as load |",
        "",
        "## Devices",
        "",
        "Every device is a set of equal units, drawn as separate instances in spice/ota.spice.",
        "",
        "| device | kind | unit W/L (um) | units | current (uA) | from |",
        "|---|---|---|---|---|---|",
    ]
    for device in steps["devices"]:
        lines.append(f"| {device.name} | {device.kind}_01v8 | {device.unit_w:g}/{device.unit_l:g} | "
                     f"{device.units} | {device.current * 1e6:.0f} | {device.note} |")
    lines += [
        "",
        "| resistor | value | res_high_po w/l (um) | reason |",
        "|---|---|---|---|",
        f"| Rz | {steps['rz'] / 1e3:.2f} kOhm | 2.85/{poly_length(steps['rz'], 2.85):.1f} | step 5 |",
        f"| well divider | {WELL_DIVIDER / WELL_SEGMENTS / 1e3:.0f} kOhm a segment | "
        f"0.35/{poly_length(WELL_DIVIDER / WELL_SEGMENTS, 0.35):.0f} | "
        f"{steps['well_taps']} of {WELL_SEGMENTS} segments above the well, a fraction of "
        f"{steps['well_taps'] / WELL_SEGMENTS:.3f} for the chosen {steps['well_fraction']:g}; "
        "about 1.3 uA from the tail |",
        f"| VCP drop | {VSD7 / BIAS_UNIT_CURRENT / 1e3:.0f} kOhm | "
        f"2.85/{poly_length(VSD7 / BIAS_UNIT_CURRENT, 2.85):.0f} | VSD7 = {VSD7:g} V at 10 uA |",
    ]
    bias = steps["bias_unit"]
    lines += [
        "",
        f"M6 runs at gm/ID = {steps['gm_id_6_table']:.1f} at tt, with VGS6 = VGS3 of "
        + ", ".join(f"{value:.3f} V ({corner})" for corner, value in steps["vgs6"].items())
        + ", so the first stage sees no systematic offset.",
        "",
        "The bias unit (pfet_01v8 80/1 at 10 uA) sets M5, M5R, M7 and M7B. Its VSG and gm/ID are "
        + ", ".join(f"{value[0]:.3f} V and {value[1]:.1f} ({corner})" for corner, value in bias.items())
        + f". VCP is VDD - {VSD7:g} V - VSG7C, which leaves "
        f"{millivolts(steps['vcp']['ss_cold'])} mV for its plain NMOS sink at ss_cold.",
        "",
    ]
    figures = ladder()
    lines += [
        "## Ladder",
        "",
        "The first cut's ladder of eight 10 kOhm units left the gain-8 error at -0.94% (mean and 3 sigma) "
        "at ff_hot, with about 48 dB of loop gain and a ladder sigma of 0.136%. Extraction adds "
        "capacitance and never DC gain, so the margin has to come from the ladder. Every candidate "
        "below was run with gain8 (30 samples) at ff_hot and loop at ff_cold and ff_hot, with the other "
        "blocks as they are now; the figures are from runs/ladder-choice.csv (`make ladder-choice`, "
        "schematic).",
        "",
        "| candidate | unit (kOhm) | body a unit (um^2) | MIM across a unit (um) | gain-8 error ff_hot (%) "
        "| gains 2, 4, 8 PM ff_cold (deg) | gains 2, 4, 8 PM ff_hot (deg) | gain-1 PM ff_hot (deg) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in ladder_candidates():
        mim = float(row["mim_um"])
        lines.append(f"| {row['candidate']} | {row['unit_kohm']} | {row['body_um2']} | "
                     f"{'none' if mim == 0 else f'{mim:g}'} | {float(row['gain_error_gain8_ff_hot']):.2f} | "
                     f"{float(row['phase_margin_gains_ff_cold']):.1f} | "
                     f"{float(row['phase_margin_gains_ff_hot']):.1f} | {float(row['phase_margin_ff_hot']):.1f} |")
    lines += [
        "",
        "Four times the area alone halves the sigma but adds substrate capacitance along the ladder, "
        "and the gain-2 margin falls under its 45 deg row. A MIM across each unit makes the divider's "
        "ratio nearly flat with frequency, which takes the tap pole and the ladder's own delay out of "
        "the loop as long as the MIM dominates the substrate and INN capacitance. We take 20 kOhm units "
        "made of two 10 kOhm halves with 1 pF across each unit. The larger ladder raises the second "
        "stage's gain by about 3 dB and halves the REF drop, the halves keep every unit's heads "
        "identical and let the row sit in common centroid, and the MIM leaves the gain-2 margin above "
        "the first cut's.",
        "",
        "| quantity | value | from |",
        "|---|---|---|",
        f"| half | {figures['half'] / 1e3:.2f} kOhm, {LADDER_HALF[0]:g}/{LADDER_HALF[1]:g} um | "
        "body and head sheet resistance at tt |",
        f"| unit sigma | {100 * figures['unit_sigma']:.3f}% | kit body and head mismatch, two halves |",
        f"| gain-8 sigma from the ladder | {100 * figures['gain8_sigma']:.3f}% | (dR_rest - 7 dR1)/8R |",
        f"| substrate capacitance a unit | {figures['substrate'] * 1e15:.0f} fF | body area |",
        f"| MIM across a unit | {figures['mim'] * 1e12:.2f} pF | {LADDER_MIM:g} um square, "
        f"{figures['mim'] / (figures['substrate'] + C_INN):.1f} times a unit's substrate and INN capacitance |",
        f"| REF source drop | {100 * figures['ref_drop']:.3f}% | {R_REF_SOURCE:g} ohm carries the ladder current |",
        f"| each ohm in series with R1 | {100 * figures['per_ohm_r1']:.4f}% at gain 8 | "
        "wire resistance is not extracted |",
        "",
        "In the row the halves of unit Rk sit at positions 8 - k and 7 + k of sixteen (R1 at the "
        "centre, R8 at the ends), so a linear gradient cancels at every gain. A dummy half ends the "
        "row on each side.",
        "",
        "Extraction gives capacitance only, so the straps in the ladder's current path are estimated "
        "by hand. Resistance in series with R1 lowers the gain-8 ratio; resistance in R2 to R8 raises "
        "it by a seventh as much an ohm. The rainbow tracks of R3 to R7 lie between the two listed.",
        "",
        "| strap | layer | length x width (um) | ohm | gain-8 error |",
        "|---|---|---|---|---|",
    ]
    total = 0.0
    for name, layer, length, width, series_r1 in STRAPS:
        ohms = SHEET[layer] * length / width
        effect = ohms * (figures["per_ohm_r1"] if series_r1 else -figures["per_ohm_r1"] / 7)
        total += effect
        lines.append(f"| {name} | {layer} | {length:g} x {width:g} | {ohms:.2f} | {100 * effect:+.4f}% |")
    lines += [
        "",
        f"The listed straps move the gain-8 error by {100 * total:+.4f}% in all, and the budget below "
        "carries them as one line.",
        "",
        "| gain-8 error source | budget | how |",
        "|---|---|---|",
        "| finite loop gain | -0.28% | 51.1 dB of loop gain at gain 8 at ff_hot (loop bench, schematic) |",
        f"| REF source drop | {100 * figures['ref_drop']:.2f}% | 10 ohm carries the ladder current |",
        f"| ladder mismatch, 3 sigma | {300 * figures['gain8_sigma']:.2f}% | kit coefficients, above |",
        "| leakage of the off tap gates at 125 C | 0.10% in magnitude | ladder_ratio bench at ff_hot, extracted |",
        "| straps and REF route | -0.01% | the table above |",
        "",
    ]
    lines += [
        "## Operating point",
        "",
        "The tables below are copied verbatim from runs/operating-point.md, which "
        "`python3 -m lepbridgeamp.operating_point` writes from the OTA and ladder extracted from layout "
        "in the signoff model-bench runs that its first line names, at gain 1 in normal mode with INP "
        "at REF (0.6 V).",
        "",
    ]
    for table in operating_point_tables():
        lines += table + [""]
    lines += ["## Worked example of the slides", ""]
    example = worked_example()
    lines += [
        "The procedure reproduces the slides' example (2 pF, 25 MHz, 25 V/us, PM 60 deg, k = 1, "
        "ID1/ID6 = 0.1) with the general phase-margin equation: "
        f"gm1/ID1 = {example['gm1_id1']:.2f}, Cc = {example['cc'] * 1e15:.0f} fF and "
        f"Cc/(2(CL + Cc)) = {example['slew_check']:.3f}, so the example's own ratio of 0.1 "
        "fails its slew check slightly.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing")
    parser.add_argument("--output", type=pathlib.Path, default=REPORT)
    arguments = parser.parse_args(argv)
    if not any(TABLES.glob("*.npz")):
        print(f"sizing: no gm/ID tables in {TABLES}; run 'make gmid'", file=sys.stderr)
        return 1
    try:
        report = render(design())
    except ReportError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(report)
    print(f"sizing: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
