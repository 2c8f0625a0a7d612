import re
from dataclasses import dataclass
from pathlib import Path

from plavro.errors import MeasurementError

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")
KIT_VALUE = re.compile(
    r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
    re.IGNORECASE)
HEADER_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
RESISTOR_FILE = re.compile(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Contacting:
    """How the gate poly of one finger is reached.

    ends is 1 where the finger has a contact at one end only and 2 where it
    is contacted at both. contacts is the number of poly contacts that serve
    one finger end, a fraction where a row of contacts is shared by the
    fingers of two rows, and neck the length of gate-wide poly between the
    diffusion edge and the pad, in um.
    """

    ends: int
    contacts: float
    neck: float = 0.0

    def __post_init__(self):
        if self.ends not in (1, 2):
            raise MeasurementError(f"a finger is contacted at 1 or 2 ends, not {self.ends!r}")
        if isinstance(self.contacts, bool) or not isinstance(self.contacts, (int, float)) \
                or not self.contacts > 0:
            raise MeasurementError(f"a finger end needs a share of a contact, not {self.contacts!r}")
        if not self.neck >= 0.0:
            raise MeasurementError(f"neck length {self.neck!r} must not be negative")


@dataclass(frozen=True)
class Rule:
    """Contacting of the devices of one model, or of one finger width of it."""

    model: str
    contacting: Contacting
    width: float | None = None

    def matches(self, model, finger_width):
        if self.model.lower() != model.lower():
            return False
        return self.width is None or abs(self.width - finger_width) < 1e-6


@dataclass(frozen=True)
class GateResistor:
    cell: str
    device: str
    gate: str
    ohms: float


def finger_ohms(width, length, contacting, sheet, contact):
    """Gate resistance of one finger in ohms, width and length in um.

    A finger contacted at one end is a distributed RC line seen from that
    end, a third of its poly resistance; contacted at both ends it is a
    twelfth, with the two pads in parallel.
    """
    if not (width > 0 and length > 0):
        raise MeasurementError(f"finger of {width!r} by {length!r} um has no area")
    if not (sheet > 0 and contact > 0):
        raise MeasurementError(f"poly sheet {sheet!r} and contact {contact!r} must be positive")
    squares = width / length
    pad = sheet * contacting.neck / length + contact / contacting.contacts
    if contacting.ends == 1:
        return sheet * squares / 3.0 + pad
    return sheet * squares / 12.0 + pad / 2.0


def kit_poly_values(header_text, read=None):
    """Poly sheet (sw_rp1) and poly contact (sw_rcp1) resistance of a corner header.

    The values are taken from the kit's resistor parameter file that the
    header includes, at the header's corner_factor. A header that switches
    on the process draw fails, because the draw is not modelled here.
    """
    read = read or (lambda path: Path(path).read_text())
    parameters = {}
    files = []
    for line in header_text.splitlines():
        line = line.strip()
        match = HEADER_PARAMETER.match(line)
        if match:
            parameters[match.group(1).lower()] = match.group(2)
        match = RESISTOR_FILE.match(line)
        if match:
            files.append(match.group(1))
    if len(files) != 1:
        raise MeasurementError(f"the header includes {len(files)} resistor parameter files, not 1")
    try:
        factor = float(parameters.get("corner_factor", ""))
    except ValueError:
        raise MeasurementError("the header sets no numeric corner_factor") from None
    if float(parameters.get("mc_pr_switch", "0")) != 0.0:
        raise MeasurementError("the header switches on the process draw, which is not modelled")

    values = {}
    for line in read(files[0]).splitlines():
        match = KIT_VALUE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2)) + factor * float(match.group(3))
    missing = [name for name in ("sw_rp1", "sw_rcp1") if name not in values]
    if missing:
        raise MeasurementError(f"{files[0]}: no value for {', '.join(missing)}")
    return values["sw_rp1"], values["sw_rcp1"]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"cannot read {name} = {text!r} in {line!r}") from None
    if not value > 0:
        raise MeasurementError(f"{name} = {text!r} must be positive in {line!r}")
    return value


def read_mosfet(line):
    """Name, nodes, model and finger geometry of a MOSFET instance, or None for another line.

    Returns (name, [drain, gate, source, bulk], model, finger width, length,
    fingers in parallel), with W taken as the whole width of nf fingers.
    """
    fields = line.split()
    if not fields or fields[0][0].lower() not in "xm":
        return None
    head = []
    for field in fields[1:]:
        if "=" in field:
            break
        head.append(field)
    if not head or not MOSFET.match(head[-1]):
        if any(MOSFET.match(field.split("=")[0]) for field in fields[1:]):
            raise MeasurementError(f"cannot find the model of {line!r}")
        return None
    model = head[-1]
    nodes = head[:-1]
    if len(nodes) != 4:
        raise MeasurementError(f"{fields[0]} has {len(nodes)} nodes, a MOSFET has 4: {line!r}")

    parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasurementError(f"{fields[0]} gives no {key}: {line!r}")
    width = _number(parameters["w"], "w", line)
    length = _number(parameters["l"], "l", line)
    fingers = _number(parameters.get("nf", "1"), "nf", line)
    copies = _number(parameters.get("m", "1"), "m", line) * _number(parameters.get("mult", "1"), "mult", line)
    if fingers != round(fingers) or copies != round(copies):
        raise MeasurementError(f"{fields[0]} has a fractional finger or copy count: {line!r}")
    return fields[0], nodes, model, width / fingers, length, int(fingers * copies)


def add_gate_resistors(netlist, rules, sheet, contact):
    """Put a resistor in series with the gate of every MOSFET of the cells in rules.

    rules maps a cell name to its list of Rule, the first match applying.
    Returns the rewritten netlist and the GateResistor of every device. Each
    cell must be found and hold at least one MOSFET, and every MOSFET must be
    read and match a rule.
    """
    lines = joined_lines(netlist)
    output = []
    resistors = []
    found = set()
    cell = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"unnamed subcircuit: {line!r}")
            cell = fields[1] if fields[1] in rules else None
            if cell:
                if cell in found:
                    raise MeasurementError(f"cell {cell} is defined twice")
                found.add(cell)
                nets = {token.lower() for text in lines for token in text.split()}
            output.append(line)
            continue
        if keyword == ".ends":
            cell = None
            output.append(line)
            continue
        device = read_mosfet(line) if cell else None
        if device is None:
            output.append(line)
            continue

        name, nodes, model, finger_width, length, fingers = device
        matching = [rule for rule in rules[cell] if rule.matches(model, finger_width)]
        if not matching:
            raise MeasurementError(
                f"{cell}: no contacting stated for {model} fingers of {finger_width:g} um ({name})")
        ohms = finger_ohms(finger_width, length, matching[0].contacting, sheet, contact) / fingers
        poly = f"{name.lower()}_poly"
        if poly in nets:
            raise MeasurementError(f"{cell}: net {poly} already exists")
        gate = nodes[1]
        rewritten = line.split(None, 6)
        rewritten[2] = poly
        output.append(" ".join(rewritten))
        output.append(f"rpoly_{name.lower()} {gate} {poly} {ohms:.6g}")
        resistors.append(GateResistor(cell, name, gate, ohms))

    missing = sorted(set(rules) - found)
    if missing:
        raise MeasurementError(f"no subcircuit for {', '.join(missing)} in the netlist")
    for name in sorted(found):
        if not any(resistor.cell == name for resistor in resistors):
            raise MeasurementError(f"cell {name} holds no MOSFET")
    return "\n".join(output) + "\n", resistors


def parallel_ohms(resistors):
    """Gate resistance of each gate net of each cell, its devices' resistors in parallel."""
    conductance = {}
    for resistor in resistors:
        key = (resistor.cell, resistor.gate)
        conductance[key] = conductance.get(key, 0.0) + 1.0 / resistor.ohms
    return {key: 1.0 / value for key, value in conductance.items()}
