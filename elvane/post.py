import os
from pathlib import Path

from elvane.waveform import read_wrdata


def environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise RuntimeError(f"{name} is not set")
    return value


def read_run_file(file_name):
    return read_wrdata(Path(environment("SIGNOFF_DIR")) / file_name)


def report(name, value, reason):
    if value is None:
        print(f"{name} not printed: {reason}")
    else:
        print(f"{name} = {value:.6g}")
