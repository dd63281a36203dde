from elvane.charge import charge_figures
from elvane.post import read_run_file, report

# charge.dat: time (s), clk (V), ip and in (A into outp and outn, positive sinking),
# outp and outn (V), sel0 to sel7 (V on the select pins)


def main():
    figures = charge_figures(read_run_file("charge.dat"))
    reason = "a swap changed the level, or a level current is outside 25% of (2v - 8) x 50 uA"
    if figures is None:
        report("q_sum_fc", None, reason)
        report("b_fc_per_v", None, reason)
        return

    for level in figures["levels"]:
        name = f"level{level['level']}"
        print(f"{name}_swaps = {level['swaps']}")
        print(f"{name}_current_ua = {level['current'] * 1e6:.4f}")
        print(f"{name}_vp_vn_v = {level['differential']:.6f}")
        print(f"{name}_q_fc = {level['charge_per_element'] * 1e15:.5f}")
    report("q_sum_fc", figures["q_sum_fc"], reason)
    report("b_fc_per_v", figures["b_fc_per_v"], reason)


if __name__ == "__main__":
    main()
