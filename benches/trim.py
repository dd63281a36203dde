import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvane.spice import figures, run_ngspice  # noqa: E402
from elvane.trim import MID_CODE, trim_search  # noqa: E402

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
vtrimh trimh 0 {{vdd}}
{trims}
xdut vdd 0 vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn elvane

vcmp cmp 0 {{vcm}}
vcmn cmn 0 {{vcm}}
rlp cmp outp 100
rln cmn outn 100
"""

CONTROL = """.control
op
let full_scale = -i(vcmp) - i(vcmn)
print full_scale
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


def deck(code):
    trims = "\n".join(f"rtrim{bit} {'trimh' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in range(5))
    return f"elvane full scale at trim code {code}\n" + circuit(trims) + "\n" + CONTROL


def measure(code):
    log = run_ngspice(deck(code), Path(os.environ["SIGNOFF_DIR"]), f"trim{code:02d}")
    return figures(log)["full_scale"]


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


def main():
    result = trim_search(measure)
    if not report(result):
        return
    print(f"largest_nominal_step_pct = {result.step_pct:.4f}")

    # the msb step, between codes 15 and 16, is the largest of the binary law
    below, above = measure(MID_CODE - 1), measure(MID_CODE)
    print(f"msb_step_pct = {100 * (above - below) / ((above + below) / 2):.4f}")
    listed = table_code(os.environ["SIGNOFF_PROCESS"])
    if listed != result.code:
        raise SystemExit(f"trim code {result.code} found, benches/trim_codes.spice lists {listed}: run make trim-table")


if __name__ == "__main__":
    main()
