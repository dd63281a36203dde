import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from elvane.spice import figures, run_ngspice  # noqa: E402
from elvane.trim_spread import CODES, step_pct, trimmed  # noqa: E402
from trim import circuit, report  # noqa: E402

CONTROL = """* the pins are switched by alter, so every code sees the same mismatch draw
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
    trims = "\n".join(f"rtrimh{bit} trimh trim{bit} 1g\nrtriml{bit} 0 trim{bit} 1k" for bit in range(5))
    control = CONTROL.format(codes=" ".join(str(code) for code in range(CODES)))
    return "elvane full scale at every trim code\n" + circuit(trims) + "\n" + control


def main():
    log = run_ngspice(deck(), Path(os.environ["SIGNOFF_DIR"]), "codes")
    values = figures(log)
    missing = [code for code in range(CODES) if f"full_scale{code}" not in values]
    if missing:
        raise SystemExit(f"no full scale printed for codes {missing}")
    currents = [values[f"full_scale{code}"] for code in range(CODES)]

    report(trimmed(currents))

    steps = step_pct(currents)
    if steps is None:
        print("largest_step_pct not printed: the curve is off 400 uA at mid code or spans too little")
    else:
        print(f"largest_step_pct = {steps[0]:.4f}")
        print(f"smallest_step_pct = {steps[1]:.4f}")


if __name__ == "__main__":
    main()
