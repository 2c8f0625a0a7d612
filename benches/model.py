import os
import sys
from pathlib import Path

import numpy as np

from benches.model_fit import ModelChain, characterise, print_card
from benches.session import write_header_at
from benches.trim import TARGET_DB, TEST_TEMP_C, TEST_VDD_V
from plavro.trim import successive_approximation

BAND_HZ = np.linspace(3e9, 5e9, 21)


def fitted_and_trimmed(run, corner_temp, corner_vdd):
    """Fit the model at the corner and at the test conditions, and trim it at the latter.

    Returns the card at the corner and the search result.
    """
    corner_card, corner_fit = characterise(run / "fit_corner", "corner")
    print_card(corner_card, corner_fit, "corner_")
    if (corner_temp, corner_vdd) == (TEST_TEMP_C, TEST_VDD_V):
        test_card = corner_card
    else:
        header = write_header_at(run, TEST_TEMP_C, TEST_VDD_V)
        test_card, test_fit = characterise(run / "fit_test", "test", header)
        print_card(test_card, test_fit, "test_")

    # production trim on the model
    at_test = ModelChain(run / "model_test", test_card, TEST_VDD_V)
    result = successive_approximation(lambda code: at_test.gain(code, 4e9), target=TARGET_DB)
    for number, step in enumerate(result.steps, start=1):
        print(f"model_step{number}_code = {step.code}")
        print(f"model_step{number}_gain_db = {step.gain_db:.4f}")
    print(f"model_trim_code = {result.code}")
    return corner_card, result


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_card, result = fitted_and_trimmed(run, corner_temp, corner_vdd)
    print(f"model_landing_gain_db = {result.gain_db:.4f}")

    # the code held at the corner, 3 to 5 GHz
    at_corner = ModelChain(run / "model_corner", corner_card, corner_vdd)
    for rf_hz in BAND_HZ:
        print(f"model_gain_db = {at_corner.gain(result.code, rf_hz):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
