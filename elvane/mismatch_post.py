from pathlib import Path

from elvane.mismatch import unit_error_pct
from elvane.post import environment, report
from elvane.spice import figures

# run.log: unit0 to unit7 (A into outp with that element alone steered there)


def main():
    log = (Path(environment("SIGNOFF_DIR")) / "run.log").read_text()
    values = figures(log)
    currents = [values[f"unit{index}"] for index in range(8)]
    report("unit_error_pct", unit_error_pct(currents), "the mean of units 2 to 8 is outside 25% of 50 uA")


if __name__ == "__main__":
    main()
