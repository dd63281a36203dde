import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim import measure_curve, report, report_curve, trimmed  # noqa: E402


# the production procedure of benches/trim.py without its check against
# benches/trim_codes.spice, because a crossing's code is the one found here
def main():
    currents = measure_curve()
    report(trimmed(currents))
    report_curve(currents)


if __name__ == "__main__":
    main()
