import numpy as np
import pytest

from elvane.power import power_mw
from records import PERIOD, clock_wave, figure_lines, rise_points, run_post, write_wrdata

TIME = np.arange(0, 12 * PERIOD, 5e-12)
EDGES = rise_points(12)[2:10]


def burst(high, low=0.0):
    # high for the first quarter of every cycle after each rising edge, low otherwise
    phase = np.mod(TIME - EDGES[0], PERIOD)
    return np.where(phase < PERIOD / 4, high, low)


def test_power_mean_over_whole_cycles():
    power = burst(4e-3)
    outside = (TIME < EDGES[0]) | (TIME > EDGES[-1])
    power[outside] = 10e-3
    output_sum = np.full(TIME.size, 400e-6)
    assert power_mw(TIME, power, output_sum, EDGES) == pytest.approx(1.0, rel=2e-3)


def test_power_no_value():
    assert power_mw(TIME, burst(4e-3), np.zeros(TIME.size), EDGES) is None
    assert power_mw(TIME, burst(4e-3), np.full(TIME.size, 200e-6), EDGES) is None
    assert power_mw(TIME, np.zeros(TIME.size), np.zeros(TIME.size), EDGES) is None


def test_power_guard_uses_window_mean():
    assert power_mw(TIME, burst(4e-3), burst(1000e-6, 200e-6), EDGES) == pytest.approx(1.0, rel=2e-3)
    assert power_mw(TIME, burst(4e-3), burst(400e-6), EDGES) is None


def test_power_needs_a_whole_cycle():
    with pytest.raises(ValueError):
        power_mw(TIME, burst(4e-3), np.full(TIME.size, 400e-6), EDGES[:1])


def power_record(ivdd_sign=1):
    # vdd * ivdd is 3 mW for a quarter cycle and 0.2 mW otherwise, so 0.9 mW on average
    vdd = np.full(TIME.size, 1.8)
    ivdd = ivdd_sign * burst(3e-3, 0.2e-3) / 1.8
    ip = 200e-6 + 150e-6 * np.sin(2 * np.pi * TIME / (3 * PERIOD))
    return {"time": TIME, "clk": clock_wave(TIME), "ivdd": ivdd, "vdd": vdd, "ip": ip, "in": 400e-6 - ip}


def test_power_post(tmp_path):
    write_wrdata(tmp_path / "power.dat", power_record())
    result = run_post("elvane.power_post", tmp_path, {"SIGNOFF_VCM": "0.9"})
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)["power_mw"] == pytest.approx(0.9 + 0.9 * 0.4, rel=2e-3)


def test_power_post_rejects_supply_sign(tmp_path):
    write_wrdata(tmp_path / "power.dat", power_record(ivdd_sign=-1))
    result = run_post("elvane.power_post", tmp_path, {"SIGNOFF_VCM": "0.9"})
    assert result.returncode == 0, result.stderr
    assert "power_mw" in result.stdout
    assert "=" not in result.stdout


def test_power_post_needs_vcm_and_data(tmp_path):
    write_wrdata(tmp_path / "power.dat", power_record())
    assert run_post("elvane.power_post", tmp_path).returncode != 0
    (tmp_path / "power.dat").unlink()
    assert run_post("elvane.power_post", tmp_path, {"SIGNOFF_VCM": "0.9"}).returncode != 0
