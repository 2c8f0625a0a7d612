import os
import sys
from pathlib import Path

import numpy as np

from benches.curves import format_block
from benches.iip3 import IF_HZ, WINDOW, tone_powers
from benches.model import fitted_and_trimmed
from benches.model_fit import ModelChain
from plavro.linearity import available_power_dbm, compression_point, two_tone_intercepts
from plavro.ngspice import read_wrdata

SOURCE_OHM = 50.0
FREQUENCY_HZ = np.linspace(2e9, 7e9, 51)
COMPRESSION_DBM = np.arange(-40.0, -4.0, 1.0)
TWO_TONE_DBM = np.arange(-45.0, -14.0, 5.0)


def emf_for(dbm):
    """Peak emf of a 50 ohm source that makes the given available power."""
    return float(np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10)))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    card, result = fitted_and_trimmed(run, float(os.environ["SIGNOFF_TEMP"]), corner_vdd)
    chain = ModelChain(run / "model_corner", card, corner_vdd)

    corner = os.environ["SIGNOFF_CORNER"]
    linearity = [f"== model_linearity {corner} code={result.code}"]

    # conversion gain at every code, 2 to 7 GHz
    columns = {f"code{code:02d}_db": [chain.gain(code, rf_hz) for rf_hz in FREQUENCY_HZ] for code in range(16)}
    (run / "model_gain.txt").write_text(
        format_block("model_gain", corner, {"trim_code": result.code}, FREQUENCY_HZ, columns) + "\n")

    # compression at the trimmed code, 4 GHz
    linearity += [f"compression at code {result.code}, 4 GHz", "input_dbm gain_db"]
    gains = []
    for dbm in COMPRESSION_DBM:
        gains.append(chain.gain(result.code, 4e9, emf_for(dbm)))
        linearity.append(f"{dbm:6.1f} {gains[-1]:8.3f}")
    p1db = compression_point(COMPRESSION_DBM, gains)
    print(f"model_input_p1db_dbm = {p1db:.2f}")

    # two tones at the trimmed code, 25 MHz apart
    linearity += [f"two tones at code {result.code}, 4.000 and 4.025 GHz, each tone's available power",
                  "tone_dbm iip3_lower_dbm iip3_upper_dbm"]
    intercepts = []
    for dbm in TWO_TONE_DBM:
        folder = chain.two_tone(result.code, emf_for(dbm))
        data = read_wrdata(folder / "iip3", ["v(rf_mid)", "v(rf_src)", "v(if_p)", "v(if_n)"])
        tone = float(np.mean(tone_powers(data)))
        lower, upper, _ = two_tone_intercepts(data["time"], data["v(if_p)"] - data["v(if_n)"],
                                              *IF_HZ, tone, *WINDOW)
        intercepts.append(min(lower, upper))
        linearity.append(f"{tone:7.2f} {lower:8.2f} {upper:8.2f}")

    # the intercept is read at the lowest power, where the products are far below compression
    linearity += [f"input 1 dB compression {p1db:.2f} dBm", f"iip3 {intercepts[0]:.2f} dBm"]
    (run / "model_linearity.txt").write_text("\n".join(linearity) + "\n")
    print(f"model_iip3_dbm = {intercepts[0]:.2f}")
    print(f"model_source_check_dbm = {available_power_dbm(emf_for(-40.0), SOURCE_OHM):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
