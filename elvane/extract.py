import numpy as np

from elvane.charge import applied_codes
from elvane.waveform import check_trace, clock_edges, column, window_mean

ELEMENTS = 8
FULL = (1 << ELEMENTS) - 1
UNIT = 50e-6
FULL_SCALE = ELEMENTS * UNIT
PERIOD = 12.5e-9
BAND = 0.25

# a warm-up, then each element pulsed high for one cycle against all others at outn and
# low for one cycle against all others at outp, with one quiet cycle after each pulse
WARMUP = 2
TURN = 3
QUIET = 1
HOLD = 3

# A driver's release node floats from the dc start until its element first falls, and an
# element's first rise comes 3.5 ps late, so every element moves once before the toggles.
# Each background then opens with pulses of the last element that are not read, because
# the pulses move the switch drive's working point, and the transient's departure from dc
# settles only after about two of them.
REFRESH = 1
OPENING = 2

# a window opens 0.25 ns before its select moves, 1 ns after the rising clk edge
SELECT_DELAY = 1.0e-9
SELECT_EDGE = 100e-12
WINDOW_LEAD = PERIOD / 2 - SELECT_DELAY + 0.25e-9


def toggle_plan():
    # (code, cycles held, whether the edge into it is read)
    plan = [(0, WARMUP, False), (FULL, REFRESH, False), (0, 1 + QUIET, False)]
    for background in (0, FULL):
        if background:
            plan.append((FULL, TURN, False))
        for _ in range(OPENING):
            plan += [(background ^ 1 << (ELEMENTS - 1), 1, False), (background, 1 + QUIET, False)]
        for element in range(ELEMENTS):
            plan += [(background ^ 1 << element, 1, True), (background, 1 + QUIET, True)]
    return plan


def toggle_schedule():
    return [(code, held) for code, held, _ in toggle_plan()]


def read_cycles():
    # the cycles whose opening edge is read
    cycles, cycle = set(), 0
    for _, held, read in toggle_plan():
        if read:
            cycles.add(cycle)
        cycle += held
    return cycles


def toggle_codes():
    return sorted({code for code, _ in toggle_schedule()})


def level_schedule(hold=HOLD):
    # the nine thermometer codes, each held after the warm-up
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


def dc_level(dc, code):
    # dc[code] = (ip, in) at that code with clk held low
    ip, in_ = dc[code]
    level = float(ip) - float(in_)
    if not np.isfinite(level):
        raise ValueError(f"the dc level of code {code:#04x} is not finite")
    return level


def element_currents(dc):
    # Ip with the element alone at outp is the element's own current
    currents = np.array([dc[1 << element][0] for element in range(ELEMENTS)], dtype=float)
    if currents.shape != (ELEMENTS,) or not np.all(np.isfinite(currents)):
        raise ValueError("an element current is missing or not finite")
    return currents


def working(currents):
    total = float(np.sum(currents))
    return abs(total - FULL_SCALE) <= BAND * FULL_SCALE and bool(np.all(currents > 0))


def cycle_edges(record, schedule, period=PERIOD):
    # the codes of every cycle, and the falling clk edge that starts each cycle after the first
    check_codes(record, schedule, period)
    time = column(record, "time")
    falls = clock_edges(time, column(record, "clk"), "fall")
    codes = [code for code, cycles in schedule for _ in range(cycles)]
    edges = []
    for cycle in range(1, len(codes) + 1):
        index = np.argmin(np.abs(falls - cycle * period))
        if abs(falls[index] - cycle * period) > period / 4:
            raise ValueError(f"no falling clk edge near {cycle * period:.4g} s")
        edges.append(falls[index])
    return codes, np.array(edges)


def window_excess(record, schedule, dc, period=PERIOD):
    # charge of each cycle beyond the dc levels of the codes on either side of its edge; the
    # window opens just before the select moves, so that it holds the whole of its edge, and
    # Vp - Vn is the mean over the cycle itself
    codes, edges = cycle_edges(record, schedule, period)
    time = column(record, "time")
    current = column(record, "ip") - column(record, "in")
    differential = column(record, "outp") - column(record, "outn")
    check_trace(time, current)
    windows = []
    for cycle in range(1, len(codes)):
        edge, next_edge = edges[cycle - 1], edges[cycle]
        start, stop = edge - WINDOW_LEAD, next_edge - WINDOW_LEAD
        before, level = dc_level(dc, codes[cycle - 1]), dc_level(dc, codes[cycle])
        ideal = before * WINDOW_LEAD + level * (stop - start - WINDOW_LEAD)
        windows.append(
            {
                "cycle": cycle,
                "before": codes[cycle - 1],
                "code": codes[cycle],
                "ideal": ideal,
                "excess": window_mean(time, current, start, stop) * (stop - start) - ideal,
                "differential": window_mean(time, differential, edge, next_edge),
            }
        )
    return windows


def relative_offsets(windows):
    # in a quiet cycle the excess is the transient's departure from dc, which grows with the
    # output current, so it is kept as a share of the dc charge and drawn linearly between quiet cycles
    quiet = [index for index, window in enumerate(windows) if window["code"] == window["before"]]
    shares = {index: windows[index]["excess"] / windows[index]["ideal"] for index in quiet}
    if any(abs(share) > BAND for share in shares.values()):
        return None
    offsets = dict(shares)
    for index in range(len(windows)):
        if index in shares:
            continue
        before = [q for q in quiet if q < index]
        after = [q for q in quiet if q > index]
        if not before or not after:
            continue
        low, high = before[-1], after[0]
        weight = (index - low) / (high - low)
        offsets[index] = (1 - weight) * shares[low] + weight * shares[high]
    return offsets


def toggle_charges(record, dc, currents, period=PERIOD):
    windows = window_excess(record, toggle_schedule(), dc, period)
    offsets = relative_offsets(windows)
    if offsets is None:
        return None

    read = read_cycles()
    edges = []
    for index, window in enumerate(windows):
        if window["cycle"] not in read:
            continue
        rises, falls = window["code"] & ~window["before"], window["before"] & ~window["code"]
        if bin(rises | falls).count("1") != 1:
            raise ValueError(f"cycle {window['cycle']} is read, but it moves more or less than one element")
        if index not in offsets:
            raise ValueError(f"cycle {window['cycle']} has no quiet cycle on both sides")
        element = (rises | falls).bit_length() - 1
        charge = window["excess"] - offsets[index] * window["ideal"]
        # a stuck or starved element leaves most of its step in the window
        if abs(charge) > BAND * 2 * currents[element] * period:
            return None
        edges.append(
            {
                "element": element,
                "rise": bool(rises),
                "charge": charge,
                "differential": windows[index - 1]["differential"],
            }
        )
    return edges


def fit_element(edges):
    # q = q_rise or q_fall + b (Vp - Vn) of the cycle before the edge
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
    found = toggle_charges(record, dc, currents, period)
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
