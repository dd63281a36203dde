import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 12.5e-9
EDGE = 50e-12
HIGH = 1.8


def clock_wave(time, period=PERIOD, high=HIGH):
    # high for the first half of every period, 50% points EDGE/2 after each corner
    phase = np.mod(time, period)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - period / 2) / EDGE, 0, 1)
    return high * (rising - falling)


def rise_points(count, period=PERIOD):
    return np.arange(count) * period + EDGE / 2


def fall_points(count, period=PERIOD):
    return np.arange(count) * period + period / 2 + EDGE / 2


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def run_post(module, folder, extra=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment.update(extra or {})
    return subprocess.run(
        [sys.executable, "-m", module],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figure_lines(output):
    return dict(
        (name.strip(), float(value)) for name, value in (line.split("=") for line in output.splitlines() if "=" in line)
    )
