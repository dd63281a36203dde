import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from extraction import CLOCK, LOADS, transient_control  # noqa: E402

from elvane.extract import ELEMENTS, edge_times, element_parameters, select_sources, toggle_codes, toggle_schedule  # noqa: E402
from elvane.spice import run_ngspice  # noqa: E402
from elvane.waveform import read_wrdata  # noqa: E402

CURRENTS = 50e-6 * (1 + 0.004 * (np.arange(ELEMENTS) - 3.5))
TOLERANCE = 0.02e-15

# each element moves 300 ps after the falling clk edge in a 60 ps ramp, through a 150 ps filter
DELAY = 300e-12
RAMP = 60e-12
SHAPE_TAU = 150e-12
LOAD_TAU = 100e-12


def spice_options():
    options = tomllib.loads((ROOT / "signoff" / "elvane.toml").read_text())["spice"]["options"]
    return f".option {options}"


def lag():
    # time from the edge to an ideal step of the same charge, through both filters
    return DELAY + RAMP / 2 + SHAPE_TAU + LOAD_TAU


def element_share(schedule, element, skew):
    # fraction of the element's current at outp, its rises held back by its own skew
    edges, stop = edge_times(schedule)
    state = schedule[0][0] >> element & 1
    times, values = [0.0], [float(state)]
    for edge, (code, _) in zip(edges, schedule[1:]):
        new = code >> element & 1
        if new == state:
            continue
        start = edge + DELAY + (skew if new else 0.0)
        times += [start, start + RAMP]
        values += [float(state), float(new)]
        state = new
    times.append(stop + 1e-9)
    values.append(float(state))
    return np.array(times), np.array(values)


def pwl(times, values):
    return " ".join(f"{time * 1e9:.6f}n {value:.9e}" for time, value in zip(times, values))


def null_deck(schedule, skews):
    shares = [element_share(schedule, element, skews[element]) for element in range(ELEMENTS)]
    times = np.unique(np.concatenate([share[0] for share in shares]))
    # each current is a pwl voltage through the filter and a transconductance, at 1 V a
    # milliampere so that vntol does not limit the filter's accuracy
    outp = 1e3 * sum(CURRENTS[element] * np.interp(times, *shares[element]) for element in range(ELEMENTS))
    outn = 1e3 * CURRENTS.sum() - outp
    return "\n".join(
        [
            "ideal element steps through the extraction's loads and transient",
            ".param vdd=1.8 vcm=0.9",
            spice_options(),
            CLOCK,
            select_sources(schedule),
            f"vsharep sharep 0 pwl({pwl(times, outp)})",
            f"vsharen sharen 0 pwl({pwl(times, outn)})",
            f"rshapep sharep shapep 1k\ncshapep shapep 0 {SHAPE_TAU / 1e3:.6g}",
            f"rshapen sharen shapen 1k\ncshapen shapen 0 {SHAPE_TAU / 1e3:.6g}",
            "gsinkp outp 0 shapep 0 1m",
            "gsinkn outn 0 shapen 0 1m",
            LOADS,
            transient_control(schedule, "null"),
        ]
    )


def dc_levels():
    levels = {}
    for code in toggle_codes():
        ip = sum(CURRENTS[element] for element in range(ELEMENTS) if code >> element & 1)
        levels[code] = (ip, CURRENTS.sum() - ip)
    return levels


def extracted(folder, skews):
    schedule = toggle_schedule()
    run_ngspice(null_deck(schedule, skews), folder, "null")
    record = read_wrdata(Path(folder) / "null.dat")
    elements = element_parameters(record, dc_levels())
    assert elements is not None
    return elements


def test_symmetric_edges_sum_to_zero(tmp_path):
    elements = extracted(tmp_path, np.zeros(ELEMENTS))
    for index, element in enumerate(elements):
        assert abs(element["q_rise"] + element["q_fall"]) < TOLERANCE
        assert element["q_rise"] == pytest.approx(-2 * CURRENTS[index] * lag(), abs=0.5e-15)
        assert element["q_fall"] == pytest.approx(2 * CURRENTS[index] * lag(), abs=0.5e-15)
        assert abs(element["b"]) < 0.5e-15


def test_late_rises_read_their_charge(tmp_path):
    # every element late by its own skew, and all eight late together at the turn
    skews = 1e-12 * (0.5 + 0.5 * np.arange(ELEMENTS))
    elements = extracted(tmp_path, skews)
    for index, element in enumerate(elements):
        known = -2 * CURRENTS[index] * skews[index]
        assert element["q_rise"] + element["q_fall"] == pytest.approx(known, abs=TOLERANCE)
        assert element["q_rise"] == pytest.approx(-2 * CURRENTS[index] * (lag() + skews[index]), abs=0.5e-15)
