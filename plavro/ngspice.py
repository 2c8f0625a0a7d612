import math
import re
from pathlib import Path

import numpy as np

from plavro.errors import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]:#-]*)\s*=\s*(\S*)(.*)$")
# meas appends the abscissa, as in "vmax = 8.4e-01 at= 1.3e-06"
MEAS_TAIL = re.compile(r"^(\s+[a-z]+=\s*\S+)*\s*$")


def read_wrdata(path, names, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with the scale under its header name and each requested
    vector under the name given. Header names are matched without regard to
    case because ngspice writes them in lower case. For ac and sp data,
    complex_values=True joins the real and imaginary columns that ngspice
    writes under a repeated name.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasurementError(f"{path}: no vector names requested")
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header = [name.lower() for name in lines[0]]
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no header line, set wr_vecnames before wrdata")
    columns = _column_map(path, header, complex_values)

    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    table = np.empty((len(rows), len(header)))
    for index, fields in enumerate(rows):
        line_number = index + 2
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{line_number}: {len(fields)} columns, header has {len(header)}"
            )
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}:{line_number}: value {field!r} is not a number"
                ) from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{line_number}: value {field!r} is not finite")
            table[index, column] = value

    result = {header[0]: table[:, 0]}
    for name in names:
        key = name.lower()
        if key == header[0]:
            result[name] = table[:, 0]
            continue
        if key not in columns:
            available = ", ".join(columns)
            raise MeasurementError(f"{path}: vector {name!r} not in header ({available})")
        if complex_values:
            real, imaginary = columns[key]
            result[name] = table[:, real] + 1j * table[:, imaginary]
        else:
            result[name] = table[:, columns[key]]
    return result


def _column_map(path, header, complex_values):
    columns = {}
    position = 1
    while position < len(header):
        name = header[position]
        paired = position + 1 < len(header) and header[position + 1] == name
        if complex_values:
            if not paired:
                raise MeasurementError(
                    f"{path}: vector {name!r} has no imaginary column, is this ac or sp data?"
                )
            columns[name] = (position, position + 1)
            position += 2
        else:
            if paired:
                raise MeasurementError(
                    f"{path}: vector {name!r} has two columns, read it with complex_values=True"
                )
            columns[name] = position
            position += 1
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_figures(text):
    """Parse the "name = number" lines of a testbench log into a dict of floats.

    The lines that meas prints are read too, and their abscissa is dropped. A
    name printed twice must carry the same value both times.
    """
    if not text or not text.strip():
        raise MeasurementError("no text to read figures from")

    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, field, tail = match.groups()
        try:
            value = float(field)
        except ValueError:
            value = None
        if value is None or not MEAS_TAIL.match(tail):
            shown = (field + tail).strip()
            raise MeasurementError(
                f"line {line_number}: figure {name!r} has value {shown!r}, not a number"
            )
        if math.isnan(value):
            raise MeasurementError(f"line {line_number}: figure {name!r} is NaN")
        if name in figures and figures[name] != value:
            raise MeasurementError(
                f"line {line_number}: figure {name!r} is {value:g} here "
                f"but {figures[name]:g} earlier"
            )
        figures[name] = value

    if not figures:
        raise MeasurementError("no 'name = number' figures found")
    return figures
