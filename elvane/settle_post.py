from elvane.post import read_run_file, report
from elvane.settling import settle_figure

# settle.dat: time (s), clk (V), ip and in (A into outp and outn, positive sinking)


def main():
    record = read_run_file("settle.dat")
    report(
        "settle_ns",
        settle_figure(record),
        "no full-scale step up and back, a step outside 25% of 800 uA, or no 1% settling before the next step",
    )


if __name__ == "__main__":
    main()
