import numpy as np
import pytest

from elvane.startup import startup_us

RAMP_END = 1e-6


def record(final=400e-6, tau=1e-6, delay=0.0, stop=25e-6):
    time = np.linspace(0, stop, 25001)
    rise = np.where(time > RAMP_END + delay, 1 - np.exp(-(time - RAMP_END - delay) / tau), 0.0)
    return time, final * rise


def test_exponential_start_up():
    time, current = record(tau=1e-6)
    assert startup_us(time, current, RAMP_END) == pytest.approx(np.log(100), rel=2e-3)


def test_delayed_start_up_counts_the_delay():
    time, current = record(tau=0.5e-6, delay=3e-6)
    assert startup_us(time, current, RAMP_END) == pytest.approx(3 + 0.5 * np.log(100), rel=2e-3)


def test_overshoot_is_measured_from_above():
    time = np.linspace(0, 25e-6, 25001)
    current = np.where(time > 2e-6, 400e-6, 0.0) + np.where((time > 2e-6) & (time < 4e-6), 40e-6, 0.0)
    assert startup_us(time, current, RAMP_END) == pytest.approx(3.0, abs=2e-3)


def test_settled_before_the_ramp_end_is_zero():
    time = np.linspace(0, 25e-6, 2501)
    current = np.full_like(time, 400e-6)
    assert startup_us(time, current, RAMP_END) == 0.0


def test_dead_reference_gives_no_value():
    time = np.linspace(0, 25e-6, 2501)
    assert startup_us(time, np.zeros_like(time), RAMP_END) is None


def test_half_scale_gives_no_value():
    time, current = record(final=200e-6)
    assert startup_us(time, current, RAMP_END) is None


def test_still_moving_at_the_end_gives_no_value():
    time = np.linspace(0, 25e-6, 2501)
    current = 380e-6 + 10.0 * time
    assert startup_us(time, current, RAMP_END) is None


def test_ramp_end_outside_the_record_fails():
    time, current = record()
    with pytest.raises(ValueError):
        startup_us(time, current, 30e-6)


def test_garbled_trace_fails():
    time, current = record()
    current[100] = np.nan
    with pytest.raises(ValueError):
        startup_us(time, current, RAMP_END)


def test_startup_post_reads_both_supplies(tmp_path):
    from records import run_post, write_wrdata

    time, current = record(tau=1e-6)
    _, vhi = record(final=1.3, tau=0.25e-6, delay=0.5e-6)
    write_wrdata(tmp_path / "startup.dat", {"time": time[::10], "isum": current[::10], "vhi": vhi[::10]})
    result = run_post("elvane.startup_post", tmp_path, {"SIGNOFF_RAMP_US": "1"})
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["startup_us"]) == pytest.approx(np.log(100), rel=5e-3)
    assert float(lines["drive_startup_us"]) == pytest.approx(0.5 + 0.25 * np.log(100), rel=5e-3)


def test_startup_post_dead_drive_prints_no_drive_figure(tmp_path):
    from records import run_post, write_wrdata

    time, current = record(tau=1e-6)
    write_wrdata(tmp_path / "startup.dat", {"time": time[::10], "isum": current[::10], "vhi": 0 * time[::10]})
    result = run_post("elvane.startup_post", tmp_path, {"SIGNOFF_RAMP_US": "1"})
    assert result.returncode == 0, result.stderr
    assert "drive_startup_us =" not in result.stdout
    assert "startup_us =" in result.stdout


def test_startup_post_without_vhi_fails(tmp_path):
    from records import run_post, write_wrdata

    time, current = record(tau=1e-6)
    write_wrdata(tmp_path / "startup.dat", {"time": time[::10], "isum": current[::10]})
    assert run_post("elvane.startup_post", tmp_path, {"SIGNOFF_RAMP_US": "1"}).returncode != 0
