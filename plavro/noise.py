import numpy as np

from plavro.checks import real_array, scalar_or_array
from plavro.errors import MeasurementError

BOLTZMANN = 1.380649e-23
# ngspice runs at 27 C unless told otherwise, and .noise uses that temperature
CIRCUIT_TEMPERATURE = 300.15


def noise_figure_db(input_noise_density, source_resistance, temperature=290.0):
    """Noise figure in dB from ngspice's inoise_spectrum in V/sqrt(Hz).

    The density is referred to the source emf, and the source resistor must
    be held at the given temperature in the testbench. A density below the
    thermal noise of the source itself raises, because it means that the
    resistance or temperature passed here is not the one simulated.
    """
    density = real_array(input_noise_density, "input noise density", positive=True)
    resistance = real_array(source_resistance, "source resistance", positive=True)
    temperature = real_array(temperature, "temperature", positive=True)

    ratio = density**2 / (4.0 * BOLTZMANN * temperature * resistance)
    if np.any(ratio < 1.0 - 1e-6):
        raise MeasurementError(
            f"noise density {np.min(density):.4g} V/sqrt(Hz) is below the thermal noise "
            f"of {np.max(resistance):g} ohm at {np.max(temperature):g} K"
        )
    return scalar_or_array(10.0 * np.log10(np.maximum(ratio, 1.0)))


def partition_noise_density(gm, share, gamma=2.0 / 3.0, temperature=CIRCUIT_TEMPERATURE):
    """Drain noise current density 4kT*gamma*gm*share*(1 - share) in A^2/Hz.

    share is the fraction of the current of the steering pair on one side,
    from 0 to 1.
    """
    gm = real_array(gm, "gm", positive=True)
    gamma = real_array(gamma, "gamma", positive=True)
    temperature = real_array(temperature, "temperature", positive=True)
    share = real_array(share, "share")
    if np.any(share < 0.0) or np.any(share > 1.0):
        raise MeasurementError(f"share must lie between 0 and 1, got {share!r}")

    return scalar_or_array(4.0 * BOLTZMANN * temperature * gamma * gm * share * (1.0 - share))


def source_temperature(referred_density, source_resistance, expected=290.0, tolerance=1.0):
    """Temperature in K of a source resistor from its own noise, referred to the emf.

    referred_density is the resistor's output noise divided by the gain from
    the source to the output, in V/sqrt(Hz). Every point must agree with the
    expected temperature within the tolerance, because ngspice reads a
    resistor's temp= in its own way and a noise figure taken against the
    wrong source temperature is wrong by a fixed amount.
    """
    density = real_array(referred_density, "source noise density", positive=True)
    resistance = real_array(source_resistance, "source resistance", positive=True)
    temperature = density**2 / (4.0 * BOLTZMANN * resistance)
    if np.any(np.abs(temperature - expected) > tolerance):
        raise MeasurementError(
            f"source resistor runs at {np.min(temperature):.2f} to {np.max(temperature):.2f} K, "
            f"not {expected:g} K"
        )
    return float(np.mean(temperature))
