import shutil
from pathlib import Path

import numpy as np
import pytest

from elvane.charge import charge_figures, edge_charge
from records import EDGE, HIGH, PERIOD, clock_wave, figure_lines, run_post, write_wrdata

CASES = Path(__file__).parent / "cases"
UNIT = 50e-6
LOAD = 100.0
VCM = 0.9
DELAY = 300e-12
RAMP = 150e-12
PULSE = 100e-12

# the deck's stimulus: codes applied at falling edges, each held for the given number of cycles
STATES = [0x0F, 0xF0, 0x0F, 0x03, 0x0C, 0x30, 0xC0, 0x03, 0xFC, 0xF3, 0xCF, 0x3F, 0xFC]
HOLDS = [8, 4, 4, 8, 4, 4, 4, 4, 8, 4, 4, 4, 4]
CYCLES = sum(HOLDS)


def falling_edge(cycle):
    return cycle * PERIOD + PERIOD / 2 + EDGE / 2


def triangle(time, start, area):
    # exactly piecewise linear on a grid that holds its three corners
    peak = area / PULSE
    return np.interp(time, [start, start + PULSE, start + 2 * PULSE], [0, peak, 0], left=0, right=0)


def charge_record(q_sum=0.0, b=0.0, spread=0.0, scale=1.0, feedthrough=0.0, stuck=None):
    # q_rise + q_fall of element i = q_sum + spread (i - 3.5) + 2 b (Vp - Vn), with Vp - Vn before the edge
    first = [sum(HOLDS[:index]) for index in range(len(STATES))]
    changes = [(falling_edge(cycle), STATES[index - 1], STATES[index]) for index, cycle in enumerate(first) if index]

    corners = [0.0, CYCLES * PERIOD]
    for cycle in range(CYCLES):
        corners += [cycle * PERIOD + offset for offset in (0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE)]
        corners += [falling_edge(cycle) + offset for offset in (0, PULSE, 2 * PULSE)]
        corners += [cycle * PERIOD + EDGE / 2 + offset for offset in (0, PULSE, 2 * PULSE)]
    for edge, _, _ in changes:
        select = edge - PERIOD / 2 + 1e-9
        corners += [select, select + 100e-12]
        for element in range(8):
            start = edge + DELAY + 10e-12 * element
            corners += [start, start + RAMP, start + PULSE, start + 2 * PULSE]
    time = np.unique(np.round(np.array(corners), 16))

    selects = {}
    for bit in range(8):
        points = [(0.0, HIGH * ((STATES[0] >> bit) & 1))]
        for edge, before, after in changes:
            select = edge - PERIOD / 2 + 1e-9
            points += [(select, HIGH * ((before >> bit) & 1)), (select + 100e-12, HIGH * ((after >> bit) & 1))]
        times, values = zip(*points)
        selects[f"sel{bit}"] = np.interp(time, times, values)

    current = np.zeros(time.size)
    for element in range(8):
        on = (STATES[0] >> element) & 1
        if element == stuck:
            current += UNIT * (2 * on - 1)
            continue
        points = [(0.0, UNIT * (2 * on - 1))]
        for edge, before, after in changes:
            new = (after >> element) & 1
            if new == on:
                continue
            start = edge + DELAY + 10e-12 * element
            points += [(start, UNIT * (2 * on - 1)), (start + RAMP, UNIT * (2 * new - 1))]
            differential = -LOAD * UNIT * (2 * bin(before).count("1") - 8)
            share = (q_sum + spread * (element - 3.5)) / 2 + b * differential
            # an opposite part on rise and fall, as a delay difference between them would give
            skew = 2e-15 * (-1) ** element * (1 if new else -1)
            current += triangle(time, start, share + skew)
            on = new
        times, values = zip(*points)
        current += np.interp(time, times, values)

    # clock feedthrough with no mean, so that it leaves Vp - Vn alone
    for cycle in range(CYCLES):
        current += triangle(time, falling_edge(cycle), feedthrough)
        current += triangle(time, cycle * PERIOD + EDGE / 2, -feedthrough)

    ip = scale * (4 * UNIT + current / 2)
    other = scale * (4 * UNIT - current / 2)
    record = {"time": time, "clk": clock_wave(time), "ip": ip, "in": other}
    record |= {"outp": VCM - LOAD * ip, "outn": VCM - LOAD * other}
    return record | selects


def test_symmetric_record_reads_zero():
    figures = charge_figures(charge_record())
    assert abs(figures["q_sum_fc"]) < 1e-3
    assert abs(figures["b_fc_per_v"]) < 1e-3
    for level in figures["levels"]:
        assert abs(level["charge_per_element"]) < 1e-18


@pytest.mark.parametrize("q_sum, b", [(0.05e-15, 3.0e-15), (-0.4e-15, -7.5e-15), (0.02e-15, 250e-15)])
def test_known_charge_and_coefficient(q_sum, b):
    figures = charge_figures(charge_record(q_sum=q_sum, b=b, spread=0.3e-15))
    assert figures["q_sum_fc"] == pytest.approx(q_sum * 1e15, rel=1e-3, abs=1e-4)
    assert figures["b_fc_per_v"] == pytest.approx(b * 1e15, rel=1e-3)

    levels = {level["level"]: level for level in figures["levels"]}
    assert sorted(levels) == [2, 4, 6]
    assert levels[2]["differential"] == pytest.approx(0.02)
    assert levels[6]["differential"] == pytest.approx(-0.02)
    assert levels[2]["charge_per_element"] == pytest.approx(q_sum + 2 * b * 0.02, rel=1e-3, abs=1e-19)


def test_sign_and_factor_of_two_are_caught():
    reference = charge_figures(charge_record(q_sum=0.05e-15, b=3e-15))
    negative = charge_figures(charge_record(q_sum=-0.05e-15, b=-3e-15))
    double = charge_figures(charge_record(q_sum=0.1e-15, b=6e-15))
    assert negative["b_fc_per_v"] == pytest.approx(-reference["b_fc_per_v"], rel=1e-3)
    assert negative["q_sum_fc"] == pytest.approx(-reference["q_sum_fc"], rel=1e-3)
    assert double["b_fc_per_v"] == pytest.approx(2 * reference["b_fc_per_v"], rel=1e-3)
    assert double["q_sum_fc"] == pytest.approx(2 * reference["q_sum_fc"], rel=1e-3)


def test_clock_feedthrough_cancels():
    figures = charge_figures(charge_record(q_sum=0.05e-15, b=3e-15, feedthrough=5e-15))
    assert figures["q_sum_fc"] == pytest.approx(0.05, rel=1e-3)
    assert figures["b_fc_per_v"] == pytest.approx(3.0, rel=1e-3)


def test_edge_charge_of_sampled_step():
    # a 100 uA step sampled across one 5 ps interval, centred on the edge
    time = np.arange(16000) * 5e-12
    edge = 30e-9 + 2.5e-12
    current = np.where(time > edge, 100e-6, 0.0)
    charge, before, after = edge_charge(time, current, edge, PERIOD)
    assert abs(charge) < 1e-21
    assert before == 0
    assert after == pytest.approx(100e-6)

    late = np.where(time > edge + 100e-12, 100e-6, 0.0)
    assert edge_charge(time, late, edge, PERIOD)[0] == pytest.approx(-100e-6 * 100e-12, rel=1e-6)


def test_no_value_from_a_broken_dac():
    flat = charge_record()
    flat["ip"] = flat["in"] = np.full(flat["time"].size, 200e-6)
    assert charge_figures(flat) is None
    assert charge_figures(charge_record(scale=0.5)) is None
    assert charge_figures(charge_record(stuck=3)) is None

    swapped = charge_record(b=3e-15)
    swapped["ip"], swapped["in"] = swapped["in"], swapped["ip"]
    assert charge_figures(swapped) is None

    crossed = charge_record(b=3e-15)
    crossed["outp"], crossed["outn"] = crossed["outn"], crossed["outp"]
    assert charge_figures(crossed) is None


def test_stimulus_problems_fail():
    record = charge_record()
    del record["sel3"]
    with pytest.raises(KeyError):
        charge_figures(record)

    short = charge_record()
    keep = short["time"] < falling_edge(CYCLES - 4) + PERIOD
    with pytest.raises(ValueError):
        charge_figures({name: values[keep] for name, values in short.items()})

    # a lone level leaves no slope
    start = short["time"] > falling_edge(sum(HOLDS[:8])) - 2 * PERIOD
    with pytest.raises(ValueError):
        charge_figures({name: values[start] for name, values in short.items()})


def test_charge_post(tmp_path):
    write_wrdata(tmp_path / "charge.dat", charge_record(q_sum=0.05e-15, b=3e-15))
    result = run_post("elvane.charge_post", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figure_lines(result.stdout)
    assert figures["q_sum_fc"] == pytest.approx(0.05, rel=2e-3)
    assert figures["b_fc_per_v"] == pytest.approx(3.0, rel=2e-3)
    assert figures["level2_swaps"] == 4
    assert figures["level4_vp_vn_v"] == pytest.approx(0.0, abs=1e-9)


def test_charge_post_no_value(tmp_path):
    write_wrdata(tmp_path / "charge.dat", charge_record(scale=0.5))
    result = run_post("elvane.charge_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "q_sum_fc not printed" in result.stdout
    assert "b_fc_per_v not printed" in result.stdout
    assert "=" not in result.stdout


@pytest.mark.parametrize("case", [None, "garbled.dat", "header_only.dat", "nan.dat"])
def test_charge_post_bad_input_fails(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "charge.dat")
    result = run_post("elvane.charge_post", tmp_path)
    assert result.returncode != 0
    assert "q_sum_fc =" not in result.stdout
