import math
import re
import subprocess
from pathlib import Path

THREAD_LINE = "set num_threads=1"

FAILURE = re.compile(
    r"Error|error:|Timestep too small|simulation aborted|no such vector"
    r"|is not available or has zero length|\bmeas\w*\b.*\bfailed"
)
FIGURE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*")


def with_one_thread(deck_text, folder):
    if re.search(r"set\s+num_threads\s*=\s*1\b", deck_text):
        return deck_text
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            lines.insert(index + 1, THREAD_LINE)
            return "\n".join(lines) + "\n"

    # no control block: ngspice reads .spiceinit from the folder it runs in
    rc = folder / ".spiceinit"
    if rc.exists():
        if not re.search(r"set\s+num_threads\s*=\s*1\b", rc.read_text()):
            raise ValueError(f"{rc} exists without {THREAD_LINE}")
    else:
        rc.write_text(THREAD_LINE + "\n")
    return deck_text


def run_ngspice(deck_text, folder, name, timeout=1800):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(with_one_thread(deck_text, folder))

    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        timeout=timeout,
    )
    log = result.stdout
    (folder / f"{name}.log").write_text(log)

    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise RuntimeError(f"{deck}: {line.strip()}")
    return log


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {text}")
        if name in values and values[name] != value:
            raise ValueError(f"figure {name} printed as {values[name]} and {value}")
        values[name] = value
    return values
