import math

import numpy as np
import pytest

from plavro import MeasurementError
from plavro.noise import BOLTZMANN, noise_figure_db, partition_noise_density, source_temperature

SOURCE = 50.0
THERMAL = math.sqrt(4 * BOLTZMANN * 290.0 * SOURCE)


def test_thermal_density_of_50_ohm():
    assert THERMAL == pytest.approx(0.8949e-9, rel=1e-3)


def test_noiseless_amplifier():
    assert noise_figure_db(THERMAL, SOURCE) == pytest.approx(0.0, abs=1e-9)


def test_equal_added_noise_is_3_db():
    assert noise_figure_db(math.sqrt(2) * THERMAL, SOURCE) == pytest.approx(3.0103, abs=1e-4)


def test_spectrum_array():
    figures = noise_figure_db(np.array([1.0, 2.0]) * THERMAL, SOURCE)

    assert figures == pytest.approx([0.0, 6.0206], abs=1e-4)


def test_source_temperature_counts():
    density = math.sqrt(4 * BOLTZMANN * 300.15 * SOURCE)

    assert noise_figure_db(density, SOURCE) == pytest.approx(0.1494, abs=1e-4)
    assert noise_figure_db(density, SOURCE, temperature=300.15) == pytest.approx(0.0, abs=1e-9)


def test_density_below_source_noise_fails():
    # a 100 ohm source passed for a 50 ohm bench
    with pytest.raises(MeasurementError, match="below the thermal noise"):
        noise_figure_db(1.2 * THERMAL, 2 * SOURCE)


@pytest.mark.parametrize(
    "density, resistance, temperature",
    [(0.0, 50.0, 290.0), (float("nan"), 50.0, 290.0), (1e-9, 0.0, 290.0),
     (1e-9, -50.0, 290.0), (1e-9, 50.0, 0.0), (None, 50.0, 290.0), ([], 50.0, 290.0)],
)
def test_bad_noise_inputs_fail(density, resistance, temperature):
    with pytest.raises(MeasurementError):
        noise_figure_db(density, resistance, temperature)


def test_partition_noise_peaks_at_even_share():
    # 4 * k * 300.15 * (2/3) * 10 mS * 0.25 = 2.763e-23 A^2/Hz
    assert partition_noise_density(10e-3, 0.5) == pytest.approx(2.7626e-23, rel=1e-4)
    assert partition_noise_density(10e-3, 0.0) == 0.0
    assert partition_noise_density(10e-3, 1.0) == 0.0


def test_partition_noise_is_symmetric():
    low = partition_noise_density(10e-3, 0.2, gamma=1.0, temperature=290.0)
    high = partition_noise_density(10e-3, 0.8, gamma=1.0, temperature=290.0)

    assert low == pytest.approx(high)
    assert low == pytest.approx(4 * BOLTZMANN * 290.0 * 10e-3 * 0.16, rel=1e-12)


@pytest.mark.parametrize(
    "gm, share",
    [(10e-3, -0.1), (10e-3, 1.1), (0.0, 0.5), (-1e-3, 0.5), (float("nan"), 0.5), (10e-3, None)],
)
def test_bad_partition_inputs_fail(gm, share):
    with pytest.raises(MeasurementError):
        partition_noise_density(gm, share)


def test_source_temperature_reads_back_290_k():
    density = np.sqrt(4 * BOLTZMANN * 290.0 * 50.0) * np.ones(3)
    assert source_temperature(density, 50.0) == pytest.approx(290.0, abs=1e-6)


def test_source_temperature_at_300_k_fails():
    density = np.sqrt(4 * BOLTZMANN * 300.15 * 50.0) * np.ones(3)
    with pytest.raises(MeasurementError, match="300.15"):
        source_temperature(density, 50.0)


def test_source_temperature_half_resistance_fails():
    density = np.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
    with pytest.raises(MeasurementError):
        source_temperature(density, 25.0)
