import os
import sys
from pathlib import Path

from benches.chain import conversion_gain
from benches.session import corner_header, deck_body, run_deck
from plavro.trim import successive_approximation

TARGET_DB = 12.5


def chain_gain(code, rf_hz):
    bits = " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4))
    lines = corner_header() + deck_body("benches/chain.sp", {
        ".param rf_hz=": f".param rf_hz={rf_hz:g} if_hz=100e6 {bits}",
    })
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code:02d}_{rf_hz / 1e9:g}ghz"
    run_deck(folder, f"plavro trim step, code {code}, {rf_hz / 1e9:g} GHz", lines)
    gain, _, _ = conversion_gain(folder / "chain", rf_hz)
    return gain


def main():
    result = successive_approximation(lambda code: chain_gain(code, 4e9), target=TARGET_DB)
    for number, step in enumerate(result.steps, start=1):
        print(f"trim_step{number}_code = {step.code}")
        print(f"trim_step{number}_gain_db = {step.gain_db:.4f}")
        print(f"trim_step{number}_kept = {int(step.kept)}")
    print(f"trim_code = {result.code}")
    print(f"trim_non_monotonic_pairs = {len(result.non_monotonic)}")
    print(f"trimmed_gain_4ghz_db = {result.gain_db:.4f}")
    print(f"trimmed_gain_3ghz_db = {chain_gain(result.code, 3e9):.4f}")
    print(f"trimmed_gain_5ghz_db = {chain_gain(result.code, 5e9):.4f}")


if __name__ == "__main__":
    sys.exit(main())
