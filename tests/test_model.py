import re
import shlex
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from elvane import model
from elvane.inband import inband_dbfs, read_record
from elvane.model import (
    CODES_SOURCES,
    Element,
    build_inband,
    model_output,
    printed_figure,
    read_parameters,
    run_codes,
    run_inband,
    simulate,
    write_parameters,
)
from test_inband import modulator_levels

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 12.5e-9
LOAD = 100.0
UNIT = 50e-6
SHORT = 4096
WARM_UP = 1024

# each file with the reason that both readers must give
BAD_FILES = {
    "model_absent.txt": "cannot",
    "model_empty.txt": "no period_s",
    "model_no_element.txt": "no element 5",
    "model_repeated_element.txt": "element 3 repeated",
    "model_index_8.txt": "index '8'",
    "model_garbled_value.txt": "'5.007000000e-O5' is not a number",
    "model_nan_value.txt": "'nan' is not a number",
    "model_hex_value.txt": "'0x1p-47' is not a number",
    "model_zero_period.txt": "period.* is not positive",
    "model_zero_load.txt": "load.* is not positive",
    "model_negative_current.txt": "element 4 current.* is not positive",
    "model_no_load.txt": "no load_ohms",
    "model_repeated_period.txt": "period_s repeated",
    "model_extra_value.txt": "four values",
    "model_unknown_keyword.txt": "unknown keyword 'vcm_v'",
}


def unequal_elements():
    # every element differs, q_rise differs from q_fall, and b is not zero
    return [
        Element(
            UNIT * (1 + 0.004 * (index - 3.5)),
            (0.3 + 0.05 * index) * 1e-15,
            (-0.1 - 0.07 * index) * 1e-15,
            (8.0 + 1.5 * index) * 1e-15,
        )
        for index in range(8)
    ]


def uniform(current=UNIT, q_rise=0.0, q_fall=0.0, b=0.0):
    return [Element(current, q_rise, q_fall, b)] * 8


# one Verilator build serves the tests of the record, since each build takes about 20 s
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build_inband(tmp_path_factory.mktemp("inband_build"))


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    elements = unequal_elements()
    write_parameters(path, PERIOD, LOAD, elements, comments=["round trip"])
    parameters = read_parameters(path)
    assert parameters.period == PERIOD
    assert parameters.load_ohms == LOAD
    for written, read in zip(elements, parameters.elements):
        for name in ("current", "q_rise", "q_fall", "b"):
            assert getattr(read, name) == pytest.approx(getattr(written, name), rel=1e-9)


def test_parameters_take_dicts(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, [{"current": UNIT, "q_rise": 1e-16, "q_fall": -1e-16, "b": 1e-14}] * 8)
    assert read_parameters(path).elements[7] == Element(UNIT, 1e-16, -1e-16, 1e-14)


def test_logic_bench_parameters_are_valid():
    parameters = read_parameters(CASES / "model_parameters.txt")
    assert len(parameters.elements) == 8


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_parameters_fail_in_python(name):
    with pytest.raises(ValueError, match=BAD_FILES[name]):
        read_parameters(CASES / name)


@pytest.mark.parametrize(
    "period, load, elements",
    [
        (PERIOD, LOAD, uniform()[:7]),
        (0.0, LOAD, uniform()),
        (PERIOD, -LOAD, uniform()),
        (PERIOD, LOAD, uniform(current=0.0)),
        (PERIOD, LOAD, uniform(b=float("nan"))),
        (float("inf"), LOAD, uniform()),
    ],
)
def test_bad_parameters_are_not_written(tmp_path, period, load, elements):
    path = tmp_path / "parameters.txt"
    with pytest.raises(ValueError):
        write_parameters(path, period, load, elements)
    assert not path.exists()


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_parameters_fail_in_the_model(tmp_path, name):
    with pytest.raises(RuntimeError, match="FATAL.*elvane_model: .*" + BAD_FILES[name]):
        run_codes(CASES / name, tmp_path, [0, 255], 1)


def test_model_matches_the_equation(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, unequal_elements())
    parameters = read_parameters(path)
    codes = np.random.default_rng(7).integers(0, 256, 600)

    measured = run_codes(path, tmp_path / "run", codes, 1)[:, 0]
    reference = model_output(codes, parameters.elements, parameters.period, parameters.load_ohms)
    tolerance = 1e-12 * 8 * UNIT
    assert np.max(np.abs(measured - reference)) < tolerance

    # the comparison can tell a swapped rise and fall and a wrong sign of b
    swapped = [replace(element, q_rise=element.q_fall, q_fall=element.q_rise) for element in parameters.elements]
    negated = [replace(element, b=-element.b) for element in parameters.elements]
    for wrong in (swapped, negated):
        other = model_output(codes, wrong, parameters.period, parameters.load_ohms)
        assert np.max(np.abs(other - reference)) > 1e3 * tolerance


def test_equation_by_hand():
    # elements 0 and 1 rise into level 2 from level 0, at Vp - Vn = +40 mV
    elements = [Element(UNIT, 0.5e-15, -0.2e-15, 10e-15)] * 8
    output = model_output([0x00, 0x03, 0x03], elements, PERIOD, LOAD)
    static = -8 * UNIT
    level_2 = -4 * UNIT
    charge = 2 * 0.5e-15 + 2 * 10e-15 * (-LOAD * static)
    assert output[0] == pytest.approx(static, rel=1e-12)
    assert output[1] == pytest.approx(level_2 + charge / PERIOD, rel=1e-12)
    assert output[2] == pytest.approx(level_2, rel=1e-12)


def test_settled_codes_are_static(tmp_path):
    path = tmp_path / "parameters.txt"
    elements = unequal_elements()
    write_parameters(path, PERIOD, LOAD, elements)
    parameters = read_parameters(path)
    codes = [(1 << level) - 1 for level in range(9)]

    settled = run_codes(path, tmp_path / "run", codes, 4)[:, -1]
    static = [
        sum((2.0 * ((code >> index) & 1) - 1.0) * element.current for index, element in enumerate(parameters.elements))
        for code in codes
    ]
    assert np.max(np.abs(settled - static)) < 1e-12 * 8 * UNIT


def test_codes_are_read_in_hex_and_decimal(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    record = tmp_path / "record.txt"
    plusargs = [f"+parameters={path}", f"+codes={CASES / 'model_codes.txt'}", "+hold=1", f"+record={record}"]
    simulate("model_codes_tb", CODES_SOURCES, tmp_path, plusargs)
    rows = [line.split() for line in record.read_text().splitlines()]
    assert [int(row[0]) for row in rows] == [255, 15, 3, 0]
    assert [float(row[1]) for row in rows] == pytest.approx([8 * UNIT, 0.0, -4 * UNIT, -8 * UNIT], abs=1e-18)


@pytest.mark.parametrize("name", ["model_codes_over.txt", "model_codes_garbled.txt", "model_absent.txt"])
def test_bad_codes_fail(tmp_path, name):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    plusargs = [f"+parameters={path}", f"+codes={CASES / name}", "+hold=1", f"+record={tmp_path / 'record.txt'}"]
    with pytest.raises(RuntimeError, match="FATAL.*model_codes_tb"):
        simulate("model_codes_tb", CODES_SOURCES, tmp_path, plusargs)


@pytest.mark.parametrize("codes, hold", [([], 1), ([256], 1), ([-1], 1), ([3], 0)])
def test_bad_code_requests_fail(tmp_path, codes, hold):
    with pytest.raises(ValueError):
        run_codes(CASES / "model_parameters.txt", tmp_path, codes, hold)


def test_inband_record_follows_the_modulator(tmp_path, program):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    levels, currents, _ = run_inband(path, tmp_path / "run", SHORT, program=program)

    # the first recorded level is the one the modulator chose at phase WARM_UP - 1
    expected = modulator_levels(WARM_UP + SHORT)[WARM_UP - 1 :][:SHORT]
    assert np.array_equal(levels, expected)
    assert np.max(np.abs(currents - (2 * levels - 8) * UNIT)) < 1e-15
    assert inband_dbfs(levels, currents) < -200


def test_inband_moves_with_b_and_charge(tmp_path, program):
    figures = {}
    cases = {
        "ideal": uniform(),
        "b 10": uniform(b=10e-15),
        "b 40": uniform(b=40e-15),
        "q 0.1": uniform(q_rise=0.05e-15, q_fall=0.05e-15),
        "q 0.4": uniform(q_rise=0.2e-15, q_fall=0.2e-15),
    }
    for name, elements in cases.items():
        folder = tmp_path / name.replace(" ", "_")
        folder.mkdir()
        write_parameters(folder / "parameters.txt", PERIOD, LOAD, elements)
        figures[name] = inband_dbfs(*run_inband(folder / "parameters.txt", folder, SHORT, program=program)[:2])

    assert figures["ideal"] < -200
    assert figures["ideal"] < figures["b 10"] < figures["b 40"]
    assert figures["ideal"] < figures["q 0.1"] < figures["q 0.4"]

    # the error is linear in b and in the common charge
    assert figures["b 40"] - figures["b 10"] == pytest.approx(12.04, abs=0.5)
    assert figures["q 0.4"] - figures["q 0.1"] == pytest.approx(12.04, abs=0.5)


def test_sign_of_b_does_not_hide_error(tmp_path, program):
    figures = []
    for b in (20e-15, -20e-15):
        folder = tmp_path / f"b{b:+.0e}"
        folder.mkdir()
        write_parameters(folder / "parameters.txt", PERIOD, LOAD, uniform(b=b))
        figures.append(inband_dbfs(*run_inband(folder / "parameters.txt", folder, SHORT, program=program)[:2]))
    assert figures[0] == pytest.approx(figures[1], abs=0.5)
    assert min(figures) > -100


def test_zero_cycles_fail(tmp_path, program):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    with pytest.raises(RuntimeError, match="%Fatal: .*cycles=0"):
        run_inband(path, tmp_path / "run", 0, program=program)


def test_error_line_fails_with_a_clean_exit(tmp_path):
    # vvp exits with 0 after $error, so the runner reads the output
    with pytest.raises(RuntimeError, match="ERROR: .*model_error_top"):
        simulate("model_error_top", ["tests/cases/model_error_top.sv"], tmp_path, [])


def test_error_line_fails_in_verilator(tmp_path):
    with pytest.raises(RuntimeError, match="%Error: .*model_error_top"):
        simulate("model_error_top", ["tests/cases/model_error_top.sv"], tmp_path, [], simulator="verilator")


@pytest.mark.parametrize(
    "output",
    [
        "[0] %Error: tb.sv:5: Assertion failed in tb: an error\n",
        "[832026000] %Fatal: tb.sv:6: Assertion failed in tb\n",
        "%Warning: tb.sv:9: a warning of a file task\n",
    ],
)
def test_verilator_alarm_is_read(output):
    assert model.ALARMS["verilator"].search("recorded_cycles = 4096\n" + output)


def test_verilator_warning_stops_the_build(tmp_path):
    with pytest.raises(RuntimeError, match="(?s)verilator failed on model_width_top.*WIDTHTRUNC"):
        simulate("model_width_top", ["tests/cases/model_width_top.sv"], tmp_path, [], simulator="verilator")
    assert simulate("model_width_top", ["tests/cases/model_width_top.sv"], tmp_path, []).startswith("narrow = 15")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    for simulator in ("icarus", "verilator"):
        with pytest.raises(RuntimeError, match="is not on the PATH"):
            run_inband(CASES / "model_parameters.txt", tmp_path / simulator, SHORT, simulator=simulator)


def test_make_builds_with_the_same_flags():
    makefile = (ROOT / "model" / "model.mk").read_text()
    flags = re.search(r"^MODEL_VERILATOR_FLAGS := (.*)$", makefile, re.MULTILINE)
    assert flags and tuple(shlex.split(flags.group(1))) == model.VERILATOR_FLAGS


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(ValueError, match="simulator 'xcelium'"):
        run_inband(CASES / "model_parameters.txt", tmp_path, SHORT, simulator="xcelium")


def test_program_of_another_variant_fails(tmp_path, program):
    with pytest.raises(ValueError, match="not the in-band record"):
        run_inband(CASES / "model_parameters.txt", tmp_path, SHORT, index_ties=True, program=program)
    with pytest.raises(ValueError, match="not the in-band record"):
        run_inband(CASES / "model_parameters.txt", tmp_path, SHORT, simulator="icarus", program=program)


def test_verilator_record_matches_icarus(tmp_path):
    records = {
        (simulator, index_ties): run_inband(
            CASES / "model_parameters.txt",
            tmp_path / f"{simulator}_{index_ties}",
            SHORT,
            index_ties=index_ties,
            simulator=simulator,
        )
        for simulator in ("icarus", "verilator")
        for index_ties in (False, True)
    }

    # the record prints ten significant digits
    for index_ties in (False, True):
        levels, currents, transitions = records["verilator", index_ties]
        icarus_levels, icarus_currents, icarus_transitions = records["icarus", index_ties]
        assert np.array_equal(levels, icarus_levels)
        assert np.all(np.abs(currents - icarus_currents) <= 1e-9 * np.abs(icarus_currents))
        assert transitions == icarus_transitions

    # the tie rules share the levels and differ in current, so the comparison can tell them apart
    currents = records["verilator", False][1]
    other = records["verilator", True][1]
    assert np.any(np.abs(other - currents) > 1e-9 * np.abs(currents))


def test_record_of_the_wrong_length_fails(tmp_path, monkeypatch, program):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    levels, *_ = run_inband(path, tmp_path / "run", 64 * 16, program=program)

    # a record one line short of the cycles run
    monkeypatch.setattr(model, "read_record", lambda record: tuple(column[:-1] for column in read_record(record)))
    with pytest.raises(RuntimeError, match="cycles"):
        run_inband(path, tmp_path / "again", 64 * 16, program=program)
    assert levels.size == 64 * 16


def test_printed_figure_is_read():
    output = "recorded_cycles = 4096\ntransitions_per_cycle = 4.0123\n"
    assert printed_figure(output, "transitions_per_cycle") == 4.0123
    assert printed_figure(output, "recorded_cycles") == 4096


@pytest.mark.parametrize(
    "output",
    [
        "recorded_cycles = 4096\n",
        "transitions_per_cycle = nan\n",
        "transitions_per_cycle = 4.0x\n",
        "transitions_per_cycle = \n",
        "transitions_per_cycle = 4.0\ntransitions_per_cycle = 4.0\n",
    ],
)
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(ValueError):
        printed_figure(output, "transitions_per_cycle")


def test_transitions_match_the_charge(tmp_path, program):
    # 1 fC on every rise and fall and ideal currents otherwise, so the mean
    # excess charge a cycle counts the transitions
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform(q_rise=1e-15, q_fall=1e-15))
    levels, currents, transitions = run_inband(path, tmp_path / "run", SHORT, program=program)
    counted = np.mean((currents - (2 * levels - 8) * UNIT) * PERIOD / 1e-15)
    assert transitions == pytest.approx(counted, abs=1e-3)

    # the transition tie-break holds the count near half the elements
    assert transitions == pytest.approx(4.0, abs=0.25)


def tone_amplitude(levels):
    # least-squares fit at the modulator's tone, whose shaped error lies far above it
    phase = 2 * np.pi * 331 * (np.arange(levels.size) + WARM_UP - 1) / 65536
    design = np.column_stack([np.ones(levels.size), np.sin(phase), np.cos(phase)])
    (_, sine, cosine), *_ = np.linalg.lstsq(design, levels.astype(float), rcond=None)
    return float(np.hypot(sine, cosine))


@pytest.mark.parametrize("amplitude, expected", [(None, 2.0), (1.0, 1.0), (3.0, 3.0)])
def test_amplitude_reaches_the_modulator(tmp_path, program, amplitude, expected):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    levels, *_ = run_inband(path, tmp_path / "run", SHORT, amplitude=amplitude, program=program)
    assert tone_amplitude(levels) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, 4.5])
def test_bad_amplitude_fails(tmp_path, amplitude):
    path = tmp_path / "parameters.txt"
    write_parameters(path, PERIOD, LOAD, uniform())
    with pytest.raises(ValueError):
        run_inband(path, tmp_path / "run", SHORT, amplitude=amplitude)
