import math
from pathlib import Path

import numpy as np
import pytest

from elvane.spice import figures
from elvane.trim_spread import count_over, curve_fault, curve_figures, logged_curve, spread, trimmed

CASES = Path(__file__).parent / "cases"
STEP = 100 * 4 / 308
SPAN = 100 * 62 / 308


def curve(centre=400e-6, legs=None):
    legs = np.full(31, 4.0) if legs is None else np.asarray(legs, dtype=float)
    weights = 246 + np.concatenate([[0], np.cumsum(legs)])
    return centre * weights / ((weights[15] + weights[16]) / 2)


def wide_leg(index):
    legs = np.full(31, 4.0)
    legs[index] = 6.0
    return legs


def test_nominal_figures():
    assert (round(STEP, 4), round(SPAN, 3)) == (1.2987, 20.130)


@pytest.mark.parametrize("x", [0.5, 9.2, 15.5, 27.8])
def test_figures_of_the_unary_law(x):
    result = curve_figures(curve(400e-6 * 308 / (246 + 4 * x)))
    assert result.max_step_pct == pytest.approx(STEP, rel=1e-9)
    assert result.min_step_pct == pytest.approx(STEP, rel=1e-9)
    assert result.span_low_pct == pytest.approx(-SPAN, rel=1e-9)
    assert result.span_high_pct == pytest.approx(SPAN, rel=1e-9)


def test_wide_first_leg():
    # codes 15 and 16 weigh 308 + 2, so every figure is taken of 310
    result = curve_figures(curve(legs=wide_leg(0)))
    assert result.max_step_pct == pytest.approx(100 * 6 / 310, rel=1e-9)
    assert result.min_step_pct == pytest.approx(100 * 4 / 310, rel=1e-9)
    assert result.span_low_pct == pytest.approx(100 * (246 / 310 - 1), rel=1e-9)
    assert result.span_high_pct == pytest.approx(100 * (372 / 310 - 1), rel=1e-9)


def test_wide_last_leg():
    result = curve_figures(curve(legs=wide_leg(30)))
    assert result.max_step_pct == pytest.approx(100 * 6 / 308, rel=1e-9)
    assert result.min_step_pct == pytest.approx(STEP, rel=1e-9)
    assert result.span_low_pct == pytest.approx(-SPAN, rel=1e-9)
    assert result.span_high_pct == pytest.approx(100 * (372 / 308 - 1), rel=1e-9)


def test_falling_leg_is_the_smallest_step():
    legs = np.full(31, 4.0)
    legs[18] = -4.0
    currents = curve(400e-6 * 308 / (246 + 4 * 17), legs)
    result = curve_figures(currents)
    assert result.min_step_pct == pytest.approx(-STEP, rel=1e-9)
    assert result.max_step_pct == pytest.approx(STEP, rel=1e-9)
    assert trimmed(currents) is None


def test_no_figures_off_a_working_curve():
    for currents in (np.full(32, 400e-6), curve(200e-6), curve()[::-1]):
        assert curve_figures(currents) is None
        assert trimmed(currents) is None
        assert curve_fault(currents)
    assert "more than 25 %" in curve_fault(curve(200e-6))
    assert "less than half" in curve_fault(np.full(32, 400e-6))


@pytest.mark.parametrize("record", [
    curve()[:31],
    np.where(np.arange(32) == 5, np.nan, curve()),
    [4e-4] * 31 + ["4e-4"],
    np.tile(curve(), (2, 1)),
])
def test_garbled_record(record):
    with pytest.raises(ValueError):
        curve_figures(record)
    with pytest.raises(ValueError):
        trimmed(record)


def test_log_with_a_missing_code():
    values = figures((CASES / "trim_codes_missing.log").read_text())
    with pytest.raises(ValueError, match=r"\[17\]"):
        logged_curve(values)
    values["full_scale17"] = (values["full_scale16"] + values["full_scale18"]) / 2
    assert logged_curve(values)[17] == values["full_scale17"]


def test_trimmed_picks_the_nearest_code():
    assert trimmed(curve(400e-6 * 308 / (246 + 4 * 9.2))).code == 9
    result = trimmed(curve(400e-6 * 308 / (246 + 4 * 11.8)))
    assert result.code == 12
    assert result.trimmed_error_pct == pytest.approx(100 * (246 + 48) / (246 + 47.2) - 100, rel=1e-9)


def test_spread():
    mean, sigma, least, greatest = spread([4.0, 1.0, 3.0, 2.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert (least, greatest) == (1.0, 4.0)
    assert spread([1.0, 4.0, 2.0, 3.0]) == spread([4.0, 1.0, 3.0, 2.0])


def test_spread_rejects_bad_input():
    with pytest.raises(ValueError):
        spread([1.0])
    with pytest.raises(ValueError):
        spread([1.0, math.nan])


def test_count_over():
    assert count_over([1.5, 1.2, 1.35], 1.3) == (2, 1.5)
    assert count_over([1.35, 1.2, 1.5], 1.3) == (2, 1.5)
    count, worst = count_over([1.2, 1.25], 1.3)
    assert count == 0 and math.isnan(worst)
    with pytest.raises(ValueError):
        count_over([1.2, math.nan], 1.3)
