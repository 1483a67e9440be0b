"""The model's replay of a dc run's counted window, from the transistors' state at its first edge.

The block parameters come from the same corner's block decks; the loop's timing (each path's
chopping instant, the DAC's delay, edge and levels) is read off the dc run itself, and so are
the chopping states period by period.
"""

import numpy as np

from zinchop import loop, params
from zinchop.measure import MeasureError, sample

# v2 of the replay and of the transistors must swing alike, or the replay runs another loop
V2_SWING_LIMIT = 0.25

# The dc deck's clock source rises in 50 ps from each edge time, so its 50 % point, which the
# block decks time from, comes 25 ps later.
CLOCK_HALF_RISE = 25e-12


def timing(table, edges, period, vdd):
    """Chopping instants of each path and the DAC's delay, edge and levels, from the dc run.

    The same measures as the model bench's own modulator deck, on the dc run's record. That
    record holds one phase of each chopper drive, so the drive is taken against mid-supply.
    """
    clock = edges + CLOCK_HALF_RISE
    # only the counted window, so that every event has its own clock edge before it
    inside = (table["time"] >= clock[0]) & (table["time"] <= clock[-1])
    time = table["time"][inside]
    try:
        chop = {path: float(np.mean(params.chop_delays(time, 2 * table[name][inside] - vdd, clock, vdd)))
                for path, name in zip(loop.PATHS, ("v(xdut.cha)", "v(xdut.chb)", "v(xdut.chc)"))}
        dac1 = (table["v(xdut.d1p)"] - table["v(xdut.d1n)"])[inside]
        dac2 = (table["v(xdut.d2p)"] - table["v(xdut.d2n)"])[inside]
        delay, edge = params.dac_timing(time, dac1, clock, period)
        dac = {"delay": delay, "edge": edge}
        # settled levels just before each rising edge
        for name, values in (("level1", dac1), ("level2", dac2)):
            positive, negative = params.settled_levels(time, values, clock[1:] - 0.05 * period)
            dac |= {name: 0.5 * (positive + negative), f"{name}_pos": positive, f"{name}_neg": negative}
    except params.ParamsError as error:
        raise MeasureError(str(error)) from None
    return {"chop": chop, "dac": dac}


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
