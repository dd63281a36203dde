import numpy as np

from elvane.waveform import check_trace, window_mean

FULL_SCALE = 400e-6


def power_mw(time, power, output_sum, edges, full_scale=FULL_SCALE):
    time, power = check_trace(time, power)
    output_sum = check_trace(time, output_sum)[1]
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} clock edges, at least 2 are needed for a whole cycle")

    start, stop = edges[0], edges[-1]
    # a dead or half-scale array would otherwise report a low power
    if abs(window_mean(time, output_sum, start, stop) - full_scale) > 0.25 * full_scale:
        return None
    return window_mean(time, power, start, stop) * 1e3
