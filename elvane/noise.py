import math
import warnings
from pathlib import Path

import numpy as np

FULL_SCALE_RMS = 400e-6 / math.sqrt(2)
BAND_LOW = 10.0
BAND_HIGH = 80e6 / 64


def read_spectrum(path):
    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    if names != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: header must be frequency onoise_spectrum, found {names}")

    # comments=None so that a stray '#' line counts as garbled instead of being skipped
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, two columns and two rows needed")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency must be positive and rise")
    if np.any(density <= 0):
        raise ValueError(f"{path}: a noise density is not positive")
    return frequency, density


def density_at(frequency, density, point):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """rms of a density (unit/rtHz) from low to high, each segment taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) for point in f]) ** 2

    f1, f2, p1, p2 = f[:-1], f[1:], power[:-1], power[1:]
    slope = np.log(p2 / p1) / np.log(f2 / f1)
    ratio = f2 / f1
    # slope -1 is the 1/f case, whose integral is a logarithm
    flicker = np.abs(slope + 1) < 1e-9
    safe = np.where(flicker, 0.0, slope + 1)
    area = np.where(
        flicker,
        p1 * f1 * np.log(ratio),
        p1 * f1 * (ratio ** safe - 1) / np.where(flicker, 1.0, safe),
    )
    return float(math.sqrt(area.sum()))


def dbfs(rms, full_scale_rms=FULL_SCALE_RMS):
    if not rms > 0:
        raise ValueError(f"rms {rms} is not positive")
    return 20 * math.log10(rms / full_scale_rms)


def contributions(text):
    """Integrated output noise of each device and the flicker part of it, from ngspice's noise summary."""
    values = {}
    for line in text.splitlines():
        name, sign, number = line.partition("=")
        name = name.strip()
        if not sign or not name.startswith("onoise_total"):
            continue
        value = float(number)
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} is {number.strip()}")
        values[name] = value
    if "onoise_total" not in values:
        raise ValueError("no onoise_total in the noise summary")
    total = values.pop("onoise_total")

    # a generator's entry is its device's name with a suffix: .id or .1overf for a
    # mosfet, _thermal or _1overf for a resistor
    devices, flicker = {}, {}
    for name, value in values.items():
        parent = next((name[: name.rfind(mark)] for mark in "._" if name[: name.rfind(mark)] in values), None)
        if parent is None:
            devices[name.removeprefix("onoise_total")[1:]] = value
        elif name.endswith("1overf"):
            flicker[parent] = flicker.get(parent, 0.0) + value**2
    if not devices:
        raise ValueError("the noise summary lists no device")

    summed = math.sqrt(sum(value**2 for value in devices.values()))
    if abs(summed - total) > 0.02 * total:
        raise ValueError(f"devices add up to {summed:.4g}, the summary's total is {total:.4g}")
    return total, devices, math.sqrt(sum(flicker.values()))
