from elvane.post import read_run_file, report
from elvane.settling import settle_figure
from elvane.waveform import column

SWITCH_NODES = [f"x{index}" for index in range(8)]

# settle.dat: time (s), clk (V), ip and in (A into outp and outn, positive sinking),
# x0 to x7 (V on the switch node of each unit)


def main():
    record = read_run_file("settle.dat")
    settle = settle_figure(record)
    report(
        "settle_ns",
        settle,
        "no full-scale step up and back, a step outside 25% of 800 uA, or no 1% settling before the next step",
    )
    if settle is not None:
        print(f"x_min_v = {min(column(record, name).min() for name in SWITCH_NODES):.4f}")


if __name__ == "__main__":
    main()
