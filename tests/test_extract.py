import numpy as np
import pytest

from elvane.extract import (
    ELEMENTS,
    PERIOD,
    SELECT_DELAY,
    edge_times,
    element_parameters,
    level_schedule,
    select_sources,
    settled_levels,
    toggle_codes,
    toggle_schedule,
)

HIGH = 1.8
STEP = 5e-12
CURRENTS = 50e-6 * (1 + 0.004 * (np.arange(ELEMENTS) - 3.5))
DELAY = 0.4e-9
SETTLE = 0.15e-9
LOAD = 100.0


def code_at(schedule, times):
    edges, _ = edge_times(schedule)
    index = np.searchsorted(edges, times, side="right")
    codes = np.array([code for code, _ in schedule])
    return codes[index]


def synthetic(schedule, q_rise, q_fall, b, currents=CURRENTS, scale=1.0, departure=None):
    # ideal element steps a fixed delay after each falling clk edge, settling exponentially,
    # with a short pulse of known charge on every edge
    edges, stop = edge_times(schedule)
    time = np.arange(0.0, stop + 1e-9, STEP)
    # high from PERIOD / 2 to PERIOD, signed distance to the nearer edge through 50 ps ramps
    phase = np.mod(time - PERIOD / 2, PERIOD)
    distance = np.where(phase <= PERIOD / 2, np.minimum(phase, PERIOD / 2 - phase),
                        np.maximum(PERIOD / 2 - phase, phase - PERIOD))
    clk = HIGH * np.clip(distance / 50e-12 + 0.5, 0, 1)

    codes = [code for code, _ in schedule]
    total = currents.sum()
    current = np.full(time.shape, sum((2 * (codes[0] >> i & 1) - 1) * currents[i] for i in range(ELEMENTS)))
    pulse_width = 0.1e-9
    for edge, before, after in zip(edges, codes[:-1], codes[1:]):
        # Vp - Vn over the cycle before the edge, charges included, as the model takes it
        previous = (time >= edge - PERIOD) & (time <= edge)
        differential = -LOAD * np.trapezoid(current[previous], time[previous]) / PERIOD
        late = time - edge - DELAY
        for element in range(ELEMENTS):
            was, now = before >> element & 1, after >> element & 1
            if was == now:
                continue
            sign = 1 if now else -1
            current += sign * 2 * currents[element] * (1 - np.exp(-np.clip(late, 0, None) / SETTLE))

            # the delayed step carries -2 I (delay + settle) on a rise, and the pulse the rest
            extra = (q_rise[element] if now else q_fall[element]) + b[element] * differential
            extra += sign * 2 * currents[element] * (DELAY + SETTLE)
            centre = edge + DELAY + 1e-9
            current += extra * np.exp(-0.5 * ((time - centre) / pulse_width) ** 2) / (pulse_width * np.sqrt(2 * np.pi))

    # a slow departure from the dc levels, as a share of the level in force
    if departure is not None:
        held = code_at(schedule, time)
        level = sum((2 * (held >> i & 1) - 1) * currents[i] for i in range(ELEMENTS))
        current += departure(time) * level

    ip_out = (total + current) / 2 * scale
    in_out = (total - current) / 2 * scale
    select = code_at(schedule, time - (-PERIOD / 2 + SELECT_DELAY))
    record = {
        "time": time,
        "v(clk)": clk,
        "ip": ip_out,
        "in": in_out,
        "v(outp)": 0.9 - LOAD * ip_out,
        "v(outn)": 0.9 - LOAD * in_out,
    }
    for bit in range(ELEMENTS):
        record[f"v(sel{bit})"] = HIGH * (select >> bit & 1).astype(float)
    return record


def dc_of(currents):
    # ip and in at every code of the toggles
    total = currents.sum()
    levels = {}
    for code in toggle_codes():
        ip = sum(currents[i] for i in range(ELEMENTS) if code >> i & 1)
        levels[code] = (ip, total - ip)
    return levels


def known_parameters():
    q_sum = 0.05e-15 * (np.arange(ELEMENTS) - 2)
    q_rise = -100e-15 + 0.3e-15 * np.sin(np.arange(ELEMENTS))
    q_fall = q_sum - q_rise
    b = 1e-15 * (12 + 3 * (np.arange(ELEMENTS) - 3.5))
    return q_rise, q_fall, b


def test_known_charges_and_coefficients_come_back():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b)
    elements = element_parameters(record, dc_of(CURRENTS))
    assert elements is not None
    for index, element in enumerate(elements):
        assert element["current"] == pytest.approx(CURRENTS[index])
        assert element["q_rise"] == pytest.approx(q_rise[index], abs=0.01e-15)
        assert element["q_fall"] == pytest.approx(q_fall[index], abs=0.01e-15)
        assert element["q_rise"] + element["q_fall"] == pytest.approx(q_rise[index] + q_fall[index], abs=0.01e-15)
        assert element["b"] == pytest.approx(b[index], abs=0.2e-15)


def test_slow_departure_from_dc_is_taken_out():
    q_rise, q_fall, b = known_parameters()
    schedule = toggle_schedule()
    _, stop = edge_times(schedule)
    record = synthetic(schedule, q_rise, q_fall, b, departure=lambda time: 6e-5 * np.sin(np.pi * time / stop))
    elements = element_parameters(record, dc_of(CURRENTS))
    assert elements is not None
    for index, element in enumerate(elements):
        assert element["q_rise"] + element["q_fall"] == pytest.approx(q_rise[index] + q_fall[index], abs=0.01e-15)
        assert element["b"] == pytest.approx(b[index], abs=0.2e-15)


def test_sign_of_the_level_coefficient_is_kept():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, -b)
    elements = element_parameters(record, dc_of(CURRENTS))
    assert [e["b"] for e in elements] == pytest.approx(list(-b), abs=0.2e-15)


def test_rise_and_fall_are_not_swapped():
    q_rise, q_fall, b = known_parameters()
    q_fall = q_fall + 2e-15
    elements = element_parameters(synthetic(toggle_schedule(), q_rise, q_fall, b), dc_of(CURRENTS))
    assert all(e["q_fall"] - e["q_rise"] > 150e-15 for e in elements)
    assert [e["q_rise"] + e["q_fall"] for e in elements] == pytest.approx(list(q_rise + q_fall), abs=0.01e-15)


def test_halved_record_gives_no_value():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b, scale=0.5)
    assert element_parameters(record, dc_of(CURRENTS)) is None


def test_doubled_dc_currents_give_no_value():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b)
    assert element_parameters(record, dc_of(2 * CURRENTS)) is None


def test_starved_dac_gives_no_value():
    q_rise, q_fall, b = known_parameters()
    starved = 0.2 * CURRENTS
    record = synthetic(toggle_schedule(), q_rise, q_fall, b, currents=starved)
    assert element_parameters(record, dc_of(starved)) is None


def test_flat_record_gives_no_value():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b)
    record["ip"] = np.full_like(record["ip"], 200e-6)
    record["in"] = np.full_like(record["in"], 200e-6)
    assert element_parameters(record, dc_of(CURRENTS)) is None


def test_wrong_select_code_fails():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b)
    record["v(sel3)"] = np.zeros_like(record["v(sel3)"])
    with pytest.raises(ValueError, match="listed"):
        element_parameters(record, dc_of(CURRENTS))


def test_missing_column_fails():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b)
    del record["v(outn)"]
    with pytest.raises(KeyError):
        element_parameters(record, dc_of(CURRENTS))


def test_missing_dc_current_fails():
    q_rise, q_fall, b = known_parameters()
    record = synthetic(toggle_schedule(), q_rise, q_fall, b)
    dc = dc_of(CURRENTS)
    del dc[1 << 5]
    with pytest.raises(KeyError):
        element_parameters(record, dc)


def test_settled_levels_read_each_held_code():
    schedule = level_schedule()
    zero = np.zeros(ELEMENTS)
    record = synthetic(schedule, zero, zero, zero)
    codes, levels = settled_levels(record, schedule)
    assert codes == [(1 << level) - 1 for level in range(ELEMENTS + 1)]
    expected = [2 * CURRENTS[:level].sum() - CURRENTS.sum() for level in range(ELEMENTS + 1)]
    assert levels == pytest.approx(expected, abs=1e-12)


def test_select_sources_move_one_ns_after_the_rising_edge():
    text = select_sources([(0, 2), (1, 2), (0, 1)])
    # edge at 25 ns, so the select moves at 19.75 ns
    assert "vsel0 sels0 0 pwl(0.0000n 0 19.7500n 0 19.8500n {vdd} 44.7500n {vdd} 44.8500n 0)" in text
    assert "vsel1 sels1 0 pwl(0.0000n 0)" in text
