import math

import numpy as np
import pytest

from elvane.trim_spread import count_over, spread, step_pct, trimmed

NOMINAL_STEP = 100 * 2 / 154


def law(reference=50e-6):
    codes = np.arange(32)
    return 8 * reference * (123 + 2 * codes) / 154


def test_step_of_the_trim_law():
    largest, smallest = step_pct(law())
    assert largest == pytest.approx(NOMINAL_STEP, rel=1e-9)
    assert smallest == pytest.approx(NOMINAL_STEP, rel=1e-9)


def test_step_is_relative_to_the_part_not_to_400_ua():
    largest, _ = step_pct(law(55e-6))
    assert largest == pytest.approx(NOMINAL_STEP, rel=1e-9)


def test_wide_msb_step_is_the_largest():
    currents = law()
    currents[16:] += 2e-6
    nominal = (currents[15] + currents[16]) / 2
    largest, smallest = step_pct(currents)
    assert largest == pytest.approx(100 * (8 * 50e-6 * 2 / 154 + 2e-6) / nominal, rel=1e-9)
    assert smallest == pytest.approx(100 * 8 * 50e-6 * 2 / 154 / nominal, rel=1e-9)


def test_falling_step_is_the_smallest():
    currents = law()
    currents[8:] -= 6e-6
    _, smallest = step_pct(currents)
    assert smallest < 0
    assert smallest == pytest.approx(100 * (8 * 50e-6 * 2 / 154 - 6e-6) / ((currents[15] + currents[16]) / 2))


def test_step_no_value():
    assert step_pct(np.full(32, 400e-6)) is None
    assert step_pct(law(25e-6)) is None
    assert step_pct(law()[::-1]) is None


def test_step_rejects_bad_input():
    with pytest.raises(ValueError):
        step_pct(law()[:31])
    currents = law()
    currents[5] = np.nan
    with pytest.raises(ValueError):
        step_pct(currents)


def test_trimmed_picks_the_nearest_code():
    result = trimmed(law(50e-6 * 154 / (123 + 2 * 9.2)))
    assert result.code == 9
    result = trimmed(law(50e-6 * 154 / (123 + 2 * 11.8)))
    assert result.code == 12
    assert result.trimmed_error_pct == pytest.approx(100 * (123 + 24) / (123 + 23.6) - 100, rel=1e-9)


def test_trimmed_no_value_on_a_flat_curve():
    assert trimmed(np.full(32, 400e-6)) is None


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
    assert count_over([1.2, 1.5, 1.35], 1.3) == (2, pytest.approx(0.2))
    count, excess = count_over([1.2, 1.25], 1.3)
    assert count == 0 and math.isnan(excess)
    with pytest.raises(ValueError):
        count_over([1.2, math.nan], 1.3)
