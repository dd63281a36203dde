import math

import numpy as np

STEP = 100e-6
STEP_TOLERANCE = 0.25
FULL_SCALE_SUM = 400e-6
SUM_TOLERANCE = 0.25
BAND_DIVISOR = 64
FUNDAMENTAL_SPAN = 3
FULL_SCALE_AMPLITUDE = 4.0
ELEMENTS = 8

# the -6 dBFS record of the modulator holds levels 1 to 7 only
LEAST_LEVELS = 5


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read the record {path}: {error}") from error

    levels = []
    currents = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, 2 are needed")
        try:
            level = float(fields[0])
            current = float(fields[1])
        except ValueError as error:
            raise ValueError(f"{path} line {number}: not a number: {line!r}") from error
        if not (math.isfinite(level) and math.isfinite(current)):
            raise ValueError(f"{path} line {number}: not a finite number: {line!r}")
        if level != round(level) or not 0 <= level <= ELEMENTS:
            raise ValueError(f"{path} line {number}: level {fields[0]} is not an integer from 0 to {ELEMENTS}")
        levels.append(int(level))
        currents.append(current)
    if not levels:
        raise ValueError(f"{path} holds no cycle")
    return np.array(levels), np.array(currents)


def elements_working(elements):
    total = sum(element.current if hasattr(element, "current") else element["current"] for element in elements)
    return abs(total / FULL_SCALE_SUM - 1) <= SUM_TOLERANCE


def hann(count):
    # periodic, so a tone on a bin stays in its own three bins
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def fit_levels(levels, currents):
    design = np.column_stack([np.ones(levels.size), levels])
    (offset, step), *_ = np.linalg.lstsq(design, currents, rcond=None)
    return float(offset), float(step)


def inband_power(signal, window, band, fundamental):
    spectrum = np.fft.rfft(window * signal)
    bins = np.arange(1, band + 1)
    kept = bins[np.abs(bins - fundamental) > FUNDAMENTAL_SPAN]
    return 2 * float(np.sum(np.abs(spectrum[kept]) ** 2)) / (signal.size * float(np.sum(window**2)))


def inband_dbfs(levels, currents):
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.ndim != 1 or levels.shape != currents.shape:
        raise ValueError(f"levels {levels.shape} and currents {currents.shape} are not two equal records")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise ValueError("the record holds a value that is not finite")
    count = levels.size
    band = count // BAND_DIVISOR
    if band < 2 * FUNDAMENTAL_SPAN + 2:
        raise ValueError(f"{count} cycles leave {band} bins in band, too few to measure")

    # guards
    if np.unique(levels).size < LEAST_LEVELS:
        return None
    offset, step = fit_levels(levels, currents)
    if abs(step / STEP - 1) > STEP_TOLERANCE:
        return None

    # error in levels
    error = (currents - offset - step * levels) / step

    window = hann(count)
    tone = np.abs(np.fft.rfft(window * (levels - levels.mean()))[1 : band + 1])
    fundamental = 1 + int(np.argmax(tone))

    power = inband_power(error, window, band, fundamental)
    if power == 0:
        return float("-inf")
    return 10 * math.log10(power / (FULL_SCALE_AMPLITUDE**2 / 2))
