import os
import re
import sys
from collections import defaultdict

import numpy as np

from benches.codes import code_file, run_folder
from plavro.errors import MeasurementError
from plavro.ngspice import read_wrdata
from plavro.noise import noise_figure_db, partition_noise_density

CODES = (0, 8, 15)
FIXED_UNITS = 29
STEERED_UNITS = 15
SOURCE_OHM = 50.0
GROUPS = (
    ("m1", re.compile(r"^onoise\.m\.xlna\.xcore\.xm1\.m[^.]*$")),
    ("fixed_slice", re.compile(r"^onoise\.m\.xlna\.xtrim\.xmfix\[\d+\]\.m[^.]*$")),
    ("steering", re.compile(r"^onoise\.m\.xlna\.xtrim\.xmo(n|ff)\d(\[\d+\])?\.m[^.]*$")),
    ("load_resistor", re.compile(r"^onoise_r\.xlna\.xcore\.xrl\[\d+\]\.r(body|head)$")),
    ("coils", re.compile(r"^onoise_r\.xlna\..*rloss$")),
    ("source", re.compile(r"^onoise_rsource$")),
)
CASCODE = re.compile(r"xmfix|xmon|xmoff")


def group_shares(names, row):
    """Share of the total output noise power of each device group at one frequency."""
    values = dict(zip(names, row))
    total = values["onoise_spectrum"] ** 2
    shares = defaultdict(float)
    for name, value in values.items():
        for group, pattern in GROUPS:
            if pattern.match(name):
                shares[group] += value**2 / total
    shares["other"] = 1.0 - sum(shares.values())
    return shares


def cascode_gm(log, code):
    """Sum of gm over the cascode devices from 'show m : gm' after the marker of a code."""
    block = log.split(f"show_code {code:04b}")
    if len(block) < 2:
        raise MeasurementError(f"no device table for code {code}")
    text = block[1].split("show_code")[0]
    devices, total = [], 0.0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["device"]:
            devices = fields[1:]
        elif fields[:1] == ["gm"] and devices:
            total += sum(float(value) for name, value in zip(devices, fields[1:]) if CASCODE.search(name))
            devices = []
    if total <= 0.0:
        raise MeasurementError(f"no cascode gm found for code {code}")
    return total


def main():
    log = (run_folder() / "run.log").read_text()
    for code in CODES:
        path = code_file("breakdown", code)
        header = path.read_text().split("\n", 1)[0].split()
        data = read_wrdata(path, header[1:])
        names = header[1:]
        rows = np.column_stack([data[name] for name in names])
        zout = np.abs(read_wrdata(code_file("zout", code), ["zout"], complex_values=True)["zout"])
        gm = cascode_gm(log, code)
        share = (FIXED_UNITS + code) / (FIXED_UNITS + STEERED_UNITS)
        print(f"breakdown_code{code}_cascode_gm_ms = {gm * 1e3:.4f}")
        for index, frequency in enumerate(data["frequency"]):
            label = f"code{code}_{frequency / 1e9:.0f}ghz"
            nf = noise_figure_db(data["inoise_spectrum"][index], SOURCE_OHM)
            print(f"breakdown_{label}_nf_db = {nf:.3f}")
            shares = group_shares(names, rows[index])
            for group in ("source", "m1", "fixed_slice", "steering", "load_resistor", "coils", "other"):
                print(f"breakdown_{label}_{group}_share = {shares[group]:.4f}")
            if 0.0 < share < 1.0:
                cascode = (shares["fixed_slice"] + shares["steering"]) * data["onoise_spectrum"][index] ** 2
                temperature = 273.15 + float(os.environ["SIGNOFF_TEMP"])
                predicted = partition_noise_density(gm, share, temperature=temperature) * zout[index] ** 2
                print(f"breakdown_{label}_cascode_over_partition = {cascode / predicted:.3f}")


if __name__ == "__main__":
    sys.exit(main())
