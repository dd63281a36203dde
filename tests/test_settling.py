import numpy as np
import pytest

from elvane.settling import settle_figure, settle_ns
from records import PERIOD, clock_wave, fall_points, figure_lines, run_post, write_wrdata

DELAY = 0.2e-9
TIME = np.arange(0, 10 * PERIOD, 1e-12)
FALLS = fall_points(10)
UP_EDGE, DOWN_EDGE = FALLS[2], FALLS[6]


def step_record(tau_up, tau_down, full_scale=400e-6):
    # differential current -full_scale to +full_scale after UP_EDGE and back after DOWN_EDGE
    current = np.full(TIME.size, -full_scale)
    rising = TIME > UP_EDGE + DELAY
    current[rising] += 2 * full_scale * (1 - np.exp(-(TIME[rising] - UP_EDGE - DELAY) / tau_up))
    falling = TIME > DOWN_EDGE + DELAY
    top = current[falling][0]
    current[falling] = top + (-full_scale - top) * (1 - np.exp(-(TIME[falling] - DOWN_EDGE - DELAY) / tau_down))
    return {"time": TIME, "clk": clock_wave(TIME), "ip": 200e-6 + current / 2, "in": 200e-6 - current / 2}


def expected_ns(tau):
    return (DELAY + tau * np.log(100)) * 1e9


def test_settle_ns_exponential_steps():
    record = step_record(0.3e-9, 0.5e-9)
    current = record["ip"] - record["in"]
    assert settle_ns(TIME, current, UP_EDGE, DOWN_EDGE) == pytest.approx(expected_ns(0.3e-9), rel=2e-3)
    assert settle_ns(TIME, current, DOWN_EDGE, TIME[-1], -800e-6) == pytest.approx(expected_ns(0.5e-9), rel=2e-3)


def test_settle_ns_band():
    current = step_record(0.3e-9, 0.3e-9)["ip"] - step_record(0.3e-9, 0.3e-9)["in"]
    loose = settle_ns(TIME, current, UP_EDGE, DOWN_EDGE, band=0.1)
    assert loose == pytest.approx((DELAY + 0.3e-9 * np.log(10)) * 1e9, rel=2e-3)


def test_settle_ns_rejects_wrong_direction():
    current = step_record(0.3e-9, 0.3e-9)["ip"] - step_record(0.3e-9, 0.3e-9)["in"]
    assert settle_ns(TIME, current, DOWN_EDGE, TIME[-1]) is None


@pytest.mark.parametrize("taus", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_settle_figure_takes_worse_step(taus):
    assert settle_figure(step_record(*taus)) == pytest.approx(expected_ns(0.5e-9), rel=2e-3)


def test_settle_figure_no_value():
    flat = {"time": TIME, "clk": clock_wave(TIME), "ip": np.full(TIME.size, 200e-6), "in": np.full(TIME.size, 200e-6)}
    assert settle_figure(flat) is None
    assert settle_figure(step_record(0.3e-9, 0.3e-9, full_scale=200e-6)) is None

    swapped = step_record(0.3e-9, 0.3e-9)
    swapped["ip"], swapped["in"] = swapped["in"], swapped["ip"]
    assert settle_figure(swapped) is None


def test_settle_figure_slow_step():
    assert settle_figure(step_record(0.3e-9, 4e-9)) == pytest.approx(expected_ns(4e-9), rel=2e-3)
    assert settle_figure(step_record(0.3e-9, 15e-9)) is None


def test_settle_figure_missing_column():
    record = step_record(0.3e-9, 0.3e-9)
    del record["clk"]
    with pytest.raises(KeyError):
        settle_figure(record)


def switch_nodes(record, lowest, unit):
    # unit `unit` dips to `lowest` for one sample after the step up, every other
    # stays at 0.8 V; its p switch carries the current, and its margins dip with it
    flat = np.ones_like(record["time"])
    nodes = {"vhi": 1.35 * flat}
    for index in range(8):
        nodes |= {f"x{index}": 0.8 * flat, f"p_current{index}": 50e-6 * flat, f"n_current{index}": 0 * flat,
                  f"cascode_margin{index}": 0.09 * flat, f"p_margin{index}": 0.07 * flat, f"n_margin{index}": -0.5 * flat}
    dip = int(np.searchsorted(record["time"], UP_EDGE + 0.3e-9)) // 5 * 5
    nodes[f"x{unit}"][dip] = lowest
    nodes[f"cascode_margin{unit}"][dip] = lowest - 0.7
    nodes[f"p_margin{unit}"][dip] = 0.02
    return nodes


def test_settle_post(tmp_path):
    record = step_record(0.3e-9, 0.5e-9)
    record |= switch_nodes(record, 0.71, 5)
    write_wrdata(tmp_path / "settle.dat", {name: record[name][::5] for name in record})
    result = run_post("elvane.settle_post", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figure_lines(result.stdout)
    assert figures["settle_ns"] == pytest.approx(expected_ns(0.5e-9), rel=5e-3)
    assert figures["x_min_v"] == pytest.approx(0.71)
    assert figures["x_dip_v"] == pytest.approx(0.09)
    assert figures["cascode_margin_v"] == pytest.approx(0.01)
    assert figures["switch_margin_v"] == pytest.approx(0.02)


def test_settle_post_without_switch_nodes_fails(tmp_path):
    record = step_record(0.3e-9, 0.5e-9)
    write_wrdata(tmp_path / "settle.dat", {name: record[name][::5] for name in record})
    assert run_post("elvane.settle_post", tmp_path).returncode != 0


def test_settle_post_prints_nothing_for_a_dead_dac(tmp_path):
    record = step_record(0.3e-9, 0.5e-9)
    record["ip"] = np.zeros_like(record["time"])
    record["in"] = np.zeros_like(record["time"])
    record |= switch_nodes(record, 0.5, 0)
    write_wrdata(tmp_path / "settle.dat", {name: record[name][::5] for name in record})
    result = run_post("elvane.settle_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == {}


def test_settle_post_fails_without_data(tmp_path):
    assert run_post("elvane.settle_post", tmp_path).returncode != 0
    assert run_post("elvane.settle_post", None).returncode != 0
    (tmp_path / "settle.dat").write_text("time clk ip in\n0 0 0 0\n1e-9 1.8 oops 0\n")
    assert run_post("elvane.settle_post", tmp_path).returncode != 0


def test_settle_ns_rejects_late_edge():
    current = step_record(0.3e-9, 0.5e-9)["ip"] - step_record(0.3e-9, 0.5e-9)["in"]
    assert settle_ns(TIME, current, UP_EDGE + 0.4e-9, DOWN_EDGE) is None
