import numpy as np

from elvane.charge import applied_codes, edge_charge
from elvane.waveform import check_trace, clock_edges, column, window_mean

ELEMENTS = 8
FULL = (1 << ELEMENTS) - 1
UNIT = 50e-6
FULL_SCALE = ELEMENTS * UNIT
PERIOD = 12.5e-9
BAND = 0.25

# cycles each code is held: an edge's charge is integrated from one period before it to one
# period after, against the levels of the periods on either side, so three cycles a code
WARMUP = 8
HOLD = 3
TURN = 6
TAIL = 2
PERIODS_AFTER = 2

# selects move 1 ns after the rising clk edge, with 100 ps edges
SELECT_DELAY = 1.0e-9
SELECT_EDGE = 100e-12


def toggle_schedule():
    # (code, cycles held); every element rises and falls against all others at outn, then at outp
    schedule = [(0, WARMUP)]
    for element in range(ELEMENTS):
        schedule += [(1 << element, HOLD), (0, HOLD)]
    schedule.append((FULL, TURN))
    for element in range(ELEMENTS):
        schedule += [(FULL ^ 1 << element, HOLD), (FULL, HOLD)]
    schedule[-1] = (FULL, TAIL)
    return schedule


def level_schedule(hold=HOLD):
    # the nine thermometer codes, each held, after the same warm-up as the toggles
    schedule = [(0, WARMUP)]
    schedule += [((1 << level) - 1, hold) for level in range(1, ELEMENTS + 1)]
    return schedule


def edge_times(schedule, period=PERIOD):
    # falling clk edges sit on multiples of the period, and the first code holds from time zero
    held = np.cumsum([cycles for _, cycles in schedule])
    return period * held[:-1], period * held[-1]


def select_sources(schedule, high="{vdd}", period=PERIOD):
    edges, _ = edge_times(schedule, period)
    levels = ("0", high)
    lines = []
    for bit in range(ELEMENTS):
        state = schedule[0][0] >> bit & 1
        points = [(0.0, levels[state])]
        for edge, (code, _) in zip(edges, schedule[1:]):
            new = code >> bit & 1
            if new == state:
                continue
            start = edge - period / 2 + SELECT_DELAY
            points += [(start, levels[state]), (start + SELECT_EDGE, levels[new])]
            state = new
        pwl = " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)
        lines.append(f"vsel{bit} sels{bit} 0 pwl({pwl})")
        lines.append(f"rsel{bit} sels{bit} sel{bit} 100")
    return "\n".join(lines)


def check_codes(record, schedule, period=PERIOD):
    # the select pins must carry the listed code at every falling clk edge
    time = column(record, "time")
    falls = clock_edges(time, column(record, "clk"), "fall")
    edges, _ = edge_times(schedule, period)
    found = []
    for edge in edges:
        index = np.argmin(np.abs(falls - edge))
        if abs(falls[index] - edge) > period / 4:
            raise ValueError(f"no falling clk edge near {edge:.4g} s")
        found.append(falls[index])
    found = np.array(found)
    codes = applied_codes(record, found)
    listed = np.array([code for code, _ in schedule[1:]])
    wrong = np.nonzero(codes != listed)[0]
    if wrong.size:
        index = wrong[0]
        raise ValueError(f"code {codes[index]:#04x} at {found[index]:.4g} s, {listed[index]:#04x} listed")
    return found


def element_currents(dc):
    # dc[element] = (ip, in) with that element alone at outp; Ip is the element's own current
    currents = np.array([dc[element][0] for element in range(ELEMENTS)], dtype=float)
    if currents.shape != (ELEMENTS,) or not np.all(np.isfinite(currents)):
        raise ValueError("an element current is missing or not finite")
    return currents


def working(currents):
    total = float(np.sum(currents))
    return abs(total - FULL_SCALE) <= BAND * FULL_SCALE and bool(np.all(currents > 0))


def toggle_charges(record, currents, period=PERIOD):
    schedule = toggle_schedule()
    edges = check_codes(record, schedule, period)
    time = column(record, "time")
    current = column(record, "ip") - column(record, "in")
    differential = column(record, "outp") - column(record, "outn")
    check_trace(time, current)

    edges_found = []
    for index, edge in enumerate(edges):
        before, after = schedule[index][0], schedule[index + 1][0]
        rises, falls = after & ~before, before & ~after
        if bin(rises | falls).count("1") != 1:
            continue
        element = (rises | falls).bit_length() - 1
        charge, level_before, level_after = edge_charge(time, current, edge, period, PERIODS_AFTER)
        step = level_after - level_before
        wanted = 2 * currents[element] * (1 if rises else -1)
        if abs(step - wanted) > BAND * 2 * UNIT:
            return None
        edges_found.append(
            {
                "element": element,
                "rise": bool(rises),
                "charge": charge,
                "differential": window_mean(time, differential, edge - 2 * period, edge - period),
            }
        )
    return edges_found


def fit_element(edges):
    # q = q_rise or q_fall + b (Vp - Vn) of the period before the edge
    rows, charges = [], []
    for edge in edges:
        rows.append([1.0 if edge["rise"] else 0.0, 0.0 if edge["rise"] else 1.0, edge["differential"]])
        charges.append(edge["charge"])
    rows, charges = np.array(rows), np.array(charges)
    if np.linalg.matrix_rank(rows) < 3:
        raise ValueError("the edges of an element do not separate q_rise, q_fall and b")
    solution, *_ = np.linalg.lstsq(rows, charges, rcond=None)
    residual = float(np.max(np.abs(rows @ solution - charges)))
    q_rise, q_fall, level_coefficient = solution
    return float(q_rise), float(q_fall), float(level_coefficient), residual


def element_parameters(record, dc, period=PERIOD):
    currents = element_currents(dc)
    if not working(currents):
        return None
    found = toggle_charges(record, currents, period)
    if found is None:
        return None

    elements = []
    for element in range(ELEMENTS):
        edges = [edge for edge in found if edge["element"] == element]
        if len(edges) != 4:
            raise ValueError(f"element {element} has {len(edges)} toggles, 4 are needed")
        q_rise, q_fall, level_coefficient, residual = fit_element(edges)
        elements.append(
            {
                "current": float(currents[element]),
                "q_rise": q_rise,
                "q_fall": q_fall,
                "b": level_coefficient,
                "residual": residual,
            }
        )
    return elements


def settled_levels(record, schedule, read_before=0.3e-9, period=PERIOD):
    # the differential current at the end of the last cycle of each held code
    edges = check_codes(record, schedule, period)
    time = column(record, "time")
    current = column(record, "ip") - column(record, "in")
    _, stop = edge_times(schedule, period)
    reads = np.append(edges, stop) - read_before
    if reads[-1] > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:.4g} s, before the last read")
    codes = [code for code, _ in schedule]
    return codes, np.interp(reads, time, current)
