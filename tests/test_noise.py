import math

import numpy as np
import pytest

from elvane.noise import band_rms, contributions, dbfs, density_at, read_spectrum
from records import figure_lines, run_post

FREQUENCY = np.logspace(0, 9, 181)


def write_spectrum(path, density, frequency=FREQUENCY):
    rows = "\n".join(f"{f:.10e} {d:.10e}" for f, d in zip(frequency, density))
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")


def summary(devices, generators=(), total=None):
    if total is None:
        total = math.sqrt(sum(value**2 for _, value in devices))
    entries = [("", total), *devices, *generators]
    return "".join(f"onoise_total{name} = {value:.10e}\n" for name, value in entries)


def test_flat_density_integrates_to_density_squared_times_bandwidth():
    density = np.full(FREQUENCY.size, 3e-11)
    assert band_rms(FREQUENCY, density) == pytest.approx(3e-11 * math.sqrt(80e6 / 64 - 10), rel=1e-9)


def test_flicker_density_integrates_to_a_logarithm():
    density = np.sqrt(1e-18 / FREQUENCY)
    expected = math.sqrt(1e-18 * math.log(1.25e6 / 100))
    assert band_rms(FREQUENCY, density, low=100) == pytest.approx(expected, rel=1e-6)


def test_power_law_interpolation_is_exact():
    density = 1e-9 * FREQUENCY**-0.7
    assert density_at(FREQUENCY, density, 12345.0) == pytest.approx(1e-9 * 12345.0**-0.7, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    density = np.full(FREQUENCY.size, 1e-11)
    with pytest.raises(ValueError):
        band_rms(FREQUENCY[21:], density[21:])
    with pytest.raises(ValueError):
        band_rms(FREQUENCY[:100], density[:100])


def test_dbfs_against_a_full_scale_sine():
    assert dbfs(400e-6 / math.sqrt(2)) == pytest.approx(0.0, abs=1e-9)
    assert dbfs(400e-11 / math.sqrt(2)) == pytest.approx(-100.0, abs=1e-9)
    with pytest.raises(ValueError):
        dbfs(0.0)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spectrum(tmp_path / "noise4.dat")


@pytest.mark.parametrize(
    "text",
    [
        "frequency onoise_spectrum\n",
        "time onoise_spectrum\n1 1e-11\n2 1e-11\n",
        "frequency onoise_spectrum\n1 1e-11\n2 garbled\n",
        "frequency onoise_spectrum\n1 1e-11\n2 nan\n",
        "frequency onoise_spectrum\n2 1e-11\n1 1e-11\n",
        "frequency onoise_spectrum\n1 1e-11\n2 0\n",
        "frequency onoise_spectrum\n1 1e-11 3\n2 1e-11 3\n",
    ],
)
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise4.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_contributions_by_device():
    text = summary(
        [(".m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8", 3e-9), ("_r.xdut.xref.xr0.rbody", 4e-9)],
        [
            (".m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8.id", math.sqrt(5e-18)),
            (".m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8.1overf", 2e-9),
            ("_r.xdut.xref.xr0.rbody_thermal", 4e-9),
            ("_r.xdut.xref.xr0.rbody_1overf", 0.0),
        ],
    )
    total, devices, flicker = contributions(text)
    assert total == pytest.approx(5e-9)
    assert devices == pytest.approx({"m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8": 3e-9, "r.xdut.xref.xr0.rbody": 4e-9})
    assert flicker == pytest.approx(2e-9)


def test_contributions_that_miss_the_total_fail():
    with pytest.raises(ValueError):
        contributions(summary([("_r.xdut.xref.xr0.rbody", 4e-9)], total=5e-9))
    with pytest.raises(ValueError):
        contributions("onoise_total_r.xdut.xref.xr0.rbody = 4e-9\n")
    with pytest.raises(ValueError):
        contributions(summary([], total=5e-9))


def noise_run(folder, level4=1e-11, level8=5e-11, quiet=4e-11, ip8=400e-6):
    write_spectrum(folder / "noise4.dat", np.full(FREQUENCY.size, level4))
    write_spectrum(folder / "noise8.dat", np.full(FREQUENCY.size, level8))
    write_spectrum(folder / "noise8_quiet_r0.dat", np.full(FREQUENCY.size, quiet))
    (folder / "op4.txt").write_text("ip4 = 2.0e-04\nin4 = 2.0e-04\n")
    (folder / "op8.txt").write_text(f"ip8 = {ip8:.4e}\nin8 = 1.0e-11\n")
    (folder / "contributions8.txt").write_text(
        summary(
            [
                (".m.xdut.xref.xoa.xmn3.msky130_fd_pr__nfet_01v8_lvt", 6e-9),
                (".m.xdut.xmir.xmsi1.msky130_fd_pr__nfet_01v8", 8e-9),
                ("_r.xdut.xref.xr0.rbody", 0.0),
            ],
            [(".m.xdut.xref.xoa.xmn3.msky130_fd_pr__nfet_01v8_lvt.1overf", 3e-9)],
        )
    )
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")


def test_noise_post(tmp_path):
    noise_run(tmp_path)
    result = run_post("elvane.noise_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "estimates from .noise" in result.stdout
    values = figure_lines(result.stdout)
    bandwidth = 80e6 / 64 - 10
    assert values["level4_inband_est_a"] == pytest.approx(1e-11 * math.sqrt(bandwidth), rel=1e-3)
    assert values["level8_inband_est_dbfs"] == pytest.approx(dbfs(5e-11 * math.sqrt(bandwidth)), abs=0.01)
    assert values["level8_density_1mhz_est_a_rthz"] == pytest.approx(5e-11, rel=1e-3)
    assert values["level8_r0_inband_est_a"] == pytest.approx(3e-11 * math.sqrt(bandwidth), rel=1e-3)
    assert values["level8_r0_share_est_pct"] == pytest.approx(36.0, abs=0.01)
    assert values["level8_opamp_share_est_pct"] == pytest.approx(36.0, abs=0.01)
    assert values["level8_mirror_share_est_pct"] == pytest.approx(64.0, abs=0.01)
    assert values["level8_flicker_share_est_pct"] == pytest.approx(9.0, abs=0.01)


def test_noise_post_needs_every_file(tmp_path):
    noise_run(tmp_path)
    (tmp_path / "noise8.dat").unlink()
    assert run_post("elvane.noise_post", tmp_path).returncode != 0


def test_noise_post_refuses_klu(tmp_path):
    noise_run(tmp_path)
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    assert run_post("elvane.noise_post", tmp_path).returncode != 0


def test_noise_post_no_value_on_a_dead_array(tmp_path):
    noise_run(tmp_path, ip8=0.0)
    result = run_post("elvane.noise_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "not printed" in result.stdout
    assert "level4_inband_est_a" not in figure_lines(result.stdout)


def test_noise_post_silent_resistor_gives_no_value(tmp_path):
    noise_run(tmp_path, quiet=5e-11)
    result = run_post("elvane.noise_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "level8_r0_inband_est_a" not in figure_lines(result.stdout)
