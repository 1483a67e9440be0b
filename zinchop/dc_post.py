"""Bit density, power and chopping edges of one dc run of tb/modulator.sp."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from zinchop.measure import (MeasureError, average_power, density_error, edges_per_period,
                             logic_levels, read_table, sample, window_means, worst)
from zinchop import loop, params, replay

COUNTED_PERIODS = 208
FRAME_PERIODS = 26
CHOP_PHASES = replay.CHOP_PHASES
SUM_NODES = ("v(xdut.xcmp.cp)", "v(xdut.xcmp.cn)")
STATE_NODES = ("v(xdut.v2p)", "v(xdut.v2n)")
VIRTUAL_GROUNDS = ("v(xdut.vx1p)", "v(xdut.vx1n)")
FIRST_OUTPUTS = ("v(xdut.v1p)", "v(xdut.v1n)")
DAC_NODES = ("v(xdut.d1p)", "v(xdut.d1n)", "v(xdut.d2p)", "v(xdut.d2n)")
COLUMNS = ("time", "v(dout)", "v(inp)", "v(inn)", "v(vdd)", "v(vrefp)",
           "i(vsupply)", "i(vreference)") + CHOP_PHASES + SUM_NODES + STATE_NODES + VIRTUAL_GROUNDS \
    + FIRST_OUTPUTS + DAC_NODES

# The supply current of the first and last frame of the counted window must agree this closely,
# or the modulator was still settling when counting began. The first integrator's output common
# mode is held too, because its CMFB integral node slews for hundreds of periods while the
# supply current has long settled.
SUPPLY_DRIFT_LIMIT = 0.01
COMMON_MODE_DRIFT_LIMIT = 0.01  # V

COMPARATOR_CELL = "cells/comparator.spice"
RESISTOR_FROM_V2 = "Xrap"
RESISTOR_FROM_DAC = "Xrbp"

# The DAC moves within about 0.9 ns of the falling edge at the slow corner. The summing node is
# read just before that edge and again just before the next rising edge, with the change of v2
# taken out, so what remains is the direct path.
STEP_BEFORE = 0.2e-9
STEP_AFTER_MARGIN = 0.3e-9


def read_setup(path):
    """The deck's timing, echoed as 'name value' lines."""
    setup = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise MeasureError(f"{path} line {number}: expected 'name value'")
                setup[fields[0]] = float(fields[1])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    for name in ("vdd", "tper", "tclk0", "kcount"):
        if name not in setup:
            raise MeasureError(f"{path} has no {name}")
    return setup


def summing_ratio(path=COMPARATOR_CELL):
    """Share of v2 that reaches the comparator input, Rb/(Ra+Rb), from the drawn lengths.

    Both resistors are rppd of one width, so the ratio of their lengths is the ratio of their values.
    """
    sizes = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0] in (RESISTOR_FROM_V2, RESISTOR_FROM_DAC):
                    values = dict(re.findall(r"\b([wl])=([\d.]+)u\b", line))
                    if set(values) != {"w", "l"} or "rppd" not in fields:
                        raise MeasureError(f"{path}: cannot read the size of {fields[0]}")
                    sizes[fields[0]] = (float(values["w"]), float(values["l"]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for name in (RESISTOR_FROM_V2, RESISTOR_FROM_DAC):
        if name not in sizes:
            raise MeasureError(f"{path} has no {name}")
    (width_a, length_a), (width_b, length_b) = sizes[RESISTOR_FROM_V2], sizes[RESISTOR_FROM_DAC]
    if width_a != width_b:
        raise MeasureError(f"{path}: Ra and Rb differ in width, so their lengths give no ratio")
    return length_b / (length_a + length_b)


def direct_step(time, summing, state, bits, falling, period, ratio):
    """Mean step of the direct path across each DAC change, signed by the new bit.

    The direct path must pull the comparator input against the bit just fed back, so a
    correct loop gives a negative figure. bits[j] is fed back from falling[j] on. The
    comparator input carries ratio times the change of v2, which is taken out.
    """
    changed = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    if changed.size == 0:
        raise MeasureError("the bitstream never changes, so the direct path cannot be read")
    before = falling[changed] - STEP_BEFORE
    after = falling[changed] + period / 2 - STEP_AFTER_MARGIN
    step = (sample(time, summing, after) - sample(time, summing, before)
            - ratio * (sample(time, state, after) - sample(time, state, before)))
    return float(np.mean(step * bits[changed]))


def frame_means(time, values, edges):
    """Means over the first and the last 26-period frame of the counted window."""
    first, last = window_means(time, values, [edges[0], edges[-1 - FRAME_PERIODS]],
                               [edges[FRAME_PERIODS], edges[-1]])
    return float(first), float(last)


def supply_drift(time, current, edges):
    """(first frame - last frame) / last frame of the mean supply current in the counted window."""
    first, last = frame_means(time, current, edges)
    if not last > 0:
        raise MeasureError(f"supply current of the last frame is {last * 1e3:.4g} mA")
    return (first - last) / last


def virtual_ground_levels(time, differential, bits, falling, period):
    """Mean of vx1p - vx1n while the fed-back bit is +1 and while it is -1."""
    means = window_means(time, differential, falling, falling + period)
    if not (np.any(bits > 0) and np.any(bits < 0)):
        raise MeasureError("the fed-back bit never takes both values, so vx1 has no step to read")
    return float(np.mean(means[bits > 0])), float(np.mean(means[bits < 0]))


def chop_instants(time, phases, vdd, start, stop):
    """Times in [start, stop] where any chopping phase crosses vdd/2, by linear interpolation."""
    instants = []
    for values in phases:
        above = values > vdd / 2
        index = np.flatnonzero(above[1:] != above[:-1])
        share = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
        instants.append(time[index] + share * (time[index + 1] - time[index]))
    instants = np.sort(np.concatenate(instants))
    instants = instants[(instants >= start) & (instants <= stop)]
    if instants.size == 0:
        raise MeasureError("no chopping phase crosses mid-supply in the counted window")
    return instants


def virtual_ground_excursions(time, differential, instants, start, stop):
    """Largest |vx1p - vx1n| over [start, stop], and its RMS at the chopping instants."""
    inside = (time >= start) & (time <= stop)
    peak = float(np.max(np.abs(differential[inside])))
    at_chop = sample(time, differential, instants)
    return peak, float(np.sqrt(np.mean(at_chop ** 2)))


def figures(folder, block=None):
    """The run's figures; with block parameters, also the model's replay of the window."""
    setup = read_setup(os.path.join(folder, "dc_setup.txt"))
    table = read_table(os.path.join(folder, "dc.dat"), COLUMNS)
    time = table["time"]
    vdd = setup["vdd"]
    first = int(round(setup["kcount"]))

    # rising edges at the clock source bound the counted periods
    edges = setup["tclk0"] + setup["tper"] * np.arange(first, first + COUNTED_PERIODS + 1)
    start, stop = edges[0], edges[-1]

    # DOUT is valid from the falling edge for a whole period, so each rising edge sees one bit
    bits = logic_levels(sample(time, table["v(dout)"], edges[1:]), vdd)
    inside = (time >= start) & (time <= stop)
    differential = table["v(inp)"] - table["v(inn)"]
    mean_input = np.trapezoid(differential[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    error, bit_mean, input_fs = density_error(bits, [mean_input])

    # sources deliver current out of their positive node, which ngspice reports as negative
    drift = supply_drift(time, -table["i(vsupply)"], edges)
    if abs(drift) > SUPPLY_DRIFT_LIMIT:
        raise MeasureError(f"supply_drift_pct = {drift * 100:.3g}: the first and last counted frames "
                           f"differ by more than {SUPPLY_DRIFT_LIMIT * 100:g} %, so the modulator "
                           "had not settled when counting began")
    first_cm, last_cm = frame_means(time, (table[FIRST_OUTPUTS[0]] + table[FIRST_OUTPUTS[1]]) / 2, edges)
    if abs(first_cm - last_cm) > COMMON_MODE_DRIFT_LIMIT:
        raise MeasureError(f"v1_cm_drift_mv = {(first_cm - last_cm) * 1e3:.3g}: the first integrator's "
                           f"output common mode moved by more than {COMMON_MODE_DRIFT_LIMIT * 1e3:g} mV "
                           "across the counted window, so it had not settled when counting began")

    power = average_power(time, [(table["v(vdd)"], -table["i(vsupply)"]),
                                 (table["v(vrefp)"], -table["i(vreference)"])], start, stop)

    summing = table["v(xdut.xcmp.cp)"] - table["v(xdut.xcmp.cn)"]
    state = table["v(xdut.v2p)"] - table["v(xdut.v2n)"]
    falling = edges[:-1] + setup["tper"] / 2
    step = direct_step(time, summing, state, bits, falling, setup["tper"], summing_ratio())
    if step >= 0:
        raise MeasureError(f"direct path pushes the comparator input with the bit ({step * 1e3:.1f} mV)")

    virtual_ground = table[VIRTUAL_GROUNDS[0]] - table[VIRTUAL_GROUNDS[1]]
    vx1_high, vx1_low = virtual_ground_levels(time, virtual_ground, bits, falling, setup["tper"])
    instants = chop_instants(time, [table[name] for name in CHOP_PHASES], vdd, start, stop)
    vx1_peak, vx1_chop = virtual_ground_excursions(time, virtual_ground, instants, start, stop)

    counts = edges_per_period(time, [table[name] for name in CHOP_PHASES], edges, vdd)
    agreement = {}
    if block is not None:
        result, transistor_v2 = replay.replay(block, table, edges, setup["tper"], vdd, mean_input)
        model_mean = float(np.mean(result.bits))
        # printed, not judged: the free-running replay settles into an idle pattern of its own,
        # so its swing can differ while the loop is the same; track_v2 judges the loop
        ratio = replay.v2_swing_ratio(result.v2, transistor_v2)
        tracked_model, tracked_transistor = replay.tracking_replay(block, table, edges, setup["tper"], vdd,
                                                                   mean_input)
        agreement = {
            "agree_fs": abs(model_mean - bit_mean),
            "model_bit_mean": model_mean,
            "track_v2": replay.track_v2(tracked_model, tracked_transistor),
            "v2_swing_ratio": ratio,
            "model_clipped_edges": result.clipped,
        }
    return agreement | {
        "density_err_fs": error,
        "bit_mean": bit_mean,
        "input_fs": input_fs,
        "power_mw": power * 1e3,
        "supply_drift_pct": drift * 100,
        "v1_cm_mv": last_cm * 1e3,
        "v1_cm_drift_mv": (first_cm - last_cm) * 1e3,
        "direct_step_mv": step * 1e3,
        "vx1_bit_high_mv": vx1_high * 1e3,
        "vx1_bit_low_mv": vx1_low * 1e3,
        "vx1_dac_step_mv": (vx1_high - vx1_low) * 1e3,
        "vx1_peak_mv": vx1_peak * 1e3,
        "vx1_chop_mv": vx1_chop * 1e3,
        "v2_peak_mv": float(np.max(np.abs(state[inside]))) * 1e3,
        "chop_edges_min": worst(counts, largest=False),
        "chop_edges_max": worst(counts, largest=True),
        "chop_bad_periods": int(np.count_nonzero(counts != 1)),
    }


def header_of(folder):
    """The corner's header of this run (models, temperature, parameters), as signoff wrote it
    ahead of the cells in run.sp, saved where the block decks read it."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if ".include cells.spice" not in lines:
        raise MeasureError(f"{path} does not include cells.spice, so its header cannot be told apart")
    header = os.path.abspath(os.path.join(folder, "header.spice"))
    with open(header, "w") as handle:
        handle.write("\n".join(lines[:lines.index(".include cells.spice")]) + "\n")
    return header


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        # The agree row is judged without mismatch, so a mismatch sample skips the replay and
        # its block decks and prints no agree_fs.
        block = None
        if not os.environ.get("SIGNOFF_SEED", "").strip():
            blocks = os.path.join(folder, "blocks")
            os.makedirs(blocks, exist_ok=True)
            environment = {"SIGNOFF_HEADER": header_of(folder), "SIGNOFF_NETLIST": os.path.abspath(os.path.join(folder, "cells.spice")),
                           "SIGNOFF_DIR": blocks} | {name: os.environ.get(name, "") for name in (
                               "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_SEED")}
            block = params.measure(Path.cwd(), environment)
            (Path(blocks) / "params.json").write_text(json.dumps(block) + "\n")
        result = figures(folder, block)
    except (MeasureError, params.ParamsError, loop.ModelError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
