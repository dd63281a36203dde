import numpy as np
import pytest

from elvane.trim import TARGET, trim_search


class LinearDac:
    def __init__(self, reference, offset=0.0):
        self.reference = reference
        self.offset = offset
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return 8 * self.reference * (123 + 2 * code) / 154 + self.offset


def best_code(dac):
    currents = [8 * dac.reference * (123 + 2 * code) / 154 for code in range(32)]
    return int(np.argmin(np.abs(np.array(currents) - TARGET)))


def test_trim_lower_code_is_best():
    # code 9.2 would hit the target exactly, so 9 is nearer than 10
    dac = LinearDac(50e-6 * 154 / (123 + 2 * 9.2))
    result = trim_search(dac)
    assert result.code == 9
    assert result.trimmed_error_pct == pytest.approx(100 * (123 + 18) / (123 + 18.4) - 100, rel=1e-9)
    assert result.untrimmed_error_pct == pytest.approx(100 * (123 + 32) / (123 + 18.4) - 100, rel=1e-9)
    assert result.step_pct == pytest.approx(100 * 2 / 154)


def test_trim_upper_neighbour_is_best():
    # code 11.8 would hit the target, and the bisection stops at 11 below it
    dac = LinearDac(50e-6 * 154 / (123 + 2 * 11.8))
    result = trim_search(dac)
    assert result.code == 12
    assert result.trimmed_error_pct > 0
    assert result.trimmed_error_pct == pytest.approx(100 * (123 + 24) / (123 + 23.6) - 100, rel=1e-9)


@pytest.mark.parametrize("scale", np.linspace(0.8, 1.2, 41))
def test_trim_finds_nearest_code_with_few_measurements(scale):
    dac = LinearDac(50e-6 * scale)
    result = trim_search(dac)
    assert result is not None
    assert result.code == best_code(dac)
    assert len(dac.codes) <= 7
    assert len(set(dac.codes)) == len(dac.codes)
    assert result.measurements == len(dac.codes)
    assert 16 in dac.codes


def test_trim_no_value():
    assert trim_search(lambda code: 0.0) is None
    assert trim_search(LinearDac(25e-6)) is None
    assert trim_search(LinearDac(50e-6, offset=2 * TARGET)) is None
    assert trim_search(lambda code: 8 * 50e-6 * (185 - 2 * code) / 154) is None


def test_trim_measurement_must_be_finite():
    with pytest.raises(ValueError):
        trim_search(lambda code: float("nan"))
