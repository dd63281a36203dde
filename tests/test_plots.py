import importlib.util

import numpy as np
import pytest

from records import ROOT

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

COUNT = 65536
STEP = 100e-6


def synthetic_record(error, seed=1):
    levels = np.random.default_rng(seed).integers(0, 9, COUNT)
    return levels, (levels - 4) * STEP + 3e-6 + error


def tone(amplitude, cycles):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT)


def write_record(path, levels, current):
    path.write_text("".join(f"{level} {value:.9e}\n" for level, value in zip(levels, current)))


def test_tone_reads_its_level():
    amplitude = 4 * STEP * 10 ** (-90 / 20)
    frequency, per_bin = plots.error_spectrum(*synthetic_record(tone(amplitude, 331)))
    assert frequency[331] == pytest.approx(331 * 80e6 / COUNT)
    assert per_bin[331] == pytest.approx(-90.0, abs=0.05)
    assert np.argmax(per_bin) == 331


def test_white_error_reads_its_density():
    sigma = 4 * STEP * 1e-4
    error = np.random.default_rng(2).normal(0, sigma, COUNT)
    _, per_bin = plots.error_spectrum(*synthetic_record(error))

    # a Hann window passes sigma^2 x sum(w^2) into each bin, against (A sum(w) / 2)^2 for a tone
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(COUNT) / COUNT)
    expected = sigma**2 * np.sum(window**2) / (4 * STEP * window.sum() / 2) ** 2
    assert np.mean(10 ** (per_bin[2:1025] / 10)) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize(
    "text",
    [
        "4 1e-4\n5\n",
        "4 1e-4 5 2e-4\n",
        "4 1e-4\n\n5 2e-4\n",
        "4 1e-4\n9 1e-4\n",
        "4 1e-4\n5 nan\n",
        "4 x\n5 1e-4\n",
        "4.5 1e-4\n5 1e-4\n",
        "4 1e-4\n4 1e-4\n",
    ],
)
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_record(path)


def test_inband_plot_from_a_record(tmp_path):
    record = tmp_path / "tt_sample_1" / "record.txt"
    record.parent.mkdir()
    write_record(record, *synthetic_record(tone(1e-8, 331)))
    out = tmp_path / "out"
    assert plots.main(["--only", "inband", "--inband-record", str(record), "--out", str(out)]) == 0
    image = plots.plt.imread(out / "inband.png")
    assert image.shape[0] <= 400 and image.shape[1] <= 640


def test_trim_plot_needs_all_codes(tmp_path):
    rows = "".join(f"{code} {(321 + 5.2 * code) * 1e-6:.6e}\n" for code in range(32))
    (tmp_path / "trim_curve.txt").write_text("code full_scale_a\n" + rows)
    out = tmp_path / "out"
    assert plots.main(["--only", "trim", "--build", str(tmp_path), "--out", str(out)]) == 0
    assert (out / "trim.png").is_file()

    (tmp_path / "trim_curve.txt").write_text("code full_scale_a\n" + rows.split("\n", 1)[1])
    assert plots.main(["--only", "trim", "--build", str(tmp_path), "--out", str(tmp_path / "again")]) == 1


def test_missing_input_fails(tmp_path):
    out = tmp_path / "out"
    arguments = ["--spec", str(tmp_path), "--build", str(tmp_path), "--out", str(out)]
    for name in ("settle", "levels", "inband", "trim", "noise"):
        assert plots.main(["--only", name, *arguments]) == 1
    assert not out.exists() or not any(out.iterdir())


def test_sweep_temperatures_from_the_committed_table():
    temperatures, table = plots.sweep_temperatures(ROOT / "sweep" / "results.md")
    assert temperatures == [-40.0, 27.0, 125.0]
    assert set(plots.CORNERS) <= set(table)
    assert all(len(errors) == 3 for _, errors in table.values())
