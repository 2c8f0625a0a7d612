import argparse
import os
import sys
from pathlib import Path

from benches.chain import conversion_gain
from benches.model_fit import ModelChain, characterise, print_card
from benches.session import corner_header, deck_body, run_deck, write_header_at
from plavro.trim import successive_approximation

TARGET_DB = 12.5
LANDING_WINDOW_DB = 1.0
NOMINAL_CODE = 8

# production test conditions, where the code is set once
TEST_TEMP_C = 27.0
TEST_VDD_V = 1.8


class Chain:
    """The transistor chain of this corner's process under one header, one run a tone and code."""

    def __init__(self, folder, label, header=None):
        self.folder = Path(folder)
        self.label = label
        self.header = header
        self.gains = {}

    def gain(self, code, rf_hz):
        if (code, rf_hz) not in self.gains:
            self.gains[code, rf_hz] = self._run(code, rf_hz)
        return self.gains[code, rf_hz]

    def _run(self, code, rf_hz):
        bits = " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4))
        lines = corner_header(self.header) + deck_body("benches/chain.sp", {
            ".param rf_hz=": f".param rf_hz={rf_hz:g} if_hz=100e6 {bits}",
        })
        folder = self.folder / f"{self.label}_code{code:02d}_{rf_hz / 1e9:g}ghz"
        run_deck(folder, f"plavro trim, {self.label}, code {code}, {rf_hz / 1e9:g} GHz", lines)
        gain, _, _ = conversion_gain(folder / "chain", rf_hz)
        return gain


def print_search(result):
    for number, step in enumerate(result.steps, start=1):
        print(f"trim_step{number}_code = {step.code}")
        print(f"trim_step{number}_gain_db = {step.gain_db:.4f}")
        print(f"trim_step{number}_kept = {int(step.kept)}")
    print(f"trim_code = {result.code}")
    print(f"trim_non_monotonic_pairs = {len(result.non_monotonic)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of the transistor chain at 4 GHz")
    parser.add_argument("--at-corner", action="store_true",
                        help="search at the corner's own supply and temperature (landing records)")
    args = parser.parse_args(argv)

    run = Path(os.environ["SIGNOFF_DIR"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    at_corner = Chain(run, "corner")

    # the search runs on this corner's process at the test conditions
    if args.at_corner or (corner_temp, corner_vdd) == (TEST_TEMP_C, TEST_VDD_V):
        trim_temp, trim_vdd, at_test = corner_temp, corner_vdd, at_corner
    else:
        trim_temp, trim_vdd = TEST_TEMP_C, TEST_VDD_V
        at_test = Chain(run, "test", write_header_at(run, TEST_TEMP_C, TEST_VDD_V))
    print(f"trim_temp_c = {trim_temp:g}")
    print(f"trim_vdd_v = {trim_vdd:g}")
    print(f"corner_temp_c = {corner_temp:g}")
    print(f"corner_vdd_v = {corner_vdd:g}")

    result = successive_approximation(lambda code: at_test.gain(code, 4e9), target=TARGET_DB)
    print_search(result)
    print(f"untrimmed_gain_db = {at_test.gain(NOMINAL_CODE, 4e9):.4f}")
    print(f"trim_landing_4ghz_db = {result.gain_db:.4f}")

    if args.at_corner:
        error = result.gain_db - TARGET_DB
        print(f"landing_error_db = {error:.4f}")
        print(f"landing_within_1db = {int(abs(error) <= LANDING_WINDOW_DB)}")
        return 0

    # the code is held at the corner's own supply and temperature
    band = {rf_hz: at_corner.gain(result.code, rf_hz) for rf_hz in (3e9, 4e9, 5e9)}
    print(f"trimmed_gain_3ghz_db = {band[3e9]:.4f}")
    print(f"trimmed_gain_4ghz_db = {band[4e9]:.4f}")
    print(f"trimmed_gain_5ghz_db = {band[5e9]:.4f}")
    print(f"drift_4ghz_db = {band[4e9] - result.gain_db:.4f}")

    # the model fitted at this corner, at the same code
    card, fit = characterise(run / "fit_corner", "corner")
    print_card(card, fit, "fit_")
    model_gain = ModelChain(run / "model", card, corner_vdd).gain(result.code, 4e9)
    print(f"model_trimmed_gain_4ghz_db = {model_gain:.4f}")
    print(f"model_error_db = {abs(model_gain - band[4e9]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
