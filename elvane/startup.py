import numpy as np

from elvane.waveform import check_trace, window_mean

NOMINAL = 400e-6


def startup_us(time, current, ramp_end, nominal=NOMINAL, band=0.01, final_window=1e-6):
    time, current = check_trace(time, current)
    if not time[0] <= ramp_end < time[-1] - final_window:
        raise ValueError(f"ramp end {ramp_end:.4g} s leaves no settled window in the record")
    final = window_mean(time, current, time[-1] - final_window, time[-1])

    # a dead or starved reference must give no value
    if abs(final - nominal) > 0.25 * nominal:
        return None

    limit = band * abs(final)
    drift = np.interp(time[-1], time, current) - np.interp(time[-1] - final_window, time, current)
    if abs(drift) > limit:
        return None
    outside = np.flatnonzero(np.abs(current - final) > limit)
    if outside.size and time[outside[-1]] > time[-1] - final_window:
        return None
    if outside.size == 0 or time[outside[-1]] <= ramp_end:
        return 0.0

    k = outside[-1]
    error = current - final
    boundary = np.sign(error[k]) * limit
    exit_time = time[k] + (boundary - error[k]) * (time[k + 1] - time[k]) / (error[k + 1] - error[k])
    return float((exit_time - ramp_end) * 1e6)
