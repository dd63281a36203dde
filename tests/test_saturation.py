import numpy as np
import pytest

from elvane.saturation import least_margins, on_switch_margin


def test_margin_follows_the_higher_gate():
    gate_p = np.array([0.0, 0.6, 1.3, 1.3])
    gate_n = np.array([1.3, 0.6, 0.0, 0.0])
    margin_p = np.array([-0.5, 0.02, 0.08, 0.09])
    margin_n = np.array([0.07, 0.03, -0.4, -0.5])
    assert on_switch_margin(gate_p, gate_n, margin_p, margin_n).tolist() == [0.07, 0.02, 0.08, 0.09]


def test_swapped_gates_pick_the_other_switch():
    gate_p = np.array([1.3, 1.3])
    gate_n = np.array([0.0, 0.0])
    margin_p = np.array([0.05, 0.06])
    margin_n = np.array([-0.3, -0.3])
    assert on_switch_margin(gate_n, gate_p, margin_n, margin_p).min() == 0.05
    assert on_switch_margin(gate_p, gate_n, margin_n, margin_p).min() == -0.3


def test_least_margins_take_the_worst_unit_and_time():
    record = {}
    for i in range(8):
        record[f"gp{i}"] = np.array([1.3, 0.0])
        record[f"gn{i}"] = np.array([0.0, 1.3])
        record[f"p_margin{i}"] = np.array([0.10, -0.6])
        record[f"n_margin{i}"] = np.array([-0.6, 0.10])
        record[f"cascode_margin{i}"] = np.array([0.08, 0.09])
    record["n_margin5"] = np.array([-0.6, 0.031])
    record["cascode_margin2"] = np.array([0.04, 0.09])
    assert least_margins(record) == pytest.approx((0.04, 0.031))


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        on_switch_margin([1.0, 0.0], [0.0], [0.1, 0.1], [0.1, 0.1])


def test_not_finite_fails():
    with pytest.raises(ValueError):
        on_switch_margin([1.0, np.nan], [0.0, 1.0], [0.1, 0.1], [0.1, 0.1])


def test_missing_unit_fails():
    record = {name: np.zeros(2) for i in range(7) for name in (f"gp{i}", f"gn{i}", f"p_margin{i}", f"n_margin{i}", f"cascode_margin{i}")}
    with pytest.raises(KeyError):
        least_margins(record)
