import sys
from pathlib import Path

import numpy as np

from benches.codes import CODES
from benches.trim_yield import trimmable
from plavro.errors import MeasurementError
from plavro.ngspice import read_figures

# references raised in steps past the trim's +1.5 dB, to show where the yield falls
RAISES_DB = (1.5, 2.0, 2.5, 3.0)


def samples(spec):
    """Figures printed by every trim_yield sample of a sign-off run folder."""
    logs = sorted(Path(spec).glob("trim_yield/*sample*/command.log"))
    if not logs:
        raise MeasurementError(f"{spec}: no trim_yield samples")
    return [read_figures(log.read_text()) for log in logs]


def tables(figures):
    gains = {code: figures[f"gain_code{code}_db"] for code in CODES}
    s11 = {code: figures[f"s11_code{code}_db"] for code in CODES}
    return gains, s11


def main(spec):
    records = samples(spec)
    code8 = np.array([record["gain_code8_db"] for record in records])
    references = {record["reference_gain_db"] for record in records}
    if len(references) != 1:
        raise MeasurementError(f"the reference differs between samples: {sorted(references)}")
    reference = references.pop()
    per_sample = [tables(record) for record in records]
    plain = [bool(trimmable(reference, *table)) for table in per_sample]
    print(f"samples = {len(records)}")
    print(f"reference_gain_db = {reference:.4f}")
    print(f"code8_gain_min_db = {code8.min():.4f}")
    print(f"code8_gain_max_db = {code8.max():.4f}")
    print(f"code8_gain_sigma_db = {code8.std(ddof=1):.4f}")
    print(f"yield = {np.mean(plain):.3f}")
    for raise_db in RAISES_DB:
        raised = [bool(trimmable(reference + raise_db, *table)) for table in per_sample]
        print(f"yield_reference_raised_{raise_db:g}db = {np.mean(raised):.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/plavro.sim.trim_yield/spec")
