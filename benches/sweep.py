import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvane.trim_spread import count_over, spread  # noqa: E402

CONFIG = "sweep/crossings.toml"
RESULTS = ROOT / "sweep" / "results.md"
OUT = ROOT / "build" / "sweep"
PROCESS_CORNERS = ["tt", "ss_cold", "ff_hot"]
MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
BENCHES = ["pm", "startup", "settle", "levels", "charge"]
STEP_THRESHOLD = 1.3
SAMPLES = 30
PARTS = ["crossings", "temperature", "mismatch", "spread"]
TITLES = {
    "crossings": "Crossings",
    "temperature": "Full scale over temperature",
    "mismatch": "Mismatch at the extreme corners",
    "spread": "Trim in mismatch",
    "runs": "Runs",
}
ROW_LINE = re.compile(r"^row (\S+), (.+?): ")
FIGURE_LINE = re.compile(r"^(\S+) (\S+)( [^:]*)?: (.*=.*)$")


@dataclass
class Run:
    bench: str
    corner: str
    at: list = field(default_factory=list)
    samples: int = 0
    cores: int = 1
    label: str = ""
    returncode: int = None
    seconds: float = 0.0
    message: str = ""
    values: list = field(default_factory=list)
    status: dict = field(default_factory=dict)
    printed: list = field(default_factory=list)
    trim: "Run" = None
    netlists: str = ""

    @property
    def name(self):
        return f"{self.label or self.bench}.{self.corner}"

    @property
    def folder(self):
        return OUT / self.name

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "-j", str(self.cores)]
        for setting in self.at:
            words += ["--at", setting]
        if self.samples:
            words += ["--samples", str(self.samples)]
        return words + ["--out", str(self.folder.relative_to(ROOT))]

    def failed(self):
        return not self.values

    def at_code(self):
        if any(setting.startswith("trim_code=") for setting in self.at):
            return True
        code = found_code(self.trim)
        if code is None:
            self.message = f"no trim code, because the trim at {self.corner} printed none"
            self.returncode = -1
            return False
        self.at.append(f"trim_code={code}")
        return True


def execute(run):
    start = time.monotonic()
    result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    run.returncode = result.returncode
    output = result.stdout + result.stderr
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    (OUT / "logs" / f"{run.name}.log").write_text(" ".join(run.command()) + "\n" + output)
    read_outcome(run, output)
    print(f"{run.name}: exit {run.returncode}, {run.seconds:.0f} s, "
          f"{'failed: ' + run.message if run.failed() else str(len(run.values)) + ' values'}", flush=True)


def read_outcome(run, output):
    # figures from signoff's own values.csv, verdicts from its row lines
    values = run.folder / "spec" / "values.csv"
    if values.exists():
        with values.open() as handle:
            run.values = [row for row in csv.DictReader(handle) if row["value"].strip()]
    for line in output.splitlines():
        if line.startswith("Not a sign-off. "):
            run.netlists = line.removeprefix("Not a sign-off. ").partition("; runs in")[0]
        match = ROW_LINE.match(line)
        if match:
            run.status[match[1]] = match[2]
        match = FIGURE_LINE.match(line)
        if match and match[1] == run.bench:
            settings = (match[3] or "").strip()
            run.printed.append(f"{settings}: {match[4]}" if settings else match[4])
    if not run.values:
        lines = [line for line in output.splitlines() if line.strip()]
        reasons = [line for line in lines if line.startswith(f"{run.bench} ") and "=" not in line.partition(": ")[2]]
        run.message = (reasons or lines or [f"signoff exited with {run.returncode} and printed nothing"])[-1]


def crossings():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner["name"] for corner in config.get("corner", [])]


def found_code(run):
    for row in run.values:
        if row["row"] == "crossing_trim_code":
            return int(round(float(row["value"])))
    return None


def plan(parts, count):
    crossing_runs = []
    if "crossings" in parts:
        for corner in crossings():
            for bench in BENCHES:
                at = ["ramp_us=1"] if bench == "startup" else []
                crossing_runs.append(Run(bench, corner, at=at))
    if "temperature" in parts:
        for corner in PROCESS_CORNERS:
            crossing_runs.append(Run("fullscale", corner, at=["vdd=1.8", "temp=-40,27,125"]))
    trims = {}
    for run in crossing_runs:
        if run.corner not in trims:
            trims[run.corner] = Run("crossing_trim", run.corner, label="trim")
        run.trim = trims[run.corner]
    samples = []
    if "mismatch" in parts:
        samples += [Run("mismatch", corner, samples=SAMPLES, cores=max(1, count // 4)) for corner in MISMATCH_CORNERS]
    if "spread" in parts:
        samples.insert(0, Run("trim_spread", "tt", samples=SAMPLES, cores=max(1, count // 2)))

    # trims first, then the longest runs, so that the short ones fill in at the end
    longest = ["trim_spread", "levels", "mismatch", "charge", "settle"]
    ordered = sorted(crossing_runs + samples,
                     key=lambda run: longest.index(run.bench) if run.bench in longest else len(longest))
    return trims, crossing_runs, samples, list(trims.values()) + ordered


def simulate(runs, count):
    # in the order given, start every run whose trim is done while cores are free; a run
    # that waits for cores holds back those after it, so that a run on several cores starts
    pending = list(runs)
    free = count
    condition = threading.Condition()

    def work(run):
        nonlocal free
        execute(run)
        with condition:
            free += run.cores
            condition.notify()

    with condition:
        while pending:
            for run in list(pending):
                if run.trim is not None and run.trim.returncode is None:
                    continue
                if run.trim is not None and not run.at_code():
                    pending.remove(run)
                    print(f"{run.name}: not started, {run.message}", flush=True)
                    continue
                if run.cores > free:
                    break
                pending.remove(run)
                free -= run.cores
                threading.Thread(target=work, args=(run,)).start()
            if pending:
                condition.wait()
        condition.wait_for(lambda: free == count)


def where_settings(where):
    settings = {}
    for word in where.split():
        name, _, value = word.partition("=")
        if value:
            settings[name] = float(value)
    return settings


def value_text(run, row):
    values = [entry for entry in run.values if entry["row"] == row]
    if not values:
        return "failed" if run.failed() else "no figure"
    text = ", ".join(f"{float(entry['value']):.4g}" for entry in values)
    status = run.status.get(row, "")
    if status.startswith("missed"):
        text += " (missed)"
    elif not status:
        text += " (no verdict)"
    return text


def row_limits(runs):
    # the limit as signoff printed it with the row, for example (at most 3)
    limits = {}
    for run in runs:
        text = (OUT / "logs" / f"{run.name}.log")
        if not text.exists():
            continue
        for line in text.read_text().splitlines():
            match = re.match(r"^row (\S+), [^:]+: \S+ [^(]*\(([^)]*)\)", line)
            if match:
                limits.setdefault(match[1], match[2])
    return limits


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def crossings_section(trims, later):
    corners = crossings()
    runs = {(run.bench, run.corner): run for run in later}
    for corner in corners:
        runs[("trim", corner)] = trims[corner]
    limits = row_limits(list(runs.values()))
    lines = []
    for bench in ["trim"] + BENCHES:
        rows = []
        for corner in corners:
            for entry in runs[(bench, corner)].values:
                if entry["row"] not in rows:
                    rows.append(entry["row"])
        if not rows:
            lines.append([bench, "", *[value_text(runs[(bench, corner)], "") for corner in corners]])
            continue
        for row in rows:
            lines.append([row, limits.get(row, ""), *[value_text(runs[(bench, corner)], row) for corner in corners]])
    failures = [run for run in runs.values() if run.failed()]
    text = [
        "Each crossing runs at the code that the trim procedure finds there at 27 C and 1.8 V "
        "(row crossing_trim_code), given to the decks as the corner parameter trim_code. "
        "The start-up bench runs with the 1 us ramp only. A value marked missed fails its row's limit, "
        "and failed means that the run printed no figure.",
        "",
        table(["Row", "Limit", *corners], lines),
    ]
    if failures:
        text += ["", "Runs that printed no figure:", ""]
        text += [f"- {run.name}: {run.message}" for run in failures]
    return "\n".join(text)


def corner_table(corners):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    locked = tomllib.loads((ROOT / "signoff" / "elvane.limits.toml").read_text())
    table_lines = []
    for corner in config.get("corner", []) + locked.get("corner", []):
        if corner["name"] in corners:
            table_lines.append([corner["name"], corner["process"], f"{corner['vdd']}", f"{corner['temp']}",
                                corner.get("res", "nominal")])
    return table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Res and cap"], table_lines)


def temperature_section(trims, later):
    lines = []
    for corner in PROCESS_CORNERS:
        run = next((run for run in later if run.bench == "fullscale" and run.corner == corner), None)
        code = found_code(trims[corner])
        cells = []
        for temperature in ("-40", "27", "125"):
            entries = [entry for entry in run.values if entry["row"] == "fs_over_temperature"
                       and where_settings(entry["where"]).get("temp") == float(temperature)]
            cells.append(f"{float(entries[0]['value']):+.2f}" if entries else "failed")
        lines.append([corner, "" if code is None else str(code), *cells])
    return "\n".join([
        "Full-scale error in % of 400 uA at 1.8 V, with each process corner at its own locked res and cap "
        "and at the code that the trim procedure finds there at 27 C. The supply is held at 1.8 V at every "
        "temperature, so the columns show temperature alone.",
        "",
        table(["Corner", "Code", "-40 C", "27 C", "125 C"], lines),
    ])


def mismatch_section(first):
    lines = []
    for run in first:
        if run.bench != "mismatch":
            continue
        lines.append([run.corner, value_text(run, "unit_mismatch"), run.status.get("unit_mismatch", run.message)])
    return "\n".join([
        f"The mismatch bench at code 10000, {SAMPLES} fixed-seed samples, Vth mismatch only "
        "because the PDK models no current-factor mismatch. The sign-off row runs it at tt alone.",
        "",
        table(["Corner", "Unit-current sigma (%)", "Verdict (limit at most 0.5)"], lines),
    ])


def spread_section(first):
    run = next(run for run in first if run.bench == "trim_spread")
    samples = {}
    for entry in run.values:
        if "sample" in entry["where"]:
            samples.setdefault(entry["row"], []).append(float(entry["value"]))
    nominal = [entry["value"] for entry in run.values if entry["row"] == "nominal_largest_step"]
    lines = []
    for row, title in (("spread_fs_trimmed", "full-scale error after trim (%)"),
                       ("spread_largest_step", "largest step between neighbouring codes (%)")):
        values = samples.get(row, [])
        if len(values) != SAMPLES:
            lines.append([title, f"{len(values)} of {SAMPLES} samples", "", "", ""])
            continue
        mean, sigma, least, greatest = spread(values)
        lines.append([title, f"{mean:+.3f}", f"{sigma:.3f}", f"{least:+.3f}", f"{greatest:+.3f}"])
    steps = samples.get("spread_largest_step", [])
    text = [
        f"Every one of {SAMPLES} fixed-seed mismatch samples at tt measures full scale at all 32 codes in one "
        "ngspice run, takes the production code from those currents, and reports its trimmed error and its "
        "largest step. A step is given in % of the code-centre current, the mean of codes 15 and 16 (weight 308 "
        "of the unary law), where the nominal step is 4/308 = 1.2987 %. Sigma is the sample deviation.",
        "",
        table(["Figure", "Mean", "Sigma", "Least", "Greatest"], lines),
        "",
    ]
    if len(steps) == SAMPLES:
        over, worst = count_over(steps, STEP_THRESHOLD)
        text.append(f"{over} of {SAMPLES} samples have a largest step over {STEP_THRESHOLD} %"
                    + (f", the worst at {worst:.3f} %." if over else "."))
    else:
        text.append(f"The step count is not given, because {len(steps)} of {SAMPLES} samples printed a step: "
                    f"{run.message or run.status.get('spread_largest_step', '')}.")
    if nominal:
        text.append(f"On nominal devices the largest step is {float(nominal[0]):.3f} %.")
    return "\n".join(text)


def runs_section(runs):
    lines = []
    for run in runs:
        command = "not started" if run.returncode == -1 else "`" + " ".join(run.command()) + "`"
        outcome = run.message if run.failed() else f"exit {run.returncode}"
        lines.append([command, outcome, f"{run.seconds:.0f}", "; ".join(run.printed).replace("|", "/")])
    return "\n".join([
        "Every run with its command, from the project's root. Exit 1 means that a row was missed. "
        "The last column holds every figure that the run printed, as signoff listed it.",
        "",
        table(["Command", "Outcome", "Time (s)", "Printed figures"], lines),
    ])


def provenance(runs):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    tree = commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
    netlists = sorted({entry["netlist"] for run in runs for entry in run.values})
    notes = sorted({run.netlists for run in runs if run.netlists})
    return (f"Run on {datetime.date.today().isoformat()} at commit {tree}, with {version.stdout.strip()}. "
            f"The netlist column of values.csv reads {' and '.join(netlists) or 'nothing'}, and signoff "
            f"printed: {' / '.join(notes) or 'no netlist summary'}.")


def sections(existing):
    found = {}
    title = None
    for line in existing.splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {key: "\n".join(lines).strip() for key, lines in found.items()}


def write(parts, trims, later, first, seconds, count):
    old = sections(RESULTS.read_text()) if RESULTS.exists() else {}
    new = {}
    if "crossings" in parts:
        new["crossings"] = crossings_section(trims, later)
    if "temperature" in parts:
        new["temperature"] = temperature_section(trims, later)
    if "mismatch" in parts:
        new["mismatch"] = mismatch_section(first)
    if "spread" in parts:
        new["spread"] = spread_section(first)
    runs = list(trims.values()) + later + first
    new["runs"] = (provenance(runs) + f" The runs took {seconds / 60:.1f} minutes on {count} cores.\n\n"
                   + runs_section(runs))
    if set(parts) != set(PARTS) and TITLES["runs"] in old:
        new["runs"] = old[TITLES["runs"]] + "\n\n" + new["runs"]

    text = [
        "# Corner sweep",
        "",
        "Generated by `make sweep` and `make trim-spread` (benches/sweep.py) from the values.csv and row verdicts "
        "that `signoff sim` writes for sweep/crossings.toml. Do not edit.",
        "",
        "The crossings are corners of process, supply, temperature and res and cap that the specification's "
        "ranges allow and that the three sign-off corners leave out:",
        "",
        corner_table(crossings()),
    ]
    for part in PARTS + ["runs"]:
        title = TITLES[part]
        body = new.get(part, old.get(title, "Not run yet."))
        text += ["", f"## {title}", "", body]
    RESULTS.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--part", action="append", choices=PARTS, help="the parts to run (default all)")
    parser.add_argument("--cores", type=int, default=os.cpu_count(), help="simulations at once")
    args = parser.parse_args()
    parts = args.part or PARTS

    start = time.monotonic()
    trims, later, first, ordered = plan(parts, args.cores)
    simulate(ordered, args.cores)
    seconds = time.monotonic() - start
    write(parts, trims, later, first, seconds, args.cores)
    print(f"{RESULTS.relative_to(ROOT)} written after {seconds / 60:.1f} minutes")

    runs = list(trims.values()) + later + first
    failed = [run.name for run in runs if run.failed()]
    if failed:
        sys.exit(f"runs that printed no figure: {', '.join(failed)}")


if __name__ == "__main__":
    main()
