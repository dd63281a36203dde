from elvane.post import environment, read_run_file, report
from elvane.power import power_mw
from elvane.waveform import clock_edges, column, window_mean

# power.dat: time (s), clk (V), ivdd (A out of the supply into the DAC), vdd (V),
# ip and in (A into outp and outn, positive sinking); vcm comes from SIGNOFF_VCM


def main():
    vcm = float(environment("SIGNOFF_VCM"))
    record = read_run_file("power.dat")
    time = column(record, "time")
    supply = column(record, "vdd") * column(record, "ivdd")
    output_sum = column(record, "ip") + column(record, "in")
    edges = clock_edges(time, column(record, "clk"), "rise")

    # ivdd written as the source's own branch current comes out negative
    if edges.size >= 2 and window_mean(time, supply, edges[0], edges[-1]) <= 0:
        report("power_mw", None, "the supply delivers no power, check the sign of ivdd")
        return
    report(
        "power_mw",
        power_mw(time, supply + vcm * output_sum, output_sum, edges),
        "output current sum outside 25% of 400 uA",
    )


if __name__ == "__main__":
    main()
