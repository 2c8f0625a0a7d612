import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches.codes import CODES
from benches.corner_table import read_values
from benches.nf import noise_figures
from plavro.errors import MeasurementError
from plavro.gain import worst
from plavro.ngspice import read_wrdata

SHOWN_CODES = (0, 8, 15)
TRIMMED_ROWS = ("trimmed_gain_3ghz", "trimmed_gain_4ghz", "trimmed_gain_5ghz")
FREQUENCY_COLUMN = "frequency_ghz"
BLOCK = re.compile(r"^== (\S+) (\S+)((?: \S+=\S+)*)$")
GAIN_LAW_CORNER = re.compile(r"^gain_law (\S+): ")
GAIN_LAW_CODE = re.compile(r"^gain_law_(\w+?)_code(\d+)_db = (\S+)$")


class Curves(NamedTuple):
    fields: dict
    columns: dict


def s11_spectra(folder):
    """Frequencies and S11 in dB by code, from the files that the s11 deck writes."""
    spectra = {}
    frequency = None
    for code in CODES:
        data = read_wrdata(Path(folder) / f"s11_{code:04b}", ["s_1_1"], complex_values=True)
        frequency = _same_grid(frequency, data["frequency"], folder, code)
        spectra[code] = 20 * np.log10(np.abs(data["s_1_1"]))
    return frequency, spectra


def s11_block(folder, corner):
    frequency, spectra = s11_spectra(folder)
    code, _ = worst({code: np.max(spectrum) for code, spectrum in spectra.items()},
                    lower_is_worse=False)
    columns = {f"code{shown}_db": spectra[shown] for shown in SHOWN_CODES}
    columns["worst_db"] = spectra[code]
    return format_block("s11", corner, {"worst_code": code}, frequency, columns)


def nf_block(folder, corner):
    frequency, spectra, temperature = noise_figures(folder)
    for code, spectrum in spectra.items():
        if spectrum.shape != frequency.shape:
            raise MeasurementError(f"{folder}: code {code} has {spectrum.size} points, "
                                   f"the sweep has {frequency.size}")
    columns = {f"code{shown}_db": spectra[shown] for shown in SHOWN_CODES}
    return format_block("nf", corner, {"source_k": f"{temperature:.2f}"}, frequency, columns)


def _same_grid(frequency, other, folder, code):
    if frequency is not None and not np.array_equal(frequency, other):
        raise MeasurementError(f"{folder}: code {code} is swept on other frequencies")
    return other


def format_block(bench, corner, fields, frequency, columns):
    """One corner's curves as text: a block line, a column line and a row a frequency."""
    head = " ".join([f"== {bench} {corner}"] + [f"{key}={value}" for key, value in fields.items()])
    lines = [head, " ".join([FREQUENCY_COLUMN] + list(columns))]
    for index, value in enumerate(frequency):
        row = [f"{value / 1e9:.3f}"] + [f"{column[index]:.3f}" for column in columns.values()]
        lines.append(" ".join(row))
    return "\n".join(lines)


def read_record(path, bench):
    """Curves by corner from a record of format_block blocks.

    Lines starting with # are comments. Any other line outside a block, a
    short row, a value that is not a number or a frequency that does not
    rise fails, so that a failed run written into the record is never read
    as a curve.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record not found")

    record = {}
    corner = None
    names = None
    rows = []

    def close():
        if corner is None:
            return
        if names is None or len(rows) < 2:
            raise MeasurementError(f"{path}: block {bench} {corner} has fewer than two rows")
        table = np.array(rows)
        columns = dict(zip(names, table.T))
        if np.any(np.diff(columns[FREQUENCY_COLUMN]) <= 0):
            raise MeasurementError(f"{path}: block {bench} {corner} has frequencies that do not rise")
        record[corner].columns.update(columns)

    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        block = BLOCK.match(text)
        if block:
            close()
            if block.group(1) != bench:
                raise MeasurementError(f"{path}:{number}: block of {block.group(1)}, expected {bench}")
            corner = block.group(2)
            if corner in record:
                raise MeasurementError(f"{path}:{number}: corner {corner} appears twice")
            fields = dict(pair.split("=", 1) for pair in block.group(3).split())
            record[corner] = Curves(fields, {})
            names = None
            rows = []
            continue

        if corner is None:
            raise MeasurementError(f"{path}:{number}: {text!r} is outside any block")
        fields = text.split()
        if names is None:
            if fields[0] != FREQUENCY_COLUMN:
                raise MeasurementError(f"{path}:{number}: expected a column line, got {text!r}")
            names = fields
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values, {len(names)} columns")
        rows.append([_finite(field, path, number) for field in fields])

    close()
    if not record:
        raise MeasurementError(f"{path}: no {bench} blocks")
    return record


def read_gain_law(path, band):
    """Gain in dB by code, 0 to 15, for each corner of a make gain-law record.

    band is the label in the figure names, such as "4ghz". A corner is the
    part of the record from its "gain_law CORNER:" line to the next one.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record not found")

    gains = {}
    corner = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        start = GAIN_LAW_CORNER.match(line)
        if start:
            corner = start.group(1)
            if corner in gains:
                raise MeasurementError(f"{path}:{number}: corner {corner} appears twice")
            gains[corner] = {}
            continue
        figure = GAIN_LAW_CODE.match(line.strip())
        if not figure or figure.group(1) != band:
            continue
        if corner is None:
            raise MeasurementError(f"{path}:{number}: code gain before any corner line")
        code = int(figure.group(2))
        if code in gains[corner]:
            raise MeasurementError(f"{path}:{number}: code {code} twice at {corner}")
        gains[corner][code] = _finite(figure.group(3), path, number)

    if not gains:
        raise MeasurementError(f"{path}: no gain_law corner lines")
    table = {}
    for corner, by_code in gains.items():
        if not by_code:
            raise MeasurementError(f"{path}: {corner} holds no per-code gains at {band}")
        missing = [code for code in CODES if code not in by_code]
        if missing or len(by_code) != len(CODES):
            raise MeasurementError(f"{path}: {corner} at {band} lacks codes {missing} "
                                   f"or has codes beyond 15")
        table[corner] = np.array([by_code[code] for code in CODES])
    return table


def read_trimmed_gains(path, rows=TRIMMED_ROWS):
    """Trimmed transistor gain in dB at 3, 4 and 5 GHz by corner, from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: values not found")
    table = read_values(path)
    missing = [row for row in rows if row not in table]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} rows")
    corners = set.intersection(*(set(table[row]) for row in rows))
    if not corners:
        raise MeasurementError(f"{path}: no corner holds every trimmed gain")
    return {corner: np.array([table[row][corner] for row in rows]) for corner in sorted(corners)}


def _finite(field, path, number):
    try:
        value = float(field)
    except ValueError:
        raise MeasurementError(f"{path}:{number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{number}: {field!r} is not finite")
    return value


BLOCKS = {"s11": s11_block, "nf": nf_block}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in BLOCKS:
        print("usage: python3 -m benches.curves s11|nf RUN_FOLDER CORNER", file=sys.stderr)
        return 2
    bench, folder, corner = arguments
    try:
        print(BLOCKS[bench](folder, corner))
    except MeasurementError as error:
        print(f"{bench} curves at {corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
