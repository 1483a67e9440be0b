"""The model's replay of a dc run's counted window, from the transistors' state at its first edge.

Every parameter of the loop, the chopping and DAC timing and the DAC levels included, comes from
the same corner's block decks. The dc run gives only what drives the loop: the input, the clock
and the chopping states that the generator produced period by period. A replay that took its DAC
from the run it is judged against would follow that run whatever its loop filter did.

With a DC input, charge balance fixes the bit density whatever the loop filter does, so the
density cannot judge the model. The trajectory of v2 can, and track_v2 compares it period by
period with the model's feedback held to the transistors' bits.
"""

import numpy as np
from scipy.linalg import expm

from zinchop import loop
from zinchop.measure import MeasureError, logic_levels, sample

CHOP_PHASES = ("v(xdut.cha)", "v(xdut.chb)", "v(xdut.chc)")
# all that the replay reads from the dc run
COLUMNS = ("time", "v(dout)", "v(inp)", "v(inn)") + CHOP_PHASES + (
    "v(xdut.vx1p)", "v(xdut.vx1n)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)",
    "v(xdut.d2p)", "v(xdut.d2n)")

# v2 is tracked over the first frame. A free-running replay parts from the transistors' bits
# after 1 to 25 periods, and from then on the difference follows the bit pattern more than the
# loop filter, so the tracking replay takes the transistors' bits instead.
TRACK_PERIODS = 26

# OTA1's and the second integrator's internal states are rebuilt from this much of the record
# before the first counted edge, on a grid of this step
STATE_HISTORY_PERIODS = 3
STATE_STEP = 5e-12

# the input midpoints are rebuilt from this many time constants of the record before the replay
INPUT_POLE_SPAN = 5
INPUT_POLE_POINTS = 4001

# The dc deck's clock source rises in 50 ps from each edge time, so its 50 % point, from which
# the block decks time the chopping and the DAC, comes 25 ps later.
CLOCK_HALF_RISE = 25e-12

# the path states are read this long before each rising edge
STATE_GUARD = 0.1e-9


def chop_states(table, edges, period, vdd):
    """Path states (1 = swapped) before the window and after each period's chopping edge."""
    time = table["time"]
    before = np.array([sample(time, table[name], [edges[0]])[0] > vdd / 2 for name in CHOP_PHASES], dtype=int)
    # read just before the next rising edge: the chopping edge comes after the falling edge
    after = np.array([sample(time, table[name], edges[1:] - STATE_GUARD) > vdd / 2 for name in CHOP_PHASES],
                     dtype=int).T
    changes = np.count_nonzero(after != np.vstack([before, after[:-1]]), axis=1)
    if np.any(changes != 1):
        raise MeasureError("a counted period does not hold exactly one chopping edge, so it cannot be replayed")
    return before, after


def check_timing(block):
    """The block parameters must carry the block decks' own chopping and DAC timing."""
    for key, names in (("chop", loop.PATHS), ("dac", ("delay", "edge", "level1", "level2"))):
        measured = block.get(key) or {}
        missing = [name for name in names if name not in measured]
        if missing:
            raise MeasureError(f"the block parameters have no {key} {' '.join(missing)}; the replay takes "
                               "its timing and DAC levels from the block decks, never from the dc run")


def input_pole(table, instant, block):
    """Differential voltage between the input midpoints at an instant, from the recorded input and vx1.

    The midpoints are not recorded. With both halves of the input resistor equal (R each) and
    Cin between the midpoints, vm follows (vin + vx)/2 through a pole at R Cin, about 20 ns, so
    vm is that average weighted over the record before the instant. vx1 jumps by tens of mV at
    each DAC edge, and its value at the edge alone would put vm off by half that for four periods.
    """
    try:
        tau = block["resistors"]["rin"] / 2 * block["capacitors"]["cin"]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"the block parameters have no {error} for the input pole") from None
    time = table["time"]
    if not time[0] <= instant - INPUT_POLE_SPAN * tau:
        raise MeasureError(f"the record starts less than {INPUT_POLE_SPAN} input-pole time constants "
                           "before the replay, so the input midpoints are not known")
    grid = np.linspace(instant - INPUT_POLE_SPAN * tau, instant, INPUT_POLE_POINTS)
    average = 0.5 * (np.interp(grid, time, table["v(inp)"] - table["v(inn)"])
                     + np.interp(grid, time, table["v(xdut.vx1p)"] - table["v(xdut.vx1n)"]))
    weight = np.exp((grid - instant) / tau)
    return float(np.trapezoid(weight * average, grid) / np.trapezoid(weight, grid))


def differential(table, name):
    return table[f"v(xdut.{name}p)"] - table[f"v(xdut.{name}n)"]


def block_state(system, time, drive, instant, target, span):
    """Internal state of one linear block at an instant, from its recorded drive before it.

    system is (A, B, C, D) with z' = A z + B u and output C z + D u. The block starts at rest a
    span before the instant and follows the recorded drive, so its fast modes have forgotten
    that start by the instant. The slowest mode carries the integrated history, which the span
    does not hold, so that mode alone is then set to meet the recorded output.
    """
    a, b, c, d = system
    if not time[0] <= instant - span:
        raise MeasureError(f"the record starts less than {span * 1e9:.3g} ns before the replay, so the "
                           "internal states of the integrators are not known")
    steps = int(round(span / STATE_STEP))
    grid = np.linspace(instant - span, instant, steps + 1)
    drive = np.interp(grid, time, drive)

    # one step of the block, its drive held at the mean of the step's two ends
    size = len(b)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * (span / steps)
    augmented[:size, size] = b * (span / steps)
    step = expm(augmented)
    phi, gamma = step[:size, :size], step[:size, size]
    state = np.zeros(size)
    for held in 0.5 * (drive[1:] + drive[:-1]):
        state = phi @ state + gamma * held

    values, vectors = np.linalg.eig(a)
    slowest = np.real(vectors[:, np.argmin(np.abs(values))])
    reach = c @ slowest
    if not abs(reach) > 1e-9 * np.linalg.norm(c):
        raise MeasureError("the slowest mode of a block does not reach its output, so its state cannot be set")
    return state + slowest * (target - (c @ state + d * drive[-1])) / reach


def replay(block, table, edges, period, vdd, mean_input, bits=None):
    """Run the model over the counted window. Returns (model result, transistor v2 at the edges).

    Without bits the model runs freely from the transistors' vm, vx, v1 and v2 at the first
    edge. With bits (the transistors' decision at each edge) its feedback is held to them, and
    OTA1's and the second integrator's internal states are rebuilt from the record as well.
    """
    check_timing(block)
    time = table["time"]
    before, after = chop_states(table, edges, period, vdd)
    start_time = edges[0] + CLOCK_HALF_RISE

    def at_start(name):
        return float(sample(time, differential(table, name), [start_time])[0])

    start = {"vx": at_start("vx1"), "vm": input_pole(table, start_time, block), "v1": at_start("v1"),
             "v2": at_start("v2")}
    bit_before = 1 if sample(time, table["v(dout)"], [start_time])[0] > vdd / 2 else -1

    model = loop.Loop(block, loop.Options(ota_noise=False, flicker=False, resistor_noise=False))
    if bits is not None:
        if len(bits) < len(edges) - 1:
            raise MeasureError(f"{len(bits)} bits given for {len(edges) - 1} periods")
        span = STATE_HISTORY_PERIODS * period
        a1, b1, c1, d1 = model.ota["ota1"]
        start["ota1_state"] = block_state((a1, -b1, c1, -d1), time, differential(table, "vx1"), start_time,
                                          start["v1"], span)
        second_input = differential(table, "v1") + differential(table, "d2") * model.r2 / model.rd2
        start["int2_state"] = block_state(model.ota["int2"], time, second_input, start_time, start["v2"], span)
    result = model.run(len(edges) - 1, loop.constant(mean_input), start=start, bits_before=bit_before,
                       chop_states=after, chop_before=before, forced_bits=bits)
    transistor_v2 = sample(time, differential(table, "v2"), edges[:-1] + CLOCK_HALF_RISE)
    return result, transistor_v2


def tracking_replay(block, table, edges, period, vdd, mean_input, periods=TRACK_PERIODS):
    """Model and transistor v2 at the first periods + 1 clock edges, with the model's feedback
    held to the transistors' bits. Needs periods + 2 edges, because the bit decided at an edge is
    read on DOUT at the next."""
    if len(edges) < periods + 2:
        raise MeasureError(f"v2 is tracked over {periods} periods, which takes {periods + 2} clock edges, "
                           f"and the window holds {len(edges)}")
    edges = np.asarray(edges[:periods + 2])
    bits = logic_levels(sample(table["time"], table["v(dout)"], edges[1:]), vdd)
    result, transistor_v2 = replay(block, table, edges, period, vdd, mean_input, bits=bits)
    return result.v2, transistor_v2


def v2_swing_ratio(model_v2, transistor_v2):
    """Peak-to-peak swing of v2 at the clock edges, model over transistors.

    A figure of the run, not a judgement: each free-running loop settles into an idle pattern of
    its own, and at ff, 1.32 V, -0.5 FS the ratio read 1.37 in a run whose forced-bit replay
    tracked the transistors' v2 within 1.3 % (track_v2).
    """
    swing = float(np.ptp(transistor_v2))
    if not swing > 0:
        raise MeasureError("v2 of the transistors does not move in the counted window")
    return float(np.ptp(model_v2)) / swing


def track_v2(model_v2, transistor_v2, periods=TRACK_PERIODS):
    """RMS difference of the per-period change of v2 at the first clock edges, model against
    transistors, over the RMS of the transistors' change.

    The change in each period is what the loop filter makes of that period's input and bit, so
    with both loops fed the same bits it judges the filter alone. The level of v2 would also
    count whatever the state estimate missed at the first edge, held for the whole frame.
    """
    model_v2 = np.asarray(model_v2, dtype=float)
    transistor_v2 = np.asarray(transistor_v2, dtype=float)
    if min(model_v2.size, transistor_v2.size) < periods + 1:
        raise MeasureError(f"v2 is tracked over {periods} periods, which takes {periods + 1} clock edges, "
                           f"and the window holds {min(model_v2.size, transistor_v2.size)}")
    model_change = np.diff(model_v2[:periods + 1])
    transistor_change = np.diff(transistor_v2[:periods + 1])
    level = float(np.sqrt(np.mean(transistor_change ** 2)))
    if not level > 0:
        raise MeasureError("v2 of the transistors does not change over the tracked periods")
    return float(np.sqrt(np.mean((model_change - transistor_change) ** 2))) / level
