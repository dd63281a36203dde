import numpy as np
import pytest

from elvane.saturation import carrying_margin, least_margins, worst_dip, x_dip

TIME = np.arange(0, 20e-9, 5e-12)
EDGES = np.array([5e-9, 15e-9])


def dipped(depth, edge, settled=0.65, width=0.1e-9):
    # x falls by depth at 0.2 ns after the edge and returns within width
    return settled - depth * np.exp(-(((TIME - edge - 0.2e-9) / width) ** 2))


def test_flat_x_has_no_dip():
    assert x_dip(TIME, np.full(TIME.size, 0.65), EDGES) == pytest.approx(0.0, abs=1e-12)


def test_known_dip():
    assert x_dip(TIME, dipped(0.14, EDGES[0]), EDGES) == pytest.approx(0.14, rel=1e-3)


def test_dip_is_measured_from_the_settled_level():
    assert x_dip(TIME, dipped(0.03, EDGES[1], settled=0.60), EDGES) == pytest.approx(0.03, rel=1e-3)


def test_rise_in_the_overlap_is_no_dip():
    x = 0.65 + 0.04 * np.exp(-(((TIME - EDGES[0] - 0.4e-9) / 0.1e-9) ** 2))
    assert x_dip(TIME, x, EDGES) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.02, 0.09), (0.09, 0.02)])
def test_dip_takes_the_worse_edge(first, second):
    x = dipped(first, EDGES[0]) + dipped(second, EDGES[1]) - 0.65
    assert x_dip(TIME, x, EDGES) == pytest.approx(max(first, second), rel=1e-3)


def test_dip_needs_an_edge_inside_the_record():
    with pytest.raises(ValueError):
        x_dip(TIME, np.full(TIME.size, 0.65), [25e-9])


def test_dip_of_a_garbled_trace_fails():
    x = np.full(TIME.size, 0.65)
    x[100] = np.nan
    with pytest.raises(ValueError):
        x_dip(TIME, x, EDGES)
    with pytest.raises(ValueError):
        x_dip(TIME, x[:-1], EDGES)


def test_switch_below_a_tenth_is_ignored():
    current_p = np.array([50e-6, 4.9e-6, 0.0])
    current_n = np.array([0.0, 45e-6, 50e-6])
    margin_p = np.array([0.05, -0.40, -0.60])
    margin_n = np.array([-0.60, 0.04, 0.06])
    assert carrying_margin(current_p, current_n, margin_p, margin_n) == pytest.approx(0.04)


def test_switch_above_a_tenth_is_counted():
    current_p = np.array([50e-6, 5.1e-6, 0.0])
    current_n = np.array([0.0, 45e-6, 50e-6])
    margin_p = np.array([0.05, -0.02, -0.60])
    margin_n = np.array([-0.60, 0.04, 0.06])
    assert carrying_margin(current_p, current_n, margin_p, margin_n) == pytest.approx(-0.02)


@pytest.mark.parametrize("low_p, low_n", [(0.01, 0.03), (0.03, 0.01)])
def test_switch_margin_takes_the_worse_switch(low_p, low_n):
    current_p = np.array([50e-6, 25e-6, 0.0])
    current_n = np.array([0.0, 25e-6, 50e-6])
    margin_p = np.array([0.05, low_p, -0.6])
    margin_n = np.array([-0.6, low_n, 0.05])
    assert carrying_margin(current_p, current_n, margin_p, margin_n) == pytest.approx(min(low_p, low_n))


def test_no_carrying_switch_fails():
    with pytest.raises(ValueError):
        carrying_margin([1e-6, 1e-6], [0.0, 0.0], [0.1, 0.1], [0.1, 0.1])


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        carrying_margin([50e-6, 0.0], [0.0], [0.1, 0.1], [0.1, 0.1])


def test_not_finite_fails():
    with pytest.raises(ValueError):
        carrying_margin([50e-6, np.nan], [0.0, 50e-6], [0.1, 0.1], [0.1, 0.1])


def unit_record():
    record = {"time": TIME}
    on = TIME < 10e-9
    for i in range(8):
        record[f"x{i}"] = np.full(TIME.size, 0.65)
        record[f"p_current{i}"] = np.where(on, 50e-6, 0.0)
        record[f"n_current{i}"] = np.where(on, 0.0, 50e-6)
        record[f"p_margin{i}"] = np.where(on, 0.10, -0.6)
        record[f"n_margin{i}"] = np.where(on, -0.6, 0.10)
        record[f"cascode_margin{i}"] = np.full(TIME.size, 0.09)
    return record


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_least_margins_take_the_worst_unit_and_time(first, second):
    record = unit_record()
    record[f"n_margin{first}"] = np.where(TIME < 10e-9, -0.6, 0.031)
    record[f"cascode_margin{second}"] = np.full(TIME.size, 0.04)
    assert least_margins(record) == pytest.approx((0.04, 0.031))


@pytest.mark.parametrize("first, second", [(1, 7), (7, 1)])
def test_worst_dip_takes_the_worst_unit(first, second):
    record = unit_record()
    record[f"x{first}"] = dipped(0.02, EDGES[1])
    record[f"x{second}"] = dipped(0.07, EDGES[0])
    assert worst_dip(record, EDGES) == pytest.approx(0.07, rel=1e-3)


def test_missing_unit_fails():
    record = unit_record()
    del record["p_current7"]
    with pytest.raises(KeyError):
        least_margins(record)
    del record["x3"]
    with pytest.raises(KeyError):
        worst_dip(record, EDGES)
