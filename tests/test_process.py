import re

import pytest

from plavro import MeasurementError
from plavro.ngspice import read_figures
from plavro.process import PARAMETERS, describe, draw, from_z, param_lines

FET = {
    "sw_vth0_sky130_fd_pr__nfet_01v8": (0.0, 0.015, -0.015),
    "sw_u0_sky130_fd_pr__nfet_01v8": (1.0, -0.02, 0.02),
    "sw_vth0_sky130_fd_pr__pfet_01v8": (0.0, -0.01, 0.01),
    "sw_u0_sky130_fd_pr__pfet_01v8": (1.0, -0.05, 0.05),
    "sw_tox_lv_corner": (4.148e-9, 1.52e-10, -1.48e-10),
}
PASSIVE = {
    "sw_sky130_fd_pr__res_high_po_rs": (325.0, 0.035),
    "sw_cap_mim_ca": (2e-15, 0.027),
}


def uniform_z(score):
    return {parameter.name: score for parameter in PARAMETERS}


def test_plus_three_sigma_reaches_ss():
    values = from_z(uniform_z(3.0)).values

    for name, (typical, ss_step, _) in FET.items():
        assert values[name] == pytest.approx(typical + ss_step, rel=1e-12, abs=1e-18)
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == pytest.approx(325.0 * 1.105)
    assert values["sw_cap_mim_ca"] == pytest.approx(2e-15 * 1.081)


def test_minus_three_sigma_reaches_ff():
    values = from_z(uniform_z(-3.0)).values

    for name, (typical, _, ff_step) in FET.items():
        assert values[name] == pytest.approx(typical + ff_step, rel=1e-12, abs=1e-18)
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == pytest.approx(325.0 * 0.895)
    assert values["sw_cap_mim_ca"] == pytest.approx(2e-15 * 0.919)


def test_zero_is_typical():
    values = from_z(uniform_z(0.0)).values

    for name, (typical, _, _) in FET.items():
        assert values[name] == typical
    for name, (typical, _) in PASSIVE.items():
        assert values[name] == typical


def test_one_sigma_of_tox_is_asymmetric():
    slow = from_z(uniform_z(1.0)).values["sw_tox_lv_corner"]
    fast = from_z(uniform_z(-1.0)).values["sw_tox_lv_corner"]

    assert slow - 4.148e-9 == pytest.approx(1.52e-10 / 3)
    assert 4.148e-9 - fast == pytest.approx(1.48e-10 / 3)


def test_every_parameter_drawn():
    sample = draw(11)

    assert set(sample.z) == set(FET) | set(PASSIVE)
    assert set(sample.values) == set(FET) | set(PASSIVE)
    assert len(set(sample.z.values())) == len(sample.z)


def test_same_seed_same_draw():
    assert draw(5) == draw(5)


def test_different_seeds_differ():
    first, second = draw(1), draw(2)

    assert all(first.z[name] != second.z[name] for name in first.z)


def test_param_lines_parse_back():
    sample = draw(3)
    lines = param_lines(sample)
    pattern = re.compile(r"^\.param (\S+) = (\S+)$")

    parsed = {}
    for line in lines:
        match = pattern.match(line)
        assert match, line
        parsed[match.group(1)] = float(match.group(2))
    assert parsed == pytest.approx(sample.values, rel=1e-11)


def test_describe_parses_back():
    sample = draw(3)
    figures = read_figures("\n".join(describe(sample)))

    assert figures.pop("process_seed") == 3
    assert figures == pytest.approx(sample.values, rel=1e-11)


@pytest.mark.parametrize("seed", [None, -1, 1.5, "7", True])
def test_bad_seed_fails(seed):
    with pytest.raises(MeasurementError, match="seed"):
        draw(seed)


def test_missing_z_fails():
    z = uniform_z(0.0)
    del z["sw_cap_mim_ca"]

    with pytest.raises(MeasurementError, match="sw_cap_mim_ca"):
        from_z(z)


def test_nan_z_fails():
    z = uniform_z(0.0)
    z["sw_tox_lv_corner"] = float("nan")

    with pytest.raises(MeasurementError, match="sw_tox_lv_corner"):
        from_z(z)


def test_unknown_z_fails():
    z = uniform_z(0.0)
    z["sw_vth0_nokit_nfet"] = 1.0

    with pytest.raises(MeasurementError, match="unknown"):
        from_z(z)
