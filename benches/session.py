import os
import subprocess
from pathlib import Path

from plavro.errors import MeasurementError

ROOT = Path.cwd()
SPICEINIT = f"""set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""


def deck_body(path, replace):
    """Lines of a testbench deck after its title, with whole lines swapped.

    replace maps the start of a line to its new text. Every key must match
    exactly one line, so a deck edited elsewhere cannot silently keep its
    old values.
    """
    lines = Path(path).read_text().splitlines()[1:]
    for start, new in replace.items():
        hits = [index for index, line in enumerate(lines) if line.startswith(start)]
        if len(hits) != 1:
            raise MeasurementError(f"{path}: {len(hits)} lines start with {start!r}")
        lines[hits[0]] = new
    return lines


def corner_header(header=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    return [f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced.

    The models, resistor and capacitor corners and the mismatch switches are
    kept, so a part of that corner's process is simulated at another supply
    and temperature. The header must hold exactly one .temp line and one
    .param vdd= line.
    """
    lines = text.splitlines()
    for start, new in ((".temp ", f".temp {temp:g}"), (".param vdd=", f".param vdd={vdd:g}")):
        hits = [index for index, line in enumerate(lines) if line.strip().startswith(start)]
        if len(hits) != 1:
            raise MeasurementError(f"the corner header has {len(hits)} lines starting {start.strip()!r}")
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def write_header_at(folder, temp, vdd):
    """Write the corner's header at another temperature and supply and return its path."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    path = Path(folder) / f"header_{temp:g}C_{vdd:g}V.spice"
    path.write_text(header_at(text, temp, vdd))
    return path


def run_deck(folder, title, lines, init=()):
    """Run one ngspice batch session in its own folder and return that folder.

    init holds extra .spiceinit lines, such as an osdi command.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init))
    (folder / "deck.sp").write_text("\n".join([title] + lines) + "\n")
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "deck.log").read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasurementError(f"ngspice failed in {folder}, see deck.log")
    return folder
