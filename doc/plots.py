import argparse
import re
import sys
import warnings
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvane import inband  # noqa: E402
from elvane.inband import inband_dbfs  # noqa: E402
from elvane.linearity import level_pairs  # noqa: E402
from elvane.noise import BAND_HIGH, read_spectrum  # noqa: E402
from elvane.settling import step_edges  # noqa: E402
from elvane.waveform import column, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SAMPLE_RATE = 80e6
RECORD_NAMES = ("record.txt", "inband.txt")
SIZE = (6.4, 4.0)
DPI = 100


class MissingInput(Exception):
    pass


def source(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    print(f"  source: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path


def save(figure, name, out):
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.png"
    figure.tight_layout()
    # no software tag, so a rerun on the same data gives the same file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"  wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# full-scale step


def plot_settle(args):
    figure, axis = plt.subplots(figsize=SIZE)
    edges = set()
    for corner in CORNERS:
        record = read_wrdata(source(args.spec / "settle" / corner / "settle.dat"))
        time = column(record, "time")
        current = column(record, "ip") - column(record, "in")
        steps = step_edges(time, current, column(record, "clk"))
        if steps is None:
            raise ValueError(f"{corner}: no full-scale step up and back in settle.dat")
        edges.update(round(edge, 12) for edge in steps)
        axis.plot(1e9 * time, 1e6 * current, color=COLOURS[corner], lw=1, label=corner)
    for edge in edges:
        axis.axvline(1e9 * edge, color="grey", ls=":", lw=0.8)
    axis.set_xlabel("time (ns); dotted: falling clk edges")
    axis.set_ylabel("Ip - In (uA)")
    axis.set_title("Full-scale step, sel 0x00 to 0xff and back, extracted array")
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "settle", args.out)


# nine levels


def plot_levels(args):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        levels, currents = level_pairs(read_wrdata(source(args.spec / "levels" / corner / "levels.dat")))
        step, offset = np.polyfit(levels.astype(float), currents, 1)
        error = 100 * (currents - (offset + step * levels)) / (4 * step)
        shift = {"tt": 0.0, "ss_cold": -0.12, "ff_hot": 0.12}[corner]
        top.plot(levels + shift, 1e6 * currents, "o", ms=3, color=COLOURS[corner], label=corner)
        bottom.plot(levels + shift, error, "o", ms=3, color=COLOURS[corner])
    top.set_ylabel("Ip - In (uA)")
    top.set_title("Nine levels through the shaper, extracted array")
    top.legend(fontsize=8)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("level")
    bottom.set_xticks(range(9))
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "levels", args.out)


# in-band error of the model


def read_record(path):
    levels, current = inband.read_record(path)
    if np.unique(levels).size < 2:
        raise ValueError(f"{path}: fewer than two distinct levels")
    return levels, current


def error_spectrum(levels, current, sample_rate=SAMPLE_RATE):
    """Hann-windowed spectrum of y - (a + g v) in dBFS per bin."""
    levels = np.asarray(levels, dtype=float)
    offset, gain = inband.fit_levels(levels, current)
    error = current - (offset + gain * levels)
    count = error.size

    window = inband.hann(count)
    spectrum = np.abs(np.fft.rfft(error * window))
    frequency = np.arange(spectrum.size) * sample_rate / count

    # a full-scale sine has an amplitude of 4 levels
    full_scale = 4 * abs(gain)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        per_bin = 20 * np.log10(spectrum / (full_scale * window.sum() / 2))
    return frequency, per_bin


def run_name(path):
    return path.parent.name.replace("_sample_", " sample ")


def inband_records(args):
    if args.inband_record:
        return [source(args.inband_record)]
    runs = []
    for folder in sorted((args.spec / "inband").glob("*_sample_*")):
        record = next((folder / name for name in RECORD_NAMES if (folder / name).is_file()), None)
        if record is None:
            continue
        figure_dbfs = inband_dbfs(*read_record(record))
        if figure_dbfs is None:
            raise ValueError(f"{record}: the in-band measurement refuses this record")
        runs.append((figure_dbfs, record))
    if not runs:
        raise MissingInput(f"no run folder under {args.spec / 'inband'} holds {' or '.join(RECORD_NAMES)}")

    # the worst run, and beside it the worst run at tt
    worst = max(runs, key=lambda run: run[0])
    chosen = [worst]
    typical = [run for run in runs if run[1].parent.name.startswith("tt_")]
    if typical and max(typical, key=lambda run: run[0]) is not worst:
        chosen.append(max(typical, key=lambda run: run[0]))
    return [source(record) for _, record in chosen]


def plot_inband(args):
    paths = inband_records(args)

    figure, axis = plt.subplots(figsize=SIZE)
    for order, (path, colour) in enumerate(zip(paths, ("tab:red", "tab:blue"))):
        levels, current = read_record(path)
        frequency, per_bin = error_spectrum(levels, current)
        figure_dbfs = inband_dbfs(levels, current)
        label = run_name(path) if figure_dbfs is None else f"{run_name(path)}, {figure_dbfs:.1f} dBFS in band"
        axis.semilogx(frequency[1:] / 1e6, per_bin[1:], lw=0.5, color=colour, alpha=0.8, label=label, zorder=3 - order)
    axis.axvspan(frequency[2] / 1e6, BAND_HIGH / 1e6, color="tab:orange", alpha=0.15, label="fs/64 band")
    axis.axvline(BAND_HIGH / 1e6, color="tab:orange", lw=1)
    axis.set_xlim(frequency[1] / 1e6, frequency[-1] / 1e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("error (dBFS per bin)")
    axis.set_title("Error from the fitted line, model, Hann window")
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3, which="both")
    save(figure, "inband", args.out)


# full scale over temperature


def sweep_temperatures(path):
    text = Path(path).read_text()
    section = text.split("## Full scale over temperature", 1)
    if len(section) < 2:
        raise ValueError(f"{path}: no section 'Full scale over temperature'")
    rows = [line for line in section[1].split("\n## ", 1)[0].splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    temperatures = [float(re.match(r"(-?\d+) C", cell)[1]) for cell in header[2:]]
    table = {}
    for line in rows[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = (int(cells[1]), [float(cell) for cell in cells[2:]])
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise ValueError(f"{path}: no row for {missing}")
    return temperatures, table


def plot_temperature(args):
    temperatures, table = sweep_temperatures(source(ROOT / "sweep" / "results.md"))
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        code, errors = table[corner]
        axis.plot(temperatures, errors, "o-", color=COLOURS[corner], label=f"{corner}, code {code}")
    axis.axhline(0, color="grey", lw=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("full-scale error (% of 400 uA)")
    axis.set_title("Full scale over temperature at the 27 C trim code, 1.8 V")
    axis.set_xticks(temperatures)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "temperature", args.out)


# trim curve


def read_trim_curve(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["code", "full_scale_a"]:
        raise ValueError(f"{path}: header must be 'code full_scale_a'")
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if data.shape != (32, 2) or not np.array_equal(data[:, 0], np.arange(32)):
        raise ValueError(f"{path}: codes 0 to 31 are needed, one a line")
    return data[:, 0].astype(int), data[:, 1]


def plot_trim(args):
    codes, full_scale = read_trim_curve(source(args.build / "trim_curve.txt"))
    # steps in % of the code-centre current, the mean of codes 15 and 16
    nominal = (full_scale[15] + full_scale[16]) / 2
    steps = 100 * np.diff(full_scale) / nominal

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(codes, 1e6 * full_scale, "o-", ms=3, color="tab:blue")
    top.axhline(400, color="grey", lw=0.8)
    top.set_ylabel("full scale (uA)")
    top.set_title("Trim curve, tt, 27 C, 1.8 V, extracted array")
    bottom.bar(codes[1:] - 0.5, steps, width=0.6, color="tab:blue")
    bottom.axhline(1.3, color="tab:red", lw=0.8, label="1.3 %")
    bottom.set_ylim(1.2, max(1.38, steps.max() + 0.05))
    bottom.set_ylabel("step (%)")
    bottom.set_xlabel("trim code")
    bottom.legend(fontsize=8, loc="upper left")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "trim", args.out)


# output noise


def plot_noise(args):
    figure, axis = plt.subplots(figsize=SIZE)
    for level, style in ((4, "--"), (8, "-")):
        path = source(args.build / "noise" / "spec" / "noise" / "tt" / f"noise{level}.dat")
        frequency, density = read_spectrum(path)
        axis.loglog(frequency, 1e12 * density, style, color="tab:blue", lw=1, label=f"level {level}")
    axis.axvline(BAND_HIGH, color="tab:orange", lw=1, label="fs/64")
    axis.set_xlim(1, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Ip - In noise (pA/rtHz)")
    axis.set_title("Output noise, static circuit, clk low, tt, extracted array")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise", args.out)


PLOTS = {
    "settle": plot_settle,
    "levels": plot_levels,
    "inband": plot_inband,
    "temperature": plot_temperature,
    "trim": plot_trim,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet, from the runs' outputs")
    parser.add_argument("--only", help=f"plots to make, with commas between them: {', '.join(PLOTS)}")
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/elvane/spec", help="the sign-off run's spec folder")
    parser.add_argument("--build", type=Path, default=ROOT / "build/datasheet", help="the datasheet's own runs")
    parser.add_argument("--inband-record", type=Path, help="one model record, in place of the worst run and the worst tt run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args(argv)

    chosen = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown}; there are {', '.join(PLOTS)}")

    failed = []
    for name in chosen:
        print(f"{name}:")
        try:
            PLOTS[name](args)
        except (MissingInput, ValueError, KeyError) as error:
            print(f"  failed: {error}")
            failed.append(name)
    if failed:
        print(f"no plot made for {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
