from pathlib import Path

import numpy as np
import pytest

from elvane.mismatch import unit_error_pct
from records import figure_lines, run_post

CASES = Path(__file__).parent / "cases"


def test_unit_error_sign_and_scale():
    currents = np.full(8, 50e-6)
    currents[0] = 50.5e-6
    assert unit_error_pct(currents) == pytest.approx(100 * np.sqrt(7 / 8) * 0.01, rel=1e-9)
    currents[0] = 49.5e-6
    assert unit_error_pct(currents) == pytest.approx(-100 * np.sqrt(7 / 8) * 0.01, rel=1e-9)


def test_unit_error_uses_mean_of_the_others():
    currents = np.array([50e-6, 49e-6, 51e-6, 50e-6, 50e-6, 50e-6, 52e-6, 48e-6])
    assert unit_error_pct(currents) == pytest.approx(0, abs=1e-9)
    currents[7] = 55e-6
    others = currents[1:].mean()
    assert unit_error_pct(currents) == pytest.approx(100 * np.sqrt(7 / 8) * (50e-6 - others) / others)


def test_unit_error_no_value():
    assert unit_error_pct(np.zeros(8)) is None
    assert unit_error_pct(np.full(8, 25e-6)) is None


def test_unit_error_rejects_bad_input():
    with pytest.raises(ValueError):
        unit_error_pct(np.full(7, 50e-6))
    with pytest.raises(ValueError):
        unit_error_pct([np.nan] + [50e-6] * 7)


def copy_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_mismatch_post_reads_the_eight_units(tmp_path):
    text = (CASES / "mismatch_run.log").read_text()
    result = run_post("elvane.mismatch_post", copy_log(tmp_path, text))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)["unit_error_pct"] == pytest.approx(100 * np.sqrt(7 / 8) * 0.01, rel=1e-6)


def test_mismatch_post_missing_unit_fails(tmp_path):
    text = (CASES / "mismatch_run.log").read_text().replace("unit7 = 5.000000e-05\n", "")
    assert run_post("elvane.mismatch_post", copy_log(tmp_path, text)).returncode != 0


def test_mismatch_post_garbled_unit_fails(tmp_path):
    text = (CASES / "mismatch_run.log").read_text().replace("unit3 = 5.000000e-05", "unit3 = nan")
    assert run_post("elvane.mismatch_post", copy_log(tmp_path, text)).returncode != 0


def test_mismatch_post_dead_array_prints_nothing(tmp_path):
    text = "".join(f"unit{index} = 0.000000e+00\n" for index in range(8))
    result = run_post("elvane.mismatch_post", copy_log(tmp_path, text))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == {}
