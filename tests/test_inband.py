import math
from pathlib import Path

import numpy as np
import pytest

from elvane.inband import elements_working, inband_dbfs, read_record
from elvane.model import Element

CASES = Path(__file__).parent / "cases"
COUNT = 65536
TONE_CYCLES = 331
UNIT = 50e-6
STEP = 2 * UNIT


def modulator_levels(count=COUNT, cycles=TONE_CYCLES, amplitude=2.0):
    # the second-order error-feedback modulator of tb/modulator.sv
    levels = np.zeros(count, dtype=int)
    error_1 = 0.0
    error_2 = 0.0
    for phase in range(count):
        value = 4.0 + amplitude * math.sin(2 * math.pi * cycles * (phase % COUNT) / COUNT)
        wanted = value - 2.0 * error_1 + error_2
        chosen = min(max(math.floor(wanted + 0.5), 0), 8)
        levels[phase] = chosen
        error_2 = error_1
        error_1 = chosen - wanted
    return levels


LEVELS = modulator_levels()


def ideal(levels):
    return (2 * levels - 8) * UNIT


def tone(dbfs, bin_number, phase=0.3, count=COUNT):
    # in amperes, 0 dBFS being 4 levels of amplitude
    amplitude = 4.0 * 10 ** (dbfs / 20) * STEP
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count + phase)


def test_ideal_levels_leave_nothing_in_band():
    assert inband_dbfs(LEVELS, ideal(LEVELS)) < -200


def test_offset_is_not_error():
    assert inband_dbfs(LEVELS, ideal(LEVELS) + 3e-6) < -200


@pytest.mark.parametrize("dbfs, bin_number", [(-90.0, 613), (-90.0, 97), (-60.0, 1000), (-120.0, 12)])
def test_known_tone_is_read(dbfs, bin_number):
    measured = inband_dbfs(LEVELS, ideal(LEVELS) + tone(dbfs, bin_number))
    assert measured == pytest.approx(dbfs, abs=0.2)


def test_tone_outside_band_is_not_counted():
    measured = inband_dbfs(LEVELS, ideal(LEVELS) + tone(-60.0, COUNT // 64 + 10))
    assert measured < -200


def test_two_tones_add():
    currents = ideal(LEVELS) + tone(-90.0, 500) + tone(-90.0, 700)
    assert inband_dbfs(LEVELS, currents) == pytest.approx(-90.0 + 10 * math.log10(2), abs=0.2)


@pytest.mark.parametrize("offset", [-2, 2])
def test_fundamental_bins_are_excluded(offset):
    currents = ideal(LEVELS) + tone(-90.0, TONE_CYCLES + offset)
    assert inband_dbfs(LEVELS, currents) < -150


@pytest.mark.parametrize("offset", [-3, 3])
def test_edge_of_fundamental_bins(offset):
    # one outer Hann bin of the tone is counted, with a sixth of its power
    currents = ideal(LEVELS) + tone(-90.0, TONE_CYCLES + offset)
    assert inband_dbfs(LEVELS, currents) == pytest.approx(-90.0 + 10 * math.log10(1 / 6), abs=0.2)


@pytest.mark.parametrize("offset", [-5, 5])
def test_bins_beyond_the_fundamental_are_counted(offset):
    currents = ideal(LEVELS) + tone(-90.0, TONE_CYCLES + offset)
    assert inband_dbfs(LEVELS, currents) == pytest.approx(-90.0, abs=0.2)


@pytest.mark.parametrize("first, second", [(61, 157), (157, 61)])
def test_fundamental_is_the_larger_tone(first, second):
    # the larger of two level tones sets the excluded bins, in either order
    count = 16384
    phase = np.arange(count)
    signal = 4 + 2.0 * np.sin(2 * np.pi * first * phase / count) + 0.5 * np.sin(2 * np.pi * second * phase / count)
    levels = np.clip(np.round(signal), 0, 8)
    currents = (2 * levels - 8) * UNIT + tone(-90.0, first + 2, count=count) + tone(-90.0, second + 2, count=count)
    assert inband_dbfs(levels, currents) == pytest.approx(-90.0, abs=0.2)


def test_swapped_sign_gives_none():
    assert inband_dbfs(LEVELS, -ideal(LEVELS)) is None


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_wrong_current_scale_gives_none(scale):
    assert inband_dbfs(LEVELS, scale * ideal(LEVELS)) is None


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_scale_within_guard_is_measured(scale):
    assert inband_dbfs(LEVELS, scale * ideal(LEVELS)) < -200


def test_flat_record_gives_none():
    levels = np.full(COUNT, 4)
    assert inband_dbfs(levels, ideal(levels)) is None


def test_stuck_output_gives_none():
    assert inband_dbfs(LEVELS, np.full(COUNT, 1e-4)) is None


def test_few_levels_give_none():
    levels = np.clip(LEVELS, 3, 6)
    assert inband_dbfs(levels, ideal(levels)) is None


def test_unequal_records_fail():
    with pytest.raises(ValueError):
        inband_dbfs(LEVELS, ideal(LEVELS)[:-1])


def test_short_record_fails():
    with pytest.raises(ValueError):
        inband_dbfs(LEVELS[:256], ideal(LEVELS[:256]))


def test_nan_in_record_fails():
    currents = ideal(LEVELS)
    currents[100] = np.nan
    with pytest.raises(ValueError):
        inband_dbfs(LEVELS, currents)


def test_read_record():
    levels, currents = read_record(CASES / "inband_good.txt")
    assert list(levels) == [4, 5, 3]
    assert list(currents) == [0.0, 1e-4, -1e-4]


@pytest.mark.parametrize(
    "name",
    [
        "inband_absent.txt",
        "inband_empty.txt",
        "inband_ragged.txt",
        "inband_garbled.txt",
        "inband_nan.txt",
        "inband_level_9.txt",
        "inband_fractional_level.txt",
    ],
)
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        read_record(CASES / name)


@pytest.mark.parametrize(
    "currents, working",
    [
        ([50e-6] * 8, True),
        ([37.5e-6] + [50e-6] * 7, True),
        ([25e-6] * 8, False),
        ([100e-6] * 8, False),
        ([0.0] * 8, False),
        ([50e-6] * 4 + [0.0] * 4, False),
    ],
)
def test_elements_working(currents, working):
    assert elements_working([Element(current, 0.0, 0.0, 0.0) for current in currents]) is working


def test_elements_working_takes_dicts():
    assert elements_working([{"current": 50e-6}] * 8)
