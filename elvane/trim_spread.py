import math
from dataclasses import dataclass

import numpy as np

from elvane.trim import CENTRE_WEIGHT, CODES, LEG_WEIGHT, LEGS, MID_CODE, TARGET, trim_search


@dataclass
class TrimCurve:
    max_step_pct: float
    min_step_pct: float
    span_low_pct: float
    span_high_pct: float


def checked_curve(currents):
    # refuse strings and objects, which a float conversion would accept
    values = np.asarray(currents)
    if values.dtype.kind not in "iuf":
        raise ValueError(f"full-scale currents must be numbers, got {values.dtype}")
    if values.shape != (CODES,):
        raise ValueError(f"{CODES} full-scale currents are needed, got shape {values.shape}")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a full-scale current is not finite")
    return values


def logged_curve(figures):
    missing = [code for code in range(CODES) if f"full_scale{code}" not in figures]
    if missing:
        raise ValueError(f"no full scale printed for codes {missing}")
    return checked_curve([figures[f"full_scale{code}"] for code in range(CODES)])


def centre_current(currents):
    return (currents[MID_CODE - 1] + currents[MID_CODE]) / 2


def curve_fault(currents, target=TARGET):
    currents = checked_curve(currents)
    centre = centre_current(currents)
    if abs(centre - target) > 0.25 * target:
        return (f"the code-centre current of {1e6 * centre:.1f} uA is more than 25 % "
                f"off {1e6 * target:.0f} uA")

    # the nominal span from code 0 to code 31 is 124/308 of the centre current
    nominal = LEG_WEIGHT * LEGS / CENTRE_WEIGHT
    span = (currents[-1] - currents[0]) / centre
    if span < 0.5 * nominal:
        return (f"codes 0 to {CODES - 1} span {100 * span:.2f} % of the code-centre current, "
                f"less than half of the nominal {100 * nominal:.2f} %")
    return None


def curve_figures(currents, target=TARGET):
    currents = checked_curve(currents)
    if curve_fault(currents, target) is not None:
        return None

    # a falling step is kept, so that the smallest step shows it as a negative figure
    centre = centre_current(currents)
    steps = 100 * np.diff(currents) / centre
    return TrimCurve(
        max_step_pct=float(steps.max()),
        min_step_pct=float(steps.min()),
        span_low_pct=float(100 * (currents[0] / centre - 1)),
        span_high_pct=float(100 * (currents[-1] / centre - 1)),
    )


def trimmed(currents, target=TARGET):
    currents = checked_curve(currents)
    return trim_search(lambda code: currents[code], target)


def spread(values):
    """Mean, sample sigma, least and greatest of the figures of a set of samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("at least two samples are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample's figure is not finite")
    return float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max())


def count_over(values, limit):
    """Number of figures above the limit, and the greatest of them."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample's figure is not finite")
    over = values[values > limit]
    return len(over), (float(over.max()) if len(over) else math.nan)
