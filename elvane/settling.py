import numpy as np

from elvane.waveform import check_trace, clock_edges, column, crossings, window_mean

MIN_STEP_SAMPLES = 10


def settle_ns(time, current, edge, stop, nominal_step=800e-6, band=0.01):
    time, current = check_trace(time, current)
    final_start = stop - 0.1 * (stop - edge)
    initial = window_mean(time, current, edge - 0.5e-9, edge)
    final = window_mean(time, current, final_start, stop)
    step = final - initial

    # the sign of nominal_step is the expected direction, so a swapped output pair fails here
    if abs(step - nominal_step) > 0.25 * abs(nominal_step):
        return None
    # an output already on its way at the edge was launched by an earlier edge
    if abs(np.interp(edge, time, current) - initial) > 0.1 * abs(step):
        return None

    after = (time > edge) & (time <= stop)
    if np.count_nonzero(after) < MIN_STEP_SAMPLES:
        raise ValueError(f"too few samples between {edge:.4g} and {stop:.4g} s")
    t = np.concatenate(([edge], time[after]))
    error = np.concatenate((np.interp([edge], time, current), current[after])) - final

    limit = band * abs(step)
    outside = np.flatnonzero(np.abs(error) > limit)
    # in band already at the edge, or still out of it at the stop: no settling time exists
    if outside.size == 0 or outside[-1] == t.size - 1:
        return None

    k = outside[-1]
    boundary = np.sign(error[k]) * limit
    exit_time = t[k] + (boundary - error[k]) * (t[k + 1] - t[k]) / (error[k + 1] - error[k])

    # an exit inside the averaging window means the final value itself was still moving
    if exit_time > final_start:
        return None
    return float((exit_time - edge) * 1e9)


def step_edges(time, current, clk):
    time, current = check_trace(time, current)
    falls = clock_edges(time, clk, "fall")
    middle = (current.min() + current.max()) / 2
    ups = crossings(time, current, middle, "rise")
    if ups.size == 0:
        return None
    downs = crossings(time, current, middle, "fall")
    downs = downs[downs > ups[0]]
    if downs.size == 0:
        return None

    # each step belongs to the last falling clk edge before the current passes mid-scale
    up_edges = falls[falls < ups[0]]
    down_edges = falls[(falls > ups[0]) & (falls < downs[0])]
    if up_edges.size == 0 or down_edges.size == 0:
        return None
    return float(up_edges[-1]), float(down_edges[-1])


def settle_figure(record, nominal_step=800e-6, band=0.01):
    time = column(record, "time")
    current = column(record, "ip") - column(record, "in")
    edges = step_edges(time, current, column(record, "clk"))
    if edges is None:
        return None

    up_edge, down_edge = edges
    up = settle_ns(time, current, up_edge, down_edge, nominal_step, band)
    down = settle_ns(time, current, down_edge, time[-1], -nominal_step, band)
    if up is None or down is None:
        return None
    return max(up, down)
