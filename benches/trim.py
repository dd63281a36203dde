import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvane.spice import figures, run_ngspice  # noqa: E402
from elvane.trim import CODES, TRIM_BITS  # noqa: E402
from elvane.trim_spread import curve_fault, curve_figures, logged_curve, trimmed  # noqa: E402

CIRCUIT = """.include {header}
.include {netlist}
{top}
vdd vdd 0 {{vdd}}
vrefs vrefs 0 {{vref}}
rref vrefs vref 1k

* clock held low, so the latches are transparent, and level 4 on the selects
rclk 0 clk 100
vselh selh 0 {{vdd}}
{selects}
{trims}
xdut vdd 0 vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn elvane

vcmp cmp 0 {{vcm}}
vcmn cmn 0 {{vcm}}
rlp cmp outp 100
rln cmn outn 100
"""

# One dc sweep of a code source visits every code, each point starting from the
# last, which is several times faster than an operating point a code. The pin
# drivers decode the code, so every code sees the same mismatch draw.
CURVE_CONTROL = """.control
dc vcode 0 {last} 1
let full_scale = -i(vcmp) - i(vcmn)
foreach code {codes}
  let full_scale{{$code}} = full_scale[$code]
  print full_scale{{$code}}
end
.endc
.end
"""


def top_level():
    # the listed cells come from the sign-off netlist, so only the top level is taken from its file
    text = (ROOT / "circuits" / "elvane.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not re.match(r"\s*\.include", line, re.I))


def circuit(trims):
    selects = "\n".join(f"rsel{i} {'selh' if i < 4 else '0'} sel{i} 100" for i in range(8))
    return CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                          top=top_level(), selects=selects, trims=trims)


def curve_deck():
    drivers = ["vcode code 0 0"]
    for bit in range(TRIM_BITS):
        level = f"floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)})"
        drivers.append(f"btrim{bit} trimv{bit} 0 v = {{vdd}} * ({level})")
        drivers.append(f"rtrim{bit} trimv{bit} trim{bit} 1k")
    control = CURVE_CONTROL.format(last=CODES - 1, codes=" ".join(str(code) for code in range(CODES)))
    return "elvane full scale at every trim code\n" + circuit("\n".join(drivers)) + "\n" + control


def measure_curve():
    log = run_ngspice(curve_deck(), Path(os.environ["SIGNOFF_DIR"]), "codes")
    try:
        return logged_curve(figures(log))
    except ValueError as error:
        raise SystemExit(str(error))


def table_code(process):
    # the other benches run at these codes, so a stale table fails here
    text = (ROOT / "benches" / "trim_codes.spice").read_text()
    match = re.search(rf"(?m)^\.param trim_code_{process}=(\d+)\s*$", text)
    if not match:
        raise SystemExit(f"benches/trim_codes.spice has no code for process {process}")
    return int(match[1])


def report(result):
    if result is None:
        print("trim: no value, the measured currents are not a working trim curve")
        return False
    print(f"trim_code = {result.code}")
    print(f"fs_trimmed_error_pct = {result.trimmed_error_pct:.4f}")
    print(f"fs_untrimmed_error_pct = {result.untrimmed_error_pct:.4f}")
    return True


def report_curve(currents):
    curve = curve_figures(currents)
    if curve is None:
        print(f"trim curve: no step or span figure, because {curve_fault(currents)}")
        return
    print(f"max_step_pct = {curve.max_step_pct:.4f}")
    print(f"min_step_pct = {curve.min_step_pct:.4f}")
    print(f"span_low_pct = {curve.span_low_pct:.4f}")
    print(f"span_high_pct = {curve.span_high_pct:.4f}")


def main():
    # the production search reads its codes from the measured curve
    currents = measure_curve()
    result = trimmed(currents)
    if report(result):
        print(f"largest_nominal_step_pct = {result.step_pct:.4f}")
    report_curve(currents)

    if result is None:
        return
    listed = table_code(os.environ["SIGNOFF_PROCESS"])
    if listed != result.code:
        raise SystemExit(f"trim code {result.code} found, benches/trim_codes.spice lists {listed}: run make trim-table")


if __name__ == "__main__":
    main()
