import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from elvane.extract import ELEMENTS, edge_times, element_parameters, select_sources, toggle_codes, toggle_schedule  # noqa: E402
from elvane.post import environment  # noqa: E402
from elvane.spice import figures, run_ngspice  # noqa: E402
from elvane.waveform import read_wrdata  # noqa: E402
from trim import table_code, top_level  # noqa: E402

SELECTS = " ".join(f"sel{bit}" for bit in range(ELEMENTS))

CIRCUIT = """.include {header}
.include {netlist}
{top}
vdd vdd 0 {{vdd}}
vrefs vrefs 0 {{vref}}
rref vrefs vref 1k
{clock}
{selects}
vtrimh trimh 0 {{vdd}}
{trims}
xdut vdd 0 vref clk {selects_pins} trim0 trim1 trim2 trim3 trim4 outp outn elvane
"""

LOADS = """
* loads, 100 ohm to vcm and 1 pf
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100
clp outp 0 1p
cln outn 0 1p
"""

# falling 50 % points on multiples of the period, 100 ps edges
CLOCK = """vclk clks 0 pulse(0 {vdd} 6.2n 0.1n 0.1n 6.15n 12.5n)
rclk clks clk 100"""

# The toggles keep 1e-5, because 3e-5 moved q_rise + q_fall of an element by up to 0.07 fC
# and b by 10 % at ss_cold. klu moved an element by up to 0.03 fC and the mean over the
# elements by 0.006 fC at most, no more than 1e-6 against 1e-5 does, and saves a fifth of
# the time. The held levels are read settled, where 1e-4 gave the level error of 1e-5
# within 1e-6 % of full scale.
TOGGLE_RELTOL = 1e-5
LEVEL_RELTOL = 1e-4

TRANSIENT = """.option reltol={reltol:g} klu
.control
set wr_singlescale
set wr_vecnames
save clk outp outn {selects} vcmp#branch vcmn#branch
tran 50p {stop:.4f}n 0 1n
let ip = -i(vcmp)
let in = -i(vcmn)
wrdata {name}.dat v(clk) ip in v(outp) v(outn) {select_vectors}
.endc
.end
"""


def trims():
    code = table_code(environment("SIGNOFF_PROCESS"))
    return "\n".join(f"rtrim{bit} {'trimh' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in range(5))


def circuit(clock, selects):
    text = CIRCUIT.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                          top=top_level(), clock=clock, selects=selects, trims=trims(), selects_pins=SELECTS)
    return text + LOADS


def dc_deck():
    # clk held low keeps the latches transparent, so each select reaches its switches
    sources = "\n".join(f"vsel{bit} sels{bit} 0 dc 0\nrsel{bit} sels{bit} sel{bit} 100" for bit in range(ELEMENTS))
    vdd = float(environment("SIGNOFF_VDD"))
    control = [".control"]
    for code in toggle_codes():
        for bit in range(ELEMENTS):
            control.append(f"alter vsel{bit} dc = {vdd if code >> bit & 1 else 0.0}")
        control += ["op", f"let ip{code} = -i(vcmp)", f"let in{code} = -i(vcmn)", f"print ip{code} in{code}"]
    control += [".endc", ".end"]
    return "elvane levels at dc\n" + circuit("rclk 0 clk 100", sources) + "\n".join(control) + "\n"


def transient_control(schedule, name, reltol=TOGGLE_RELTOL):
    _, stop = edge_times(schedule)
    return TRANSIENT.format(
        reltol=reltol,
        selects=SELECTS,
        stop=stop * 1e9 + 0.5,
        name=name,
        select_vectors=" ".join(f"v(sel{bit})" for bit in range(ELEMENTS)),
    )


def transient_deck(title, schedule, name, reltol):
    return f"{title}\n" + circuit(CLOCK, select_sources(schedule)) + transient_control(schedule, name, reltol)


def run_record(folder, title, schedule, name, reltol=TOGGLE_RELTOL):
    run_ngspice(transient_deck(title, schedule, name, reltol), folder, name)
    return read_wrdata(Path(folder) / f"{name}.dat")


def dc_levels(folder):
    values = figures(run_ngspice(dc_deck(), folder, "currents"))
    return {code: (values[f"ip{code}"], values[f"in{code}"]) for code in toggle_codes()}


def extract(folder):
    # levels at dc, then each element pulsed against all others at outn and at outp
    dc = dc_levels(folder)
    record = run_record(folder, "elvane element toggles", toggle_schedule(), "toggles")
    return element_parameters(record, dc)


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "extraction")
    folder.mkdir(parents=True, exist_ok=True)
    return folder
