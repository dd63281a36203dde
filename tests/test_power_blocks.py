import re

import numpy as np
import pytest

from records import PERIOD, ROOT, clock_wave, figure_lines, run_post, write_wrdata

TIME = np.arange(0, 12 * PERIOD, 5e-12)
BLOCK_CURRENTS = {"reference": 86e-6, "mirror": 75e-6, "drive": 111e-6, "array": 32e-6, "sel": 10e-6, "clock": 17e-6}


def record(output_sum=400e-6):
    ip = output_sum / 2 + 150e-6 * np.sin(2 * np.pi * TIME / (3 * PERIOD))
    columns = {"time": TIME, "clk": clock_wave(TIME), "vdd": np.full(TIME.size, 1.8), "ip": ip, "in": output_sum - ip}
    for block, current in BLOCK_CURRENTS.items():
        # a burst in the first quarter of each cycle on top of the block's mean
        phase = np.mod(TIME, PERIOD)
        columns[f"i_{block}"] = current + np.where(phase < PERIOD / 4, 3 * current, -current)
    return columns


def test_power_by_block(tmp_path):
    write_wrdata(tmp_path / "power_blocks.dat", record())
    result = run_post("elvane.power_blocks_post", tmp_path, {"SIGNOFF_VCM": "0.9"})
    assert result.returncode == 0, result.stderr
    values = figure_lines(result.stdout)
    assert values["cycles"] == 11
    for block, current in BLOCK_CURRENTS.items():
        extra = 0.9 * 400e-6 if block == "array" else 0.0
        assert values[f"{block}_mw"] == pytest.approx(1e3 * (1.8 * current + extra), rel=2e-3)
    assert values["array_outputs_mw"] == pytest.approx(0.36, rel=2e-3)
    expected = 1e3 * (1.8 * sum(BLOCK_CURRENTS.values()) + 0.9 * 400e-6)
    assert values["total_mw"] == pytest.approx(expected, rel=2e-3)


def test_dead_array_gives_no_power(tmp_path):
    write_wrdata(tmp_path / "power_blocks.dat", record(output_sum=0.0))
    result = run_post("elvane.power_blocks_post", tmp_path, {"SIGNOFF_VCM": "0.9"})
    assert result.returncode == 0, result.stderr
    assert "total_mw" not in figure_lines(result.stdout)


def test_missing_record_fails(tmp_path):
    assert run_post("elvane.power_blocks_post", tmp_path, {"SIGNOFF_VCM": "0.9"}).returncode != 0


def instances(lines):
    return {line.split()[0].lower(): line.split()[1:] for line in lines if re.match(r"[xc]\w*\s", line, re.I)}


def test_deck_holds_the_top_level_with_a_supply_a_block():
    text = (ROOT / "circuits" / "elvane.spice").read_text()
    body = re.search(r"(?ms)^\.subckt elvane .*?$(.*?)^\.ends", text)[1].splitlines()
    top = instances(body)
    deck = instances((ROOT / "benches" / "power_blocks.sp").read_text().splitlines())

    supplies = {}
    for name, nodes in top.items():
        assert name in deck, f"{name} of the top level is not in the deck"
        own = deck[name]
        assert len(own) == len(nodes), name
        for mine, theirs in zip(own, nodes):
            if theirs == "vdd":
                assert mine.startswith("vdd_"), f"{name} takes {mine} for vdd"
                supplies.setdefault(mine, set()).add("xbs" if name.startswith("xbs") else name)
            else:
                assert mine == ("0" if theirs == "vss" else theirs), f"{name}: {mine} for {theirs}"
    assert len(supplies) == 6
    assert all(len(users) == 1 for users in supplies.values())
