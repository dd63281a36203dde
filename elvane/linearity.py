import numpy as np

from elvane.waveform import check_trace, clock_edges, column, sample_at

READ_BEFORE_EDGE = 0.3e-9
LEVEL_BITS = 4


def inl_pct(levels, currents, nominal_step=100e-6):
    levels = np.asarray(levels)
    currents = np.asarray(currents, dtype=float)
    if levels.ndim != 1 or levels.shape != currents.shape:
        raise ValueError("levels and currents must be 1-d arrays of the same length")
    if not np.all(np.isfinite(currents)):
        raise ValueError("a current is not finite")
    if not np.issubdtype(levels.dtype, np.integer):
        raise ValueError("levels must be integers")
    distinct = np.unique(levels)
    if distinct.size < 3:
        raise ValueError(f"{distinct.size} distinct levels, at least 3 are needed")

    step, offset = np.polyfit(levels.astype(float), currents, 1)
    if abs(step - nominal_step) > 0.25 * abs(nominal_step):
        return None
    means = np.array([currents[levels == level].mean() for level in distinct])
    if np.any(np.diff(means) <= 0):
        return None

    residual = currents - (offset + step * levels)
    full_scale = 4 * step
    return float(100 * np.max(np.abs(residual)) / full_scale)


def cycle_reads(time, clk, offset=READ_BEFORE_EDGE):
    rises = clock_edges(time, clk, "rise")
    falls = clock_edges(time, clk, "fall")
    launches, reads = [], []
    for start, end in zip(falls[:-1], falls[1:]):
        before = rises[rises < start]
        if before.size == 0:
            continue
        # a rising edge from an earlier cycle would pair the wrong level with this output
        if before[-1] < start - (end - start):
            raise ValueError(f"no rising clk edge in the clock period before {start:.4g} s")
        if end - offset <= start:
            raise ValueError(f"clock period {end - start:.3g} s is shorter than the read offset")
        launches.append(before[-1])
        reads.append(end - offset)
    if not reads:
        raise ValueError("no whole clock cycle in the record")
    return np.array(launches), np.array(reads)


def level_pairs(record, offset=READ_BEFORE_EDGE):
    time = column(record, "time")
    clk = column(record, "clk")
    current = column(record, "ip") - column(record, "in")
    launches, reads = cycle_reads(time, clk, offset)

    # level pins are high above half the clock's high level
    threshold = check_trace(time, clk)[1].max() / 2
    levels = np.zeros(launches.size, dtype=int)
    for bit in range(LEVEL_BITS):
        pin = sample_at(time, column(record, f"l{bit}"), launches)
        levels += (pin > threshold).astype(int) << bit
    return levels, sample_at(time, current, reads)


def listed_level_pairs(time, current, clk, applied, offset=READ_BEFORE_EDGE):
    # applied[k] is the level taken at the k-th rising clk edge of the record
    rises = clock_edges(time, clk, "rise")
    applied = np.asarray(applied)
    if applied.ndim != 1 or applied.size != rises.size:
        raise ValueError(f"{applied.size} applied levels for {rises.size} rising clk edges")
    launches, reads = cycle_reads(time, clk, offset)
    index = np.searchsorted(rises, launches)
    return applied[index], sample_at(time, current, reads)
