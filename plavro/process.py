from dataclasses import dataclass

import numpy as np

from plavro.checks import number
from plavro.errors import MeasurementError


@dataclass(frozen=True)
class Parameter:
    name: str
    typical: float
    ss_step: float = 0.0
    ff_step: float = 0.0
    relative_sigma: float = 0.0


# sky130A combined models, continuous/parameters_{fet,res,cap}_*.spice
FET_PARAMETERS = (
    Parameter("sw_vth0_sky130_fd_pr__nfet_01v8", 0.0, 0.015, -0.015),
    Parameter("sw_vth0_sky130_fd_pr__pfet_01v8", 0.0, -0.01, 0.01),
    Parameter("sw_u0_sky130_fd_pr__nfet_01v8", 1.0, -0.02, 0.02),
    Parameter("sw_u0_sky130_fd_pr__pfet_01v8", 1.0, -0.05, 0.05),
    Parameter("sw_tox_lv_corner", 4.148e-9, 1.52e-10, -1.48e-10),
)
PASSIVE_PARAMETERS = (
    Parameter("sw_sky130_fd_pr__res_high_po_rs", 325.0, relative_sigma=0.035),
    Parameter("sw_cap_mim_ca", 2e-15, relative_sigma=0.027),
)
PARAMETERS = FET_PARAMETERS + PASSIVE_PARAMETERS


@dataclass(frozen=True)
class ProcessDraw:
    seed: int | None
    z: dict[str, float]
    values: dict[str, float]


def draw(seed):
    """Draw one process sample from numpy's default_rng(seed).

    The standard normal values are taken in the order of PARAMETERS, so a
    seed always gives the same sample.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasurementError(f"seed must be a non-negative integer, got {seed!r}")
    normals = np.random.default_rng(seed).standard_normal(len(PARAMETERS))
    z = {parameter.name: float(value) for parameter, value in zip(PARAMETERS, normals)}
    return from_z(z, seed=int(seed))


def from_z(z, seed=None):
    """Parameter values for given standard normal values, one per parameter.

    A fet parameter moves by z/3 of its ss step for positive z and by |z|/3
    of its ff step for negative z, so that 3 sigma lands on the corner. The
    sheet resistance and MIM density move by z times their relative sigma.
    """
    missing = [parameter.name for parameter in PARAMETERS if parameter.name not in z]
    if missing:
        raise MeasurementError(f"no z value for {', '.join(missing)}")
    unknown = sorted(set(z) - {parameter.name for parameter in PARAMETERS})
    if unknown:
        raise MeasurementError(f"z given for unknown parameters {', '.join(unknown)}")

    values = {}
    for parameter in PARAMETERS:
        score = number(z[parameter.name], f"z for {parameter.name}")
        if parameter.relative_sigma:
            values[parameter.name] = parameter.typical * (1.0 + parameter.relative_sigma * score)
        elif score >= 0.0:
            values[parameter.name] = parameter.typical + score / 3.0 * parameter.ss_step
        else:
            values[parameter.name] = parameter.typical - score / 3.0 * parameter.ff_step
    return ProcessDraw(seed=seed, z=dict(z), values=values)


def param_lines(sample):
    """.param lines that override the kit values when placed after its models."""
    return [f".param {name} = {value:.12g}" for name, value in sample.values.items()]


def describe(sample):
    """Lines of the form name = value for a testbench log."""
    lines = [] if sample.seed is None else [f"process_seed = {sample.seed}"]
    lines += [f"{name} = {value:.12g}" for name, value in sample.values.items()]
    return lines
