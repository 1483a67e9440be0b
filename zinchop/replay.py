"""The model's replay of a dc run's counted window, from the transistors' state at its first edge.

The block parameters come from the same corner's block decks; the loop's timing (each path's
chopping instant, the DAC's delay, edge and levels) is read off the dc run itself, and so are
the chopping states period by period.
"""

import numpy as np

from zinchop import loop
from zinchop.measure import MeasureError, sample

# v2 of the replay and of the transistors must swing alike, or the replay runs another loop
V2_SWING_LIMIT = 0.25


def crossings(time, values, level, after, before):
    """First time in each window (after[i], before[i]) at which values crosses level, or nan."""
    found = np.full(len(after), np.nan)
    for index, (start, stop) in enumerate(zip(after, before)):
        inside = np.flatnonzero((time >= start) & (time <= stop))
        if inside.size < 2:
            continue
        part = values[inside] - level
        change = np.flatnonzero(np.sign(part[1:]) != np.sign(part[:-1]))
        if change.size:
            j = inside[change[0]]
            found[index] = time[j] + (time[j + 1] - time[j]) * (level - values[j]) / (values[j + 1] - values[j])
    return found


def timing(table, edges, period, vdd):
    """Chopping instants of each path and the DAC's delay, edge and levels, from the dc run."""
    time = table["time"]
    rising = edges[:-1]

    chop = {}
    for path, name in zip(loop.PATHS, ("v(xdut.cha)", "v(xdut.chb)", "v(xdut.chc)")):
        instants = crossings(time, table[name], vdd / 2, rising, rising + period / 2) - rising
        instants = instants[np.isfinite(instants)]
        if instants.size == 0:
            raise MeasureError(f"path {path} never chops in the counted window")
        chop[path] = float(np.mean(instants))

    dac1 = table["v(xdut.d1p)"] - table["v(xdut.d1n)"]
    dac2 = table["v(xdut.d2p)"] - table["v(xdut.d2n)"]
    zero = crossings(time, dac1, 0.0, rising + 0.05 * period, rising + 0.95 * period)
    delays = (zero - rising)[np.isfinite(zero)]
    if delays.size < 4:
        raise MeasureError("the DAC moved fewer than four times in the counted window")

    # settled levels just before each rising edge
    settled1 = sample(time, dac1, rising - 0.05 * period)
    settled2 = sample(time, dac2, rising - 0.05 * period)
    high, low = settled1[settled1 < 0], settled1[settled1 > 0]
    if high.size == 0 or low.size == 0:
        raise MeasureError("the DAC held one level through the counted window")

    # 10 to 90 % of each step, from the settled level before it to the one after
    level = float(np.mean(np.abs(settled1)))
    rise = []
    for start, cross in zip(rising, zero):
        inside = (time >= start) & (time <= start + period)
        window_time, window = time[inside], dac1[inside]
        if window.size < 4 or not np.isfinite(cross):
            continue
        low_cross = crossings(window_time, np.abs(window), 0.8 * level, [start], [cross])[0]
        high_cross = crossings(window_time, np.abs(window), 0.8 * level, [cross], [start + period])[0]
        if np.isfinite(low_cross) and np.isfinite(high_cross):
            rise.append(high_cross - low_cross)
    if not rise:
        raise MeasureError("no DAC step could be timed from 10 to 90 %")

    return {
        "chop": chop,
        "dac": {
            "delay": float(np.mean(delays)),
            "edge": float(np.mean(rise)),
            "level1": level,
            "level2": float(np.mean(np.abs(settled2))),
            # a +1 bit drives DAC1 negative
            "level1_pos": float(np.mean(-high)),
            "level1_neg": float(np.mean(low)),
        },
    }


def chop_states(table, edges, period, vdd):
    """Path states (1 = swapped) before the window and after each period's chopping edge."""
    time = table["time"]
    names = ("v(xdut.cha)", "v(xdut.chb)", "v(xdut.chc)")
    before = np.array([sample(time, table[name], [edges[0]])[0] > vdd / 2 for name in names], dtype=int)
    after = np.array([sample(time, table[name], edges[:-1] + period / 2) > vdd / 2 for name in names],
                     dtype=int).T
    changes = np.count_nonzero(after != np.vstack([before, after[:-1]]), axis=1)
    if np.any(changes != 1):
        raise MeasureError("a counted period does not hold exactly one chopping edge, so it cannot be replayed")
    return before, after


def replay(block, table, edges, period, vdd, mean_input):
    """Run the model over the counted window. Returns (model bits, transistor v2 at the edges, model)."""
    time = table["time"]
    values = dict(block)
    values.update(timing(table, edges, period, vdd))
    before, after = chop_states(table, edges, period, vdd)

    start_time = edges[0]

    def at_start(positive, negative):
        return float(sample(time, table[positive] - table[negative], [start_time])[0])

    vx = at_start("v(xdut.vx1p)", "v(xdut.vx1n)")
    start = {
        "vx": vx,
        # the input pole settled on the DC input
        "vm": (mean_input + vx) / 2,
        "v1": at_start("v(xdut.v1p)", "v(xdut.v1n)"),
        "v2": at_start("v(xdut.v2p)", "v(xdut.v2n)"),
    }
    bit_before = 1 if sample(time, table["v(dout)"], [start_time])[0] > vdd / 2 else -1

    model = loop.Loop(values, loop.Options(ota_noise=False, flicker=False, resistor_noise=False))
    result = model.run(len(edges) - 1, loop.constant(mean_input), start=start, bits_before=bit_before,
                       chop_states=after, chop_before=before)
    transistor_v2 = sample(time, table["v(xdut.v2p)"] - table["v(xdut.v2n)"], edges[:-1])
    return result, transistor_v2, values


def v2_swing_ratio(model_v2, transistor_v2):
    """Peak-to-peak swing of v2 at the clock edges, model over transistors.

    The swing, unlike the spread, does not depend on which idle pattern each loop settles
    into near zero input, where the two windows part after a few periods.
    """
    swing = float(np.ptp(transistor_v2))
    if not swing > 0:
        raise MeasureError("v2 of the transistors does not move in the counted window")
    return float(np.ptp(model_v2)) / swing
