from elvane.post import environment, read_run_file, report
from elvane.power import power_mw
from elvane.waveform import clock_edges, column

# power_blocks.dat: time (s), clk (V), vdd (V), ip and in (A into outp and outn,
# positive sinking), and i_<block> (A out of each block's own supply into it);
# vcm comes from SIGNOFF_VCM

BLOCKS = ("reference", "mirror", "drive", "array", "sel", "clock")


def block_powers(record, vcm):
    time = column(record, "time")
    vdd = column(record, "vdd")
    output_sum = column(record, "ip") + column(record, "in")
    edges = clock_edges(time, column(record, "clk"), "rise")

    powers = {}
    for block in BLOCKS:
        supply = vdd * column(record, f"i_{block}")
        # the array's power includes what its outputs take from vcm, as the power bench counts it
        if block == "array":
            supply = supply + vcm * output_sum
        powers[block] = power_mw(time, supply, output_sum, edges)
        if block == "array":
            powers["array_outputs"] = power_mw(time, vcm * output_sum, output_sum, edges)
    if any(value is None for value in powers.values()):
        return None, edges.size - 1
    powers["total"] = sum(powers[block] for block in BLOCKS)
    return powers, edges.size - 1


def main():
    record = read_run_file("power_blocks.dat")
    powers, cycles = block_powers(record, float(environment("SIGNOFF_VCM")))
    print(f"cycles = {cycles}")
    if powers is None:
        report("total_mw", None, "output current sum outside 25% of 400 uA")
        return
    if powers["total"] <= 0:
        report("total_mw", None, "the supplies deliver no power, check the sign of the supply currents")
        return
    for name, value in powers.items():
        print(f"{name}_mw = {value:.6g}")


if __name__ == "__main__":
    main()
