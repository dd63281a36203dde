from pathlib import Path

import numpy as np
import pytest

from elvane.waveform import clock_edges, column, crossings, read_wrdata, sample_at, window_mean

CASES = Path(__file__).parent / "cases"


def test_read_wrdata_columns():
    record = read_wrdata(CASES / "good.dat")
    assert list(record) == ["time", "clk", "ip", "in"]
    assert record["time"] == pytest.approx([0, 1e-11, 2e-11])
    assert record["ip"] == pytest.approx([1e-4, 1.5e-4, 2e-4])
    assert record["in"] == pytest.approx([3e-4, 2.5e-4, 2e-4])


@pytest.mark.parametrize(
    "name", ["garbled.dat", "nan.dat", "ragged.dat", "backwards.dat", "header_only.dat", "no_time.dat"]
)
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.dat")


def test_column_lookup():
    record = read_wrdata(CASES / "node_names.dat")
    assert column(record, "clk") == pytest.approx([0, 0.9])
    with pytest.raises(KeyError):
        column(record, "ivdd")


def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 2e-6, 2001)
    values = np.sin(2 * np.pi * 1e6 * time)
    rises = crossings(time, values, 0.5, "rise")
    falls = crossings(time, values, 0.5, "fall")
    assert rises == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-11)
    assert falls == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-11)
    with pytest.raises(ValueError):
        crossings(time, values, 0.5, "up")


def test_crossings_reject_bad_traces():
    with pytest.raises(ValueError):
        crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")


def test_sample_at_interpolates_inside_only():
    assert sample_at([0, 1, 3], [0, 2, 6], [0.5, 2]) == pytest.approx([1, 4])
    with pytest.raises(ValueError):
        sample_at([0, 1, 3], [0, 2, 6], [3.5])


def test_window_mean_weights_by_time():
    time = np.array([0, 1, 1.001, 4, 4.001, 10])
    values = np.array([2, 2, 5, 5, 2, 2])
    assert window_mean(time, values, 0, 10) == pytest.approx((2 * 1 + 5 * 3 + 2 * 6) / 10, rel=1e-3)
    assert window_mean(time, values, 0, 1) == pytest.approx(2)
    with pytest.raises(ValueError):
        window_mean(time, values, -1, 2)
    with pytest.raises(ValueError):
        window_mean(time, values, 5, 6)


def test_clock_edges_need_a_clock():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        clock_edges(time, np.full(11, 1.8), "fall")


def test_read_wrdata_keeps_the_last_sample_of_a_repeated_time():
    record = read_wrdata(CASES / "repeated_time.dat")
    assert record["time"] == pytest.approx([0, 1e-11, 2e-11])
    assert record["clk"] == pytest.approx([0, 0.95, 1.8])
    assert record["ip"] == pytest.approx([1e-4, 1.6e-4, 2e-4])
