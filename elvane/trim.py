import math
from dataclasses import dataclass

TARGET = 400e-6
TRIM_BITS = 5
CODES = 2 ** TRIM_BITS
FIXED_WEIGHT = 246
LEG_WEIGHT = 4
LEGS = CODES - 1
CENTRE_WEIGHT = 308
MID_CODE = 16


@dataclass
class TrimResult:
    code: int
    trimmed_error_pct: float
    untrimmed_error_pct: float
    step_pct: float
    measurements: int


def nominal_weight(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return FIXED_WEIGHT + LEG_WEIGHT * code


def largest_step_pct():
    return 100 * LEG_WEIGHT / CENTRE_WEIGHT


def trim_search(measure, target=TARGET):
    currents = {}

    def current(code):
        if code not in currents:
            value = float(measure(code))
            if not math.isfinite(value):
                raise ValueError(f"trim code {code} measured {value}")
            currents[code] = value
        return currents[code]

    # bisect from the msb, keeping a bit while the current is not above target
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        if current(trial) <= target:
            code = trial

    # the bisection leaves the code just below target, so its upper neighbour can be nearer
    best = code
    if code + 1 < CODES:
        if abs(current(code + 1) - target) < abs(current(code) - target):
            best = code + 1
    current(best)
    untrimmed = current(MID_CODE)

    # a current out of range or falling with code means the measurement is not a trim curve
    if any(not 0.25 * target <= value <= 1.75 * target for value in currents.values()):
        return None
    ordered = [currents[key] for key in sorted(currents)]
    if any(upper <= lower for lower, upper in zip(ordered, ordered[1:])):
        return None
    if abs(currents[best] - target) > 0.25 * target:
        return None

    return TrimResult(
        code=best,
        trimmed_error_pct=100 * (currents[best] - target) / target,
        untrimmed_error_pct=100 * (untrimmed - target) / target,
        step_pct=largest_step_pct(),
        measurements=len(currents),
    )
