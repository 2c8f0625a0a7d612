from dataclasses import dataclass, field

from plavro.checks import number
from plavro.errors import MeasurementError


@dataclass(frozen=True)
class Step:
    code: int
    gain_db: float
    kept: bool


@dataclass
class TrimResult:
    code: int
    gain_db: float
    steps: list[Step]
    measured: dict[int, float] = field(default_factory=dict)
    non_monotonic: list[tuple[int, int]] = field(default_factory=list)


def successive_approximation(measure, target=12.5, bits=4):
    """Trim the gain to the target by successive approximation.

    measure(code) returns the gain in dB at that code. Each bit is tried from
    the MSB down and kept where the gain is at or below the target. The final
    code and the next one up are then compared, and the one nearer the target
    wins (the lower on a tie). Every code is measured at most once, and gains
    that fall as the code rises are reported in non_monotonic as (lower code,
    higher code) pairs rather than raised.
    """
    if not callable(measure):
        raise MeasurementError("measure must be callable")
    target = number(target, "target")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise MeasurementError(f"bits must be a positive integer, got {bits!r}")

    measured = {}

    def gain_at(code):
        if code not in measured:
            measured[code] = number(measure(code), f"gain at code {code}")
        return measured[code]

    # bits from the msb
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        gain = gain_at(trial)
        kept = gain <= target
        if kept:
            code = trial
        steps.append(Step(trial, gain, kept))

    # nearer of code and code + 1
    if code < (1 << bits) - 1:
        below = abs(gain_at(code) - target)
        above = abs(gain_at(code + 1) - target)
        if above < below:
            code += 1

    return TrimResult(
        code=code,
        gain_db=gain_at(code),
        steps=steps,
        measured=measured,
        non_monotonic=_non_monotonic(measured),
    )


def _non_monotonic(measured):
    codes = sorted(measured)
    return [
        (low, high)
        for index, low in enumerate(codes)
        for high in codes[index + 1 :]
        if measured[high] < measured[low]
    ]
