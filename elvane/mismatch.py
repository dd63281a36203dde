import numpy as np

UNIT = 50e-6


def unit_error_pct(currents, unit=UNIT):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (8,):
        raise ValueError(f"eight unit currents are needed, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise ValueError("a unit current is not finite")

    others = currents[1:].mean()
    if abs(others - unit) > 0.25 * unit:
        return None
    # sqrt(7/8) turns the error against the mean of the other seven into one unit's sigma
    return float(100 * np.sqrt(7 / 8) * (currents[0] - others) / others)
