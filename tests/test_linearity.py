import numpy as np
import pytest

from elvane.linearity import inl_pct, level_pairs, listed_level_pairs
from records import EDGE, HIGH, PERIOD, clock_wave, figure_lines, run_post, write_wrdata

LEVELS = np.arange(9)
STEP = 100e-6


def ideal(levels):
    return -400e-6 + STEP * np.asarray(levels)


def test_inl_straight_line():
    assert inl_pct(LEVELS, ideal(LEVELS) + 7e-6) == pytest.approx(0, abs=1e-9)


def test_inl_one_bent_level():
    # with nine evenly spaced levels the fit keeps 1/9 + 1/60 of a bump at level 5
    bump = 4e-6
    currents = ideal(LEVELS)
    currents[5] += bump
    full_scale = 4 * (STEP + bump / 60)
    expected = 100 * bump * (1 - 1 / 9 - 1 / 60) / full_scale
    assert inl_pct(LEVELS, currents) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bumps", [(3e-6, -1e-6), (-1e-6, 3e-6)])
def test_inl_takes_largest_residual(bumps):
    currents = ideal(LEVELS)
    currents[2] += bumps[0]
    currents[6] += bumps[1]
    step, offset = np.polyfit(LEVELS, currents, 1)
    expected = 100 * np.max(np.abs(currents - offset - step * LEVELS)) / (4 * step)
    assert inl_pct(LEVELS, currents) == pytest.approx(expected, rel=1e-9)
    assert inl_pct(LEVELS, currents) > 100 * 2.5e-6 / 400e-6


def test_inl_no_value():
    assert inl_pct(LEVELS, np.zeros(9)) is None
    assert inl_pct(LEVELS, ideal(LEVELS) / 2) is None
    assert inl_pct(LEVELS, -ideal(LEVELS)) is None
    currents = ideal(LEVELS)
    currents[3] = currents[2] - 1e-6
    assert inl_pct(LEVELS, currents) is None


def test_inl_rejects_bad_input():
    with pytest.raises(ValueError):
        inl_pct([0, 1], ideal([0, 1]))
    with pytest.raises(ValueError):
        inl_pct(LEVELS, np.append(ideal(LEVELS[:-1]), np.nan))
    with pytest.raises(ValueError):
        inl_pct(LEVELS, ideal(LEVELS[:-1]))


SEQUENCE = np.array([0, 8, 1, 7, 2, 6, 3, 5, 4, 0, 1, 2, 3, 4, 5, 6, 7, 8])
BUMP = np.array([0, 0, 0, 2e-6, 0, 0, 0, 0, 0])


def level_record():
    # pins change a quarter period before each rising edge, the output after each falling edge
    time = np.arange(0, SEQUENCE.size * PERIOD, 10e-12)
    changes = np.arange(SEQUENCE.size) * PERIOD - PERIOD / 4
    held = SEQUENCE[np.clip(np.searchsorted(changes, time, side="right") - 1, 0, None)]

    starts = np.arange(SEQUENCE.size) * PERIOD + PERIOD / 2 + EDGE / 2 + 0.2e-9
    current = np.full(time.size, ideal(SEQUENCE[0]) + BUMP[SEQUENCE[0]])
    for start, level in zip(starts, SEQUENCE):
        after = time > start
        target = ideal(level) + BUMP[level]
        current[after] = target + (current[after][0] - target) * np.exp(-(time[after] - start) / 0.2e-9)

    record = {"time": time, "clk": clock_wave(time), "ip": 200e-6 + current / 2, "in": 200e-6 - current / 2}
    for bit in range(4):
        record[f"l{bit}"] = HIGH * (held >> bit & 1)
    return record


def test_level_pairs_match_applied_levels():
    levels, currents = level_pairs(level_record())
    count = SEQUENCE.size - 1
    assert levels.tolist() == SEQUENCE[:count].tolist()
    assert currents == pytest.approx(ideal(SEQUENCE[:count]) + BUMP[SEQUENCE[:count]], abs=1e-9)


def test_listed_level_pairs():
    record = level_record()
    current = record["ip"] - record["in"]
    levels, currents = listed_level_pairs(record["time"], current, record["clk"], SEQUENCE)
    assert levels.tolist() == SEQUENCE[:-1].tolist()
    assert currents == pytest.approx(ideal(SEQUENCE[:-1]) + BUMP[SEQUENCE[:-1]], abs=1e-9)
    with pytest.raises(ValueError):
        listed_level_pairs(record["time"], current, record["clk"], SEQUENCE[:-1])


def test_levels_post(tmp_path):
    write_wrdata(tmp_path / "levels.dat", level_record())
    result = run_post("elvane.levels_post", tmp_path)
    assert result.returncode == 0, result.stderr
    levels = SEQUENCE[:-1]
    expected = inl_pct(levels, ideal(levels) + BUMP[levels])
    assert expected > 0.3
    assert figure_lines(result.stdout)["inl_pct"] == pytest.approx(expected, rel=1e-3)


def test_levels_post_needs_every_level(tmp_path):
    record = level_record()
    record["l3"] = np.zeros(record["time"].size)
    write_wrdata(tmp_path / "levels.dat", record)
    assert run_post("elvane.levels_post", tmp_path).returncode != 0

    del record["l3"]
    write_wrdata(tmp_path / "levels.dat", record)
    assert run_post("elvane.levels_post", tmp_path).returncode != 0
