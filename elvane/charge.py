import numpy as np

from elvane.waveform import check_trace, clock_edges, column, sample_at, window_mean

ELEMENTS = 8
UNIT = 50e-6
LOAD_OHMS = 100.0
PERIODS_AFTER = 3
LEVEL_TOLERANCE = 1e-6
LEVEL_BAND = 0.25


def ideal_current(level):
    return (2 * level - ELEMENTS) * UNIT


def integral(time, values, start, stop):
    # trapezoids on the simulator's own points are exact for the piecewise-linear record
    return window_mean(time, values, start, stop) * (stop - start)


def edge_charge(time, current, edge, period, periods_after=PERIODS_AFTER):
    # the levels are read over the clock periods just outside the window, and every span is whole
    # periods, so the clock feedthrough of the steady state cancels
    start = edge - period
    stop = edge + (periods_after - 1) * period
    before = window_mean(time, current, start - period, start)
    after = window_mean(time, current, stop, stop + period)
    charge = integral(time, current, start, stop) - before * (edge - start) - after * (stop - edge)
    return charge, before, after


def applied_codes(record, times):
    time = column(record, "time")
    threshold = check_trace(time, column(record, "clk"))[1].max() / 2
    codes = np.zeros(len(times), dtype=int)
    for bit in range(ELEMENTS):
        pin = sample_at(time, column(record, f"sel{bit}"), times)
        codes += (pin > threshold).astype(int) << bit
    return codes


def popcount(code):
    return bin(int(code)).count("1")


def swaps(record, periods_after=PERIODS_AFTER):
    time = column(record, "time")
    current = column(record, "ip") - column(record, "in")
    differential = column(record, "outp") - column(record, "outn")
    falls = clock_edges(time, column(record, "clk"), "fall")
    if falls.size < 2:
        raise ValueError(f"{falls.size} falling clk edges, at least 2 are needed")
    period = float(np.median(np.diff(falls)))

    # the latches pass sel while clk is low, so the code at a falling edge holds until the next one
    codes = applied_codes(record, falls)
    found = []
    for index in range(1, falls.size):
        before, after = codes[index - 1], codes[index]
        if before == after or popcount(before) != popcount(after):
            continue
        edge = falls[index]
        if edge - 2 * period < time[0] or edge + periods_after * period > time[-1]:
            raise ValueError(f"the swap at {edge:.4g} s has no whole window inside the record")
        if index < 2 or codes[index - 2] != before:
            raise ValueError(f"the code before the swap at {edge:.4g} s was held for less than 2 periods")
        following = codes[index + 1 : index + periods_after + 1]
        if following.size < periods_after or np.any(following != after):
            raise ValueError(f"the code changes again within {periods_after} periods of the swap at {edge:.4g} s")

        charge, level_before, level_after = edge_charge(time, current, edge, period, periods_after)
        found.append(
            {
                "edge": float(edge),
                "level": popcount(before),
                "rises": int(after & ~before),
                "falls": int(before & ~after),
                "charge": charge,
                "before": level_before,
                "after": level_after,
                "differential": window_mean(time, differential, edge - 2 * period, edge - period),
            }
        )
    return found


def level_charges(found):
    levels = {}
    for swap in found:
        levels.setdefault(swap["level"], []).append(swap)

    results = []
    for level, group in sorted(levels.items()):
        # every element that moves must rise and fall equally often, so the sum is q_rise + q_fall
        rises = np.array([[(swap["rises"] >> bit) & 1 for bit in range(ELEMENTS)] for swap in group]).sum(axis=0)
        falls = np.array([[(swap["falls"] >> bit) & 1 for bit in range(ELEMENTS)] for swap in group]).sum(axis=0)
        if np.any(rises != falls):
            raise ValueError(f"at level {level} the elements rise {rises.tolist()} and fall {falls.tolist()} times")
        results.append(
            {
                "level": level,
                "swaps": len(group),
                "charge_per_element": sum(swap["charge"] for swap in group) / rises.sum(),
                "differential": float(np.mean([swap["differential"] for swap in group])),
                "current": float(np.mean([swap["before"] for swap in group])),
            }
        )
    return results


def working(found, levels):
    for swap in found:
        if abs(swap["after"] - swap["before"]) > LEVEL_TOLERANCE:
            return False
    for level in levels:
        ideal = ideal_current(level["level"])
        band = LEVEL_BAND * max(abs(ideal), 2 * UNIT)
        if abs(level["current"] - ideal) > band:
            return False
        # the loads are fixed resistors to one vcm, so Vp - Vn follows the measured current
        if abs(level["differential"] + LOAD_OHMS * level["current"]) > LOAD_OHMS * band:
            return False
    return True


def charge_figures(record, periods_after=PERIODS_AFTER):
    found = swaps(record, periods_after)
    levels = level_charges(found)
    if len({level["level"] for level in levels}) < 2:
        raise ValueError(f"swaps at {len(levels)} levels, at least 2 are needed for the level coefficient")
    if not working(found, levels):
        return None

    # q_rise + q_fall of one element = q_sum + 2 b (Vp - Vn)
    differential = np.array([level["differential"] for level in levels])
    charge = np.array([level["charge_per_element"] for level in levels])
    slope, intercept = np.polyfit(differential, charge, 1)
    return {
        "q_sum_fc": float(intercept * 1e15),
        "b_fc_per_v": float(slope / 2 * 1e15),
        "levels": levels,
    }
