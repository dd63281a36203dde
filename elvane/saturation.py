import numpy as np

from elvane.waveform import check_trace, window_mean

UNITS = 8
LEAST_CURRENT = 5e-6
SETTLED_WINDOW = 0.5e-9


def carrying_margin(current_p, current_n, margin_p, margin_n, least_current=LEAST_CURRENT):
    # a switch counts while it carries a tenth of the unit current or more, so both count in the overlap
    arrays = [np.asarray(values, dtype=float) for values in (current_p, current_n, margin_p, margin_n)]
    if any(values.ndim != 1 or values.shape != arrays[0].shape for values in arrays):
        raise ValueError("currents and margins must be 1-d arrays of the same length")
    if arrays[0].size == 0 or not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("currents and margins must be finite and not empty")
    current_p, current_n, margin_p, margin_n = arrays
    margins = np.concatenate((margin_p[current_p >= least_current], margin_n[current_n >= least_current]))
    if margins.size == 0:
        raise ValueError(f"neither switch carries {least_current:.3g} A at any time")
    return float(margins.min())


def x_dip(time, x, edges, window=SETTLED_WINDOW):
    # settled x is the mean over the window before each edge, the least x is taken up to the next edge
    time, x = check_trace(time, x)
    edges = np.sort(np.asarray(edges, dtype=float))
    edges = edges[(edges - window >= time[0]) & (edges < time[-1])]
    if edges.size == 0:
        raise ValueError("no edge with a settled window inside the record")
    dips = []
    for edge, stop in zip(edges, np.append(edges[1:], time[-1])):
        after = (time >= edge) & (time <= stop)
        if not np.any(after):
            raise ValueError(f"no sample after the edge at {edge:.4g} s")
        dips.append(window_mean(time, x, edge - window, edge) - float(x[after].min()))
    return max(dips)


def least_margins(record, units=UNITS):
    # record columns per unit i: p_current<i>, n_current<i>, p_margin<i>, n_margin<i>, cascode_margin<i>
    cascode = min(float(np.min(record[f"cascode_margin{i}"])) for i in range(units))
    switch = min(
        carrying_margin(record[f"p_current{i}"], record[f"n_current{i}"], record[f"p_margin{i}"], record[f"n_margin{i}"])
        for i in range(units)
    )
    return cascode, switch


def worst_dip(record, edges, units=UNITS):
    return max(x_dip(record["time"], record[f"x{i}"], edges) for i in range(units))
