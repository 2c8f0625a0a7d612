from pathlib import Path

import pytest

from plavro.errors import MeasurementError
from plavro.gate_resistance import (Contacting, GateResistor, Rule, add_gate_resistors,
                                    finger_ohms, kit_poly_values, parallel_ohms, read_mosfet)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ONE_END = Contacting(ends=1, contacts=1)
BOTH_ENDS = Contacting(ends=2, contacts=1)
SHEET = 48.2
CONTACT = 145.0

# 48.2 x (4 / 0.15) / 3 + 145
ONE_END_4UM = 573.444
# 48.2 x (4 / 0.15) / 12 + 145 / 2
BOTH_ENDS_4UM = 179.611


def test_finger_contacted_at_one_end():
    assert finger_ohms(4, 0.15, ONE_END, SHEET, CONTACT) == pytest.approx(ONE_END_4UM, abs=1e-3)


def test_finger_contacted_at_both_ends():
    assert finger_ohms(4, 0.15, BOTH_ENDS, SHEET, CONTACT) == pytest.approx(BOTH_ENDS_4UM, abs=1e-3)


def test_neck_and_contacts_in_each_pad():
    # 428.444 + 48.2 x 0.11 / 0.15 + 145 / 2 at one end, halved pads at two
    padded = Contacting(ends=1, contacts=2, neck=0.11)
    assert finger_ohms(4, 0.15, padded, SHEET, CONTACT) == pytest.approx(536.291, abs=1e-3)
    padded = Contacting(ends=2, contacts=2, neck=0.11)
    assert finger_ohms(4, 0.15, padded, SHEET, CONTACT) == pytest.approx(161.034, abs=1e-3)


def test_shared_contacts():
    # three rows of contacts between two rows of fingers, 1.5 for each finger end
    shared = Contacting(ends=2, contacts=1.5)
    assert finger_ohms(4, 0.15, shared, SHEET, CONTACT) == pytest.approx(107.111 + 145 / 3, abs=1e-3)


@pytest.mark.parametrize("ends, contacts, neck", [(0, 1, 0.0), (3, 1, 0.0), (1, 0, 0.0), (1, -1, 0.0),
                                                  (1, None, 0.0), (1, 1, -0.1)])
def test_impossible_contacting_fails(ends, contacts, neck):
    with pytest.raises(MeasurementError):
        Contacting(ends=ends, contacts=contacts, neck=neck)


def rewrite(cases, rules):
    text = (cases / "gate_cells.spice").read_text()
    return add_gate_resistors(text, rules, SHEET, CONTACT)


def test_every_device_gets_its_resistor(cases):
    netlist, resistors = rewrite(cases, {"amp": [Rule(NFET, ONE_END)],
                                         "steer": [Rule(NFET, BOTH_ENDS), Rule(PFET, ONE_END)]})
    ohms = {(resistor.cell, resistor.device): resistor.ohms for resistor in resistors}

    # 90 fingers of 4 um in one schematic instance
    assert ohms["amp", "XM1"] == pytest.approx(ONE_END_4UM / 90, abs=1e-4)
    assert ohms["steer", "X0"] == pytest.approx(BOTH_ENDS_4UM, abs=1e-3)
    assert ohms["steer", "X2"] == pytest.approx(48.2 / 0.15 / 3 + 145, abs=1e-3)
    assert len(resistors) == 4

    lines = netlist.splitlines()
    assert any(line.startswith("XM1 out xm1_poly vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=360")
               for line in lines)
    assert "rpoly_xm1 in xm1_poly 6.3716" in lines
    assert "rpoly_x0 g x0_poly 179.611" in lines
    assert "rpoly_x2 vdd x2_poly 252.111" in lines
    # other cells and other devices are left alone
    assert "X0 a b b b sky130_fd_pr__nfet_01v8 w=4 l=0.15" in lines
    assert "XC1 in vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1" in lines
    assert not any(line.startswith("+") for line in lines)


def test_rule_for_one_finger_width(cases):
    rules = {"steer": [Rule(NFET, ONE_END, width=3.55), Rule(NFET, BOTH_ENDS, width=4),
                       Rule(PFET, ONE_END)]}
    _, resistors = rewrite(cases, rules)
    assert resistors[0].ohms == pytest.approx(BOTH_ENDS_4UM, abs=1e-3)


def test_device_without_a_rule_fails(cases):
    with pytest.raises(MeasurementError, match="no contacting stated for sky130_fd_pr__pfet_01v8"):
        rewrite(cases, {"steer": [Rule(NFET, BOTH_ENDS)]})


def test_missing_cell_fails(cases):
    with pytest.raises(MeasurementError, match="no subcircuit for trim_dac"):
        rewrite(cases, {"amp": [Rule(NFET, ONE_END)], "trim_dac": [Rule(NFET, ONE_END)]})


def test_cell_without_a_device_fails():
    text = ".subckt empty a b\nR1 a b 1k\n.ends empty\n"
    with pytest.raises(MeasurementError, match="cell empty holds no MOSFET"):
        add_gate_resistors(text, {"empty": [Rule(NFET, ONE_END)]}, SHEET, CONTACT)


@pytest.mark.parametrize("line, message", [
    ("X3 d g s b sky130_fd_pr__nfet_01v8 w=4", "gives no l"),
    ("X3 d g s sky130_fd_pr__nfet_01v8 w=4 l=0.15", "has 3 nodes"),
    ("X3 d g s b sky130_fd_pr__nfet_01v8 w=4 l={lg}", "cannot read l"),
    ("X3 d g s b sky130_fd_pr__nfet_01v8 w=0 l=0.15", "must be positive"),
    ("X3 d g s b sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2.5", "fractional"),
])
def test_unreadable_device_fails(line, message):
    with pytest.raises(MeasurementError, match=message):
        read_mosfet(line)
    with pytest.raises(MeasurementError, match=message):
        add_gate_resistors(f".subckt c d g s b\n{line}\n.ends c\n", {"c": [Rule(NFET, ONE_END)]},
                           SHEET, CONTACT)


def test_other_lines_are_not_devices():
    assert read_mosfet("XR1 a b vss sky130_fd_pr__res_high_po W=0.69 L=10") is None
    assert read_mosfet("Cw0 out casc 1e-14") is None
    assert read_mosfet("") is None


def test_gates_in_parallel_in_both_orders():
    first = GateResistor("c", "x0", "g", 100.0)
    second = GateResistor("c", "x1", "g", 300.0)
    other = GateResistor("c", "x2", "h", 50.0)
    for order in ([first, second, other], [other, second, first]):
        assert parallel_ohms(order) == pytest.approx({("c", "g"): 75.0, ("c", "h"): 50.0})


# two lines of the kit's parameters_res_high.spice
KIT_HIGH = """.param sw_rp1 = {48.2+corner_factor*7.399999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rcn = {182.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.9,1))
.param sw_rcp1 = {145.0+corner_factor*84.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.86,1))
"""
HEADER = """* ss_085C_1v62
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.temp 85
"""


def kit(path):
    assert Path(path).name == "parameters_res_high.spice"
    return KIT_HIGH


def test_kit_values_at_the_corner():
    assert kit_poly_values(HEADER, kit) == pytest.approx((55.6, 229.0))
    nominal = HEADER.replace("corner_factor=1", "corner_factor=0")
    assert kit_poly_values(nominal, kit) == pytest.approx((48.2, 145.0))


@pytest.mark.parametrize("header, message", [
    (HEADER.replace(".include /kit/continuous/parameters_res_high.spice\n", ""), "0 resistor"),
    (HEADER.replace(".param corner_factor=1\n", ""), "corner_factor"),
    (HEADER.replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"), "process draw"),
])
def test_unusable_header_fails(header, message):
    with pytest.raises(MeasurementError, match=message):
        kit_poly_values(header, kit)


def test_kit_file_without_contact_value_fails():
    with pytest.raises(MeasurementError, match="no value for sw_rcp1"):
        kit_poly_values(HEADER, lambda path: KIT_HIGH.splitlines()[0])
