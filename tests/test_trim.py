import numpy as np
import pytest

from elvane.trim import TARGET, largest_step_pct, nominal_weight, trim_search


class LinearDac:
    def __init__(self, centre, offset=0.0):
        self.centre = centre
        self.offset = offset
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.centre * nominal_weight(code) / 308 + self.offset


def hitting(x):
    # the code-centre current at which the fractional code x gives the target exactly
    return TARGET * 308 / (246 + 4 * x)


def best_code(dac):
    currents = [dac(code) for code in range(32)]
    dac.codes.clear()
    return int(np.argmin(np.abs(np.array(currents) - TARGET)))


def test_unary_law():
    assert [nominal_weight(code) for code in (0, 15, 16, 31)] == [246, 306, 310, 370]
    assert largest_step_pct() == pytest.approx(1.2987, abs=1e-4)
    with pytest.raises(ValueError):
        nominal_weight(32)


def test_trim_lower_code_is_best():
    # code 9.2 would hit the target exactly, so 9 is nearer than 10
    result = trim_search(LinearDac(hitting(9.2)))
    assert result.code == 9
    assert result.trimmed_error_pct == pytest.approx(100 * (246 + 36) / (246 + 36.8) - 100, rel=1e-9)
    assert result.untrimmed_error_pct == pytest.approx(100 * (246 + 64) / (246 + 36.8) - 100, rel=1e-9)
    assert result.step_pct == pytest.approx(100 * 4 / 308, rel=1e-12)


def test_trim_upper_neighbour_is_best():
    # code 11.8 would hit the target, and the bisection stops at 11 below it
    result = trim_search(LinearDac(hitting(11.8)))
    assert result.code == 12
    assert result.trimmed_error_pct == pytest.approx(100 * (246 + 48) / (246 + 47.2) - 100, rel=1e-9)


@pytest.mark.parametrize("x", [-0.4, 0.3, 3.7, 9.2, 15.4, 16.1, 22.6, 30.4, 31.4])
def test_trim_finds_nearest_code_with_few_measurements(x):
    dac = LinearDac(hitting(x))
    expected = best_code(dac)
    result = trim_search(dac)
    assert result.code == expected == min(31, max(0, round(x)))
    assert len(dac.codes) <= 7
    assert len(set(dac.codes)) == len(dac.codes)
    assert result.measurements == len(dac.codes)
    assert 16 in dac.codes


def test_trim_no_value_on_a_falling_leg():
    # the leg from code 18 to 19 subtracts, and the search measures both sides of it
    weights = 246 + np.concatenate([[0], np.cumsum(np.where(np.arange(31) == 18, -4.0, 4.0))])
    currents = hitting(17) * weights / ((weights[15] + weights[16]) / 2)
    assert trim_search(lambda code: currents[code]) is None


def test_trim_no_value():
    assert trim_search(lambda code: 0.0) is None
    assert trim_search(LinearDac(TARGET / 2)) is None
    assert trim_search(LinearDac(TARGET, offset=2 * TARGET)) is None
    assert trim_search(lambda code: TARGET * nominal_weight(31 - code) / 308) is None


def test_trim_measurement_must_be_finite():
    with pytest.raises(ValueError):
        trim_search(lambda code: float("nan"))
