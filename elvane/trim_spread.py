import math

import numpy as np

from elvane.trim import BIT_WEIGHTS, MID_CODE, TARGET, trim_search

CODES = 2 ** len(BIT_WEIGHTS)


def checked_curve(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise ValueError(f"{CODES} full-scale currents are needed, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise ValueError("a full-scale current is not finite")
    return currents


def step_pct(currents, target=TARGET):
    """Largest and smallest step between neighbouring codes, in % of the current at weight 154."""
    currents = checked_curve(currents)

    # weight 154 of the trim law lies halfway between codes 15 and 16
    nominal = (currents[MID_CODE - 1] + currents[MID_CODE]) / 2
    if abs(nominal - target) > 0.25 * target:
        return None

    # a trim that spans less than half its nominal 62/154 is no trim curve
    if currents[-1] - currents[0] < 0.5 * 62 / 154 * nominal:
        return None

    steps = 100 * np.diff(currents) / nominal
    return float(steps.max()), float(steps.min())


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
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample's figure is not finite")
    over = values[values > limit]
    return len(over), (float(over.max() - limit) if len(over) else math.nan)
