import numpy as np

from elvane.linearity import inl_pct, level_pairs
from elvane.post import read_run_file, report

LEVELS = np.arange(9)

# levels.dat: time (s), clk (V), ip and in (A into outp and outn, positive sinking),
# l0 to l3 (V on the level pins, bit 0 first)


def main():
    record = read_run_file("levels.dat")
    levels, currents = level_pairs(record)
    if np.any(levels > LEVELS[-1]):
        raise ValueError(f"level pins carry code {levels.max()}, above {LEVELS[-1]}")
    missing = np.setdiff1d(LEVELS, levels)
    if missing.size:
        raise ValueError(f"levels {missing.tolist()} never applied")
    report(
        "inl_pct",
        inl_pct(levels, currents),
        "fitted step outside 25% of 100 uA or the level currents do not rise with level",
    )


if __name__ == "__main__":
    main()
