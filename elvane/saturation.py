import numpy as np

UNITS = 8


def on_switch_margin(gate_p, gate_n, margin_p, margin_n):
    # the switch whose gate is higher carries the current, so only its margin counts
    arrays = [np.asarray(values, dtype=float) for values in (gate_p, gate_n, margin_p, margin_n)]
    if any(values.ndim != 1 or values.shape != arrays[0].shape for values in arrays):
        raise ValueError("gates and margins must be 1-d arrays of the same length")
    if arrays[0].size == 0 or not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("gates and margins must be finite and not empty")
    gate_p, gate_n, margin_p, margin_n = arrays
    return np.where(gate_p >= gate_n, margin_p, margin_n)


def least_margins(record, units=UNITS):
    # record columns per unit i: gp<i>, gn<i>, p_margin<i>, n_margin<i>, cascode_margin<i>
    cascode = min(float(np.min(record[f"cascode_margin{i}"])) for i in range(units))
    switch = min(
        float(np.min(on_switch_margin(record[f"gp{i}"], record[f"gn{i}"], record[f"p_margin{i}"], record[f"n_margin{i}"])))
        for i in range(units)
    )
    return cascode, switch
