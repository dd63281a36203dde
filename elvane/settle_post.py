from elvane.post import read_run_file, report
from elvane.saturation import least_margins, worst_dip
from elvane.settling import settle_figure
from elvane.waveform import clock_edges, column

SWITCH_NODES = [f"x{index}" for index in range(8)]

# settle.dat: time (s), clk (V), ip and in (A into outp and outn, positive sinking), vhi (V),
# and per unit i: x<i> (V on its switch node), p_current<i> and n_current<i> (A, drain current
# of its switches), cascode_margin<i>, p_margin<i> and n_margin<i> (V, vds - vdsat of its
# cascode and switches)


def main():
    record = read_run_file("settle.dat")
    settle = settle_figure(record)
    report(
        "settle_ns",
        settle,
        "no full-scale step up and back, a step outside 25% of 800 uA, or no 1% settling before the next step",
    )
    if settle is None:
        return
    cascode, switch = least_margins(record)
    dip = worst_dip(record, clock_edges(column(record, "time"), column(record, "clk"), "fall"))
    print(f"x_min_v = {min(column(record, name).min() for name in SWITCH_NODES):.4f}")
    print(f"x_max_v = {max(column(record, name).max() for name in SWITCH_NODES):.4f}")
    print(f"x_dip_v = {dip:.4f}")
    print(f"cascode_margin_v = {cascode:.4f}")
    print(f"switch_margin_v = {switch:.4f}")
    print(f"vhi_min_v = {column(record, 'vhi').min():.4f}")


if __name__ == "__main__":
    main()
