import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from elvane.trim_spread import trimmed  # noqa: E402
from trim import measure_curve, report, report_curve  # noqa: E402


def main():
    currents = measure_curve()
    report(trimmed(currents))
    report_curve(currents)


if __name__ == "__main__":
    main()
