import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elvane.inband import read_record

ROOT = Path(__file__).resolve().parents[1]
ELEMENTS = 8
INBAND_SOURCES = ("rtl/shaper.sv", "tb/modulator.sv", "model/elvane_model.sv", "tb/inband_tb.sv")
INDEX_TIES_SOURCES = ("tb/shaper_index_ties.sv", "tb/modulator.sv", "model/elvane_model.sv", "tb/inband_tb.sv")
CODES_SOURCES = ("model/elvane_model.sv", "tb/model_codes_tb.sv")
RUN_SECONDS = 600

# warnings stop the build. the record itself runs in about a second, so the
# model code gets -O1 and the runtime library -O0 to keep the build short
VERILATOR_FLAGS = (
    "--binary",
    "--timing",
    "--timescale",
    "1ns/1ps",
    "-j",
    "1",
    "-MAKEFLAGS",
    "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
)

# the grammar of the model's own reader, so both refuse nan, inf and hex
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
INDEX = re.compile(r"[0-9]+")
ALARMS = {
    "icarus": re.compile(r"^\s*(FATAL|ERROR|WARNING)\b", re.MULTILINE),
    "verilator": re.compile(r"^\s*(\[[^\]]*\]\s*)?%(Fatal|Error|Warning)\b", re.MULTILINE),
}


@dataclass(frozen=True)
class Element:
    current: float
    q_rise: float
    q_fall: float
    b: float


@dataclass(frozen=True)
class Parameters:
    period: float
    load_ohms: float
    elements: tuple


def as_element(element):
    if isinstance(element, Element):
        return element
    return Element(float(element["current"]), float(element["q_rise"]), float(element["q_fall"]), float(element["b"]))


def check_parameters(period, load_ohms, elements):
    elements = tuple(as_element(element) for element in elements)
    if len(elements) != ELEMENTS:
        raise ValueError(f"{len(elements)} elements, exactly {ELEMENTS} are needed")
    values = [period, load_ohms] + [value for element in elements for value in vars(element).values()]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a parameter is not a finite number")
    if period <= 0:
        raise ValueError(f"period {period} s is not positive")
    if load_ohms <= 0:
        raise ValueError(f"load {load_ohms} ohm is not positive")
    for index, element in enumerate(elements):
        if element.current <= 0:
            raise ValueError(f"element {index} current {element.current} A is not positive")
    return Parameters(float(period), float(load_ohms), elements)


def write_parameters(path, period, load_ohms, elements, comments=()):
    parameters = check_parameters(period, load_ohms, elements)
    lines = [f"# {comment}" for comment in comments]
    lines += [f"period_s {parameters.period:.9e}", f"load_ohms {parameters.load_ohms:.9e}"]
    for index, element in enumerate(parameters.elements):
        lines.append(
            f"element {index} {element.current:.9e} {element.q_rise:.9e} {element.q_fall:.9e} {element.b:.9e}"
        )
    Path(path).write_text("\n".join(lines) + "\n")


def number(token, path, line):
    if not NUMBER.fullmatch(token):
        raise ValueError(f"{path} line {line}: {token!r} is not a number")
    return float(token)


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the parameter file {path}: {error}") from error

    period = None
    load_ohms = None
    elements = {}
    for line, content in enumerate(text.splitlines(), 1):
        fields = content.split()
        if not fields or fields[0].startswith("#"):
            continue
        keyword = fields[0]
        if keyword in ("period_s", "load_ohms"):
            if len(fields) != 2:
                raise ValueError(f"{path} line {line}: {keyword} takes one value")
            value = number(fields[1], path, line)
            if keyword == "period_s":
                if period is not None:
                    raise ValueError(f"{path} line {line}: period_s repeated")
                period = value
            else:
                if load_ohms is not None:
                    raise ValueError(f"{path} line {line}: load_ohms repeated")
                load_ohms = value
        elif keyword == "element":
            if len(fields) != 6:
                raise ValueError(f"{path} line {line}: element takes an index and four values")
            if not INDEX.fullmatch(fields[1]) or not 0 <= int(fields[1]) < ELEMENTS:
                raise ValueError(f"{path} line {line}: element index {fields[1]!r} is not 0 to {ELEMENTS - 1}")
            index = int(fields[1])
            if index in elements:
                raise ValueError(f"{path} line {line}: element {index} repeated")
            elements[index] = Element(*(number(token, path, line) for token in fields[2:]))
        else:
            raise ValueError(f"{path} line {line}: unknown keyword {keyword!r}")

    if period is None:
        raise ValueError(f"{path} has no period_s")
    if load_ohms is None:
        raise ValueError(f"{path} has no load_ohms")
    missing = [index for index in range(ELEMENTS) if index not in elements]
    if missing:
        raise ValueError(f"{path} has no element {missing[0]}")
    return check_parameters(period, load_ohms, [elements[index] for index in range(ELEMENTS)])


def static_output(code, elements):
    total = 0.0
    for index, element in enumerate(elements):
        total += (2.0 * ((code >> index) & 1) - 1.0) * element.current
    return total


def model_output(selects, elements, period, load):
    elements = tuple(as_element(element) for element in elements)
    selects = [int(code) for code in selects]
    if any(not 0 <= code <= 255 for code in selects):
        raise ValueError("a select code is not 0 to 255")
    output = np.zeros(len(selects))
    if not selects:
        return output

    # no transition and a static output before the first cycle
    prior_select = selects[0]
    prior_voltage = -load * static_output(selects[0], elements)

    for cycle, code in enumerate(selects):
        total = 0.0
        for index, element in enumerate(elements):
            select = (code >> index) & 1
            before = (prior_select >> index) & 1
            rise = float(select and not before)
            fall = float(before and not select)
            toggle = rise + fall

            steered = (2.0 * select - 1.0) * element.current
            charge = element.q_rise * rise + element.q_fall * fall + element.b * toggle * prior_voltage
            total += steered + charge / period

        output[cycle] = total
        prior_voltage = -load * total
        prior_select = code
    return output


@dataclass(frozen=True)
class Program:
    simulator: str
    top: str
    sources: tuple
    defines: tuple
    command: tuple


def require(tool):
    if shutil.which(tool) is None:
        raise RuntimeError(f"{tool} is not on the PATH")


def icarus_commands(top, folder, defines):
    require("iverilog")
    require("vvp")
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    build = ["iverilog", "-g2012", "-s", top, "-o", str(program)] + [f"-D{define}" for define in defines]
    return program, build, ["vvp", "-n", str(program)]


def verilator_commands(top, folder, defines):
    require("verilator")
    build_folder = folder / f"{top}.verilator"
    shutil.rmtree(build_folder, ignore_errors=True)
    program = build_folder / f"V{top}"
    build = ["verilator", *VERILATOR_FLAGS, "--top-module", top, "-Mdir", str(build_folder)]
    return program, build + [f"-D{define}" for define in defines], [str(program)]


SIMULATORS = {"icarus": icarus_commands, "verilator": verilator_commands}


def build(top, sources, folder, defines=(), simulator="icarus"):
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator {simulator!r} is not one of {', '.join(SIMULATORS)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program, command, runner = SIMULATORS[simulator](top, folder, tuple(defines))

    compile_run = subprocess.run(
        command + [str(ROOT / source) for source in sources],
        capture_output=True,
        text=True,
        timeout=RUN_SECONDS,
        cwd=folder,
    )
    if compile_run.returncode != 0 or not program.is_file():
        raise RuntimeError(f"{command[0]} failed on {top}:\n{compile_run.stdout}{compile_run.stderr}")
    return Program(simulator, top, tuple(sources), tuple(defines), tuple(runner))


def execute(program, folder, plusargs):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(
        list(program.command) + plusargs,
        capture_output=True,
        text=True,
        timeout=RUN_SECONDS,
        cwd=folder,
    )
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise RuntimeError(f"{program.simulator} exited with {run.returncode} on {program.top}:\n{output}")
    # $error and a warning of a file task leave the exit status of vvp at 0
    alarm = ALARMS[program.simulator].search(output)
    if alarm:
        raise RuntimeError(f"{program.simulator} reported a problem on {program.top}:\n{output}")
    return output


def simulate(top, sources, folder, plusargs, defines=(), simulator="icarus"):
    return execute(build(top, sources, folder, defines, simulator), folder, plusargs)


def printed_figure(output, name):
    values = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"the output holds {len(values)} lines of {name}, exactly one is needed")
    if not NUMBER.fullmatch(values[0].strip()):
        raise ValueError(f"{name} {values[0]!r} is not a number")
    return float(values[0])


def build_inband(folder, index_ties=False, simulator="verilator"):
    if index_ties:
        return build("inband_tb", INDEX_TIES_SOURCES, folder, ("SHAPER=shaper_index_ties",), simulator)
    return build("inband_tb", INBAND_SOURCES, folder, (), simulator)


def run_inband(parameters_path, folder, cycles=65536, amplitude=None, index_ties=False, simulator="verilator",
               program=None):
    folder = Path(folder).resolve()
    record = folder / "inband.txt"
    record.unlink(missing_ok=True)
    plusargs = [f"+parameters={Path(parameters_path).resolve()}", f"+record={record}", f"+cycles={int(cycles)}"]
    if amplitude is not None:
        if not 0 < amplitude <= ELEMENTS / 2:
            raise ValueError(f"amplitude {amplitude} is not above 0 and at most {ELEMENTS / 2} levels")
        plusargs.append(f"+amplitude={float(amplitude):.9g}")

    # a program built once can serve many records of its own variant
    sources = INDEX_TIES_SOURCES if index_ties else INBAND_SOURCES
    if program is None:
        program = build_inband(folder, index_ties, simulator)
    elif program.top != "inband_tb" or program.sources != sources or program.simulator != simulator:
        raise ValueError(f"the {program.simulator} program of {program.top} is not the in-band record asked for")
    output = execute(program, folder, plusargs)

    try:
        levels, currents = read_record(record)
        transitions = printed_figure(output, "transitions_per_cycle")
    except ValueError as error:
        raise RuntimeError(f"the in-band run is unusable: {error}") from error
    if levels.size != cycles:
        raise RuntimeError(f"the in-band record holds {levels.size} cycles, {cycles} were run")
    if not 0 <= transitions <= ELEMENTS:
        raise RuntimeError(f"{transitions} transitions a cycle is not 0 to {ELEMENTS}")
    return levels, currents, transitions


def run_codes(parameters_path, folder, codes, hold):
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 255 for code in codes):
        raise ValueError("the codes must be a non-empty list of 0 to 255")
    if int(hold) < 1:
        raise ValueError(f"hold {hold} is not positive")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    code_file = folder / "codes.txt"
    code_file.write_text("".join(f"{code}\n" for code in codes))
    record = folder / "codes_record.txt"
    record.unlink(missing_ok=True)
    simulate(
        "model_codes_tb",
        CODES_SOURCES,
        folder,
        [
            f"+parameters={Path(parameters_path).resolve()}",
            f"+codes={code_file}",
            f"+hold={int(hold)}",
            f"+record={record}",
        ],
    )

    try:
        lines = record.read_text().splitlines()
        rows = [line.split() for line in lines]
        if any(len(row) != 2 for row in rows):
            raise ValueError("a line does not hold exactly a code and a current")
        applied = np.array([int(row[0]) for row in rows])
        currents = np.array([float(row[1]) for row in rows])
    except (OSError, ValueError) as error:
        raise RuntimeError(f"the code record {record} is unusable: {error}") from error
    expected = np.repeat(codes, int(hold))
    if applied.size != expected.size or np.any(applied != expected):
        raise RuntimeError(f"the code record holds {applied.size} cycles that do not follow the {len(codes)} codes")
    if not np.all(np.isfinite(currents)):
        raise RuntimeError("the code record holds a current that is not finite")
    return currents.reshape(len(codes), int(hold))
