import math
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from benches.chain import conversion_gain
from plavro.errors import MeasurementError
from plavro.linearity import dsb_noise_figure_db
from plavro.ngspice import read_wrdata
from plavro.noise import source_temperature

SOURCE_OHM = 50.0
RF_HZ = 4.0e9
IMAGE_HZ = 3.8e9
IF_HZ = 100e6
# the mixer's noise is everything at the if but these instances
NOT_MIXER = ("xlna", "xbias", "rsource")
SUM_TOLERANCE = 0.01


def row_at(frequencies, frequency, path):
    hits = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9))
    if hits.size != 1:
        raise MeasurementError(f"{path}: no single point at {frequency:g} Hz")
    return int(hits[0])


def instance_of(name):
    """Top-level instance or element behind a noise contribution name.

    ngspice writes onoise.m.xmix.xm1.msky130_fd_pr__nfet_01v8 for a transistor,
    onoise_r.xmix.xr1.rbody for a resistor in a subcircuit and onoise_rif for
    a resistor at the top.
    """
    rest = name[len("onoise") + 1:]
    path = rest.split(".", 1)[1] if "." in rest else rest
    return path.split(".")[0]


def instance_noise(path):
    """Output noise power density in V^2/Hz of each top-level instance at the if, and the total."""
    names = path.read_text().split("\n", 1)[0].split()[1:]
    contributions = [name for name in names
                     if name.startswith("onoise") and name != "onoise_spectrum"]
    if not contributions:
        raise MeasurementError(f"{path}: no device contributions, is pts_per_summary set?")
    data = read_wrdata(path, ["onoise_spectrum"] + contributions)
    row = row_at(data["frequency"], IF_HZ, path)

    # a device's total stands beside its parts, as name.id or name_thermal
    known = set(contributions)
    totals = [name for name in contributions
              if not any(name.startswith(other + ".") or name.startswith(other + "_")
                         for other in known if other != name)]
    powers = defaultdict(float)
    for name in totals:
        powers[instance_of(name)] += data[name][row] ** 2
    total = data["onoise_spectrum"][row] ** 2
    if abs(sum(powers.values()) / total - 1.0) > SUM_TOLERANCE:
        raise MeasurementError(
            f"{path}: device totals add up to {sum(powers.values()):.4g} V^2/Hz, "
            f"the output noise is {total:.4g} V^2/Hz"
        )
    return powers, total


def lna_noise(path):
    """Output noise in V^2/Hz and gain from the source emf at lna_out, at the signal and image."""
    data = read_wrdata(path, ["inoise_spectrum", "onoise_spectrum", "onoise_rsource"])
    gain = data["onoise_spectrum"] / data["inoise_spectrum"]
    temperature = source_temperature(data["onoise_rsource"] / gain, SOURCE_OHM)
    rows = [row_at(data["frequency"], frequency, path) for frequency in (RF_HZ, IMAGE_HZ)]
    densities = [data["onoise_spectrum"][row] ** 2 for row in rows]
    gains = [gain[row] for row in rows]
    return densities, gains, temperature


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    _, lna_out, output = conversion_gain(run / "chain_noise_tran", RF_HZ, source="v(lna_out)")
    gain = output / lna_out
    powers, total = instance_noise(run / "chain_noise_if")
    mixer = sum(power for instance, power in powers.items() if instance not in NOT_MIXER)
    (signal, image), (signal_gain, image_gain), temperature = lna_noise(run / "chain_noise_lna")
    figure = dsb_noise_figure_db(gain, signal, image, mixer, signal_gain, image_gain, SOURCE_OHM)

    print(f"conversion_gain_db = {20 * math.log10(gain):.3f}")
    print(f"if_noise_nv_rthz = {math.sqrt(total) * 1e9:.4g}")
    print(f"mixer_noise_nv_rthz = {math.sqrt(mixer) * 1e9:.4g}")
    print(f"mixer_share_of_if_noise = {mixer / total:.4f}")
    print(f"lna_noise_signal_nv_rthz = {math.sqrt(signal) * 1e9:.4g}")
    print(f"lna_noise_image_nv_rthz = {math.sqrt(image) * 1e9:.4g}")
    print(f"lna_gain_signal_db = {20 * math.log10(signal_gain):.3f}")
    print(f"lna_gain_image_db = {20 * math.log10(image_gain):.3f}")
    print(f"source_temperature_k = {temperature:.2f}")
    print("estimate = 1")
    print(f"nf_dsb_estimate_db = {figure:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        sys.exit(f"chain_noise: {error}")
