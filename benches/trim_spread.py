import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from elvane.spice import figures, run_ngspice  # noqa: E402
from elvane.trim_spread import CODES, step_pct, trimmed  # noqa: E402
from trim import top_level  # noqa: E402

DECK = """elvane full scale at every trim code
.include {header}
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

* the pins are switched by alter, so every code sees the same mismatch draw
.control
foreach code {codes}
  foreach bit 0 1 2 3 4
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    if level > 0.5
      alter rtrimh{{$bit}} = 1k
      alter rtriml{{$bit}} = 1g
    else
      alter rtrimh{{$bit}} = 1g
      alter rtriml{{$bit}} = 1k
    end
  end
  op
  let full_scale{{$code}} = -i(vcmp) - i(vcmn)
  print full_scale{{$code}}
end
.endc
.end
"""


def deck():
    selects = "\n".join(f"rsel{i} {'selh' if i < 4 else '0'} sel{i} 100" for i in range(8))
    trims = "\n".join(f"rtrimh{bit} trimh trim{bit} 1g\nrtriml{bit} 0 trim{bit} 1k" for bit in range(5))
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       top=top_level(), selects=selects, trims=trims,
                       codes=" ".join(str(code) for code in range(CODES)))


def main():
    log = run_ngspice(deck(), Path(os.environ["SIGNOFF_DIR"]), "codes")
    values = figures(log)
    missing = [code for code in range(CODES) if f"full_scale{code}" not in values]
    if missing:
        raise SystemExit(f"no full scale printed for codes {missing}")
    currents = [values[f"full_scale{code}"] for code in range(CODES)]

    result = trimmed(currents)
    if result is None:
        print("trim: no value, the measured currents are not a working trim curve")
    else:
        print(f"trim_code = {result.code}")
        print(f"fs_trimmed_error_pct = {result.trimmed_error_pct:.4f}")
        print(f"fs_untrimmed_error_pct = {result.untrimmed_error_pct:.4f}")

    steps = step_pct(currents)
    if steps is None:
        print("largest_step_pct not printed: the curve is off 400 uA at mid code or spans too little")
    else:
        print(f"largest_step_pct = {steps[0]:.4f}")
        print(f"smallest_step_pct = {steps[1]:.4f}")


if __name__ == "__main__":
    main()
