# Block and macro measurements of the model bench

import math
import re

import numpy as np

from measure.waves import crossings, sample
from measure.wrdata import MeasureError


def first(found, what):
    if not found:
        raise MeasureError(f"no {what}")
    return found[0]


def path_read(waves, edge, period, supply, data):
    """Figures of one read in the path deck, from its clk edge (s) and the word's data bits by column.

    The bitlines are read where they are frozen, at the later of the
    wordline's fall below a tenth of the supply and sae's rise to a tenth,
    where the amplifiers' tails start to pull them. At sae 50% the kickback
    has already taken part of the differential. data maps a column to the bit
    its cell holds; the differential is signed so that a wrong-way
    differential is negative, and the worst column is kept.
    """
    half = supply / 2
    stop = edge + period
    clock = first(crossings(*waves["clk"], half, +1, start=edge - 0.25 * period, stop=stop), "clk edge")
    rise = first(crossings(*waves["wl"], half, +1, start=clock, stop=stop), "wordline rise")
    fall = first(crossings(*waves["wl"], half, -1, start=rise, stop=stop), "wordline fall")
    off = first(crossings(*waves["wl"], 0.1 * supply, -1, start=fall, stop=stop), "wordline below a tenth")
    sense = first(crossings(*waves["sae"], half, +1, start=clock, stop=stop), "sae rise")
    if sense < fall:
        raise MeasureError(f"sae rose at {sense * 1e9:.3f} ns, before the wordline fell at {fall * 1e9:.3f} ns")
    sense_low = first(crossings(*waves["sae"], 0.1 * supply, +1, start=clock, stop=stop), "sae at 10%")
    sense_high = first(crossings(*waves["sae"], 0.9 * supply, +1, start=sense, stop=stop), "sae at 90%")
    start = first(crossings(*waves["start_rd"], half, +1, start=clock, stop=stop), "start_rd rise")
    fire = first(crossings(*waves["fire_r"], half, +1, start=start, stop=stop), "fire_r rise")
    frozen = max(off, sense_low)

    differentials = []
    for column, bit in data.items():
        difference = sample(*waves[f"bl{column}"], frozen) - sample(*waves[f"blb{column}"], frozen)
        differentials.append(difference if bit else -difference)
    precharge = sample(*waves["rbl"], clock)
    return {
        "clk_to_wordline_ns": (rise - clock) * 1e9,
        "pulse_ns": (fall - rise) * 1e9,
        "wordline_off_to_sae_ns": (sense - fall) * 1e9,
        "sae_rise_ns": (sense_high - sense_low) * 1e9,
        "line_ns": (fire - start) * 1e9,
        "bitline_mv": min(differentials) * 1e3,
        "rbl_drop_mv": (precharge - sample(*waves["rbl"], frozen)) * 1e3,
        "replica_mv": (sample(*waves["rblb"], frozen) - sample(*waves["rbl"], frozen)) * 1e3,
        "reference_gap_mv": (precharge - sample(*waves["rblb"], frozen)) * 1e3,
    }


def line_delays(waves, count, supply):
    """Delay from each start rise to the next fire rise, at 50%, for count starts."""
    half = supply / 2
    starts = crossings(*waves["start"], half, +1)
    if len(starts) != count:
        raise MeasureError(f"{len(starts)} line starts, {count} expected")
    delays = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < count else None
        fire = first(crossings(*waves["fire"], half, +1, start=start, stop=stop), f"fire after start {index}")
        delays.append((fire - start) * 1e9)
    return delays


def slope_through_origin(x, y):
    """Least-squares slope of y = slope * x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 1 or len(x) != len(y) or not np.any(x):
        raise MeasureError("no points to fit a slope to")
    return float(np.dot(x, y) / np.dot(x, x))


def pulse_table(line, codes, pulses):
    """Far-cell pulse at every code: the line's own delays mapped onto the pulses measured in place.

    The pulse is a + b * line[code], with a and b fitted to the in-place
    pulses at the given codes. Returns the table, the largest fit error at
    those codes in ns, and b.
    """
    line = np.asarray(line, float)
    if len(codes) < 2 or len(codes) != len(pulses):
        raise MeasureError("the pulse fit needs two or more in-place codes")
    coefficients = np.polyfit(line[list(codes)], pulses, 1)
    if coefficients[0] <= 0:
        raise MeasureError("the in-place pulse falls as the line's delay rises")
    table = np.polyval(coefficients, line)
    error = float(np.max(np.abs(np.polyval(coefficients, line[list(codes)]) - np.asarray(pulses))))
    return [float(value) for value in table], error, float(coefficients[0])


def decision_fit(differentials_mv, decisions_ns, reference_mv):
    """Fit decision = at_reference + tau * ln(reference / differential); returns (at_reference, tau)."""
    differentials = np.asarray(differentials_mv, float)
    decisions = np.asarray(decisions_ns, float)
    if len(differentials) < 2 or len(differentials) != len(decisions) or np.any(differentials <= 0):
        raise MeasureError("the decision fit needs two or more positive differentials")
    tau, at_reference = np.polyfit(np.log(reference_mv / differentials), decisions, 1)
    if tau <= 0:
        raise MeasureError(f"the decision time does not grow as the differential falls (tau {tau:.4g} ns)")
    return float(at_reference), float(tau)


def worst_edge(timings):
    """The slower of the amplifier's two output edges, as {edge: [(decision, output), ...]} -> edge name."""
    totals = {edge: max(decision + output for decision, output in values) for edge, values in timings.items()}
    if not totals:
        raise MeasureError("no amplifier edges")
    return max(totals, key=totals.get)


def access(waves, bits, edge, period, supply, data):
    """Worst bit's clk 50% to dout 50% in the read whose clk edge is near edge (s).

    Every bit must cross half the supply once between the edge and the end
    of the cycle or of the run, whichever comes first, and end at its data,
    because the measured read changes every output.
    """
    half = supply / 2
    clock = first(crossings(*waves["clk"], half, +1, start=edge - 0.25 * period, stop=edge + 0.25 * period),
                  "clk edge")
    worst = None
    for bit in range(bits):
        name = f"dout{bit}"
        stop = min(clock + period, waves[name][0][-1])
        moments = crossings(*waves[name], half, 0, start=clock, stop=stop)
        if len(moments) != 1:
            raise MeasureError(f"{name} crosses half the supply {len(moments)} times in the read at {clock * 1e9:.2f} ns")
        expected = (data >> bit) & 1
        level = sample(*waves[name], stop)
        if (level > half) != bool(expected):
            raise MeasureError(f"{name} ends at {level:.3f} V in the read at {clock * 1e9:.2f} ns, not {expected}")
        delay = moments[0] - clock
        worst = delay if worst is None else max(worst, delay)
    return worst * 1e9


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """{name: value} of the names printed as 'name = number'; missing, repeated or garbled values raise."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasureError(f"{name} was printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found
