"""Block parameters of the Zinchop loop model, simulated at the corner that signoff sets.

The loop model takes every number below from here. We run the decks of tb/model through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in one command, so all of them share the corner, the
temperature and the mismatch seed, and nothing is kept between runs. The result is one dict, also
written as params.json in the run folder. Values are in SI units, and "per side" means half of a
differential quantity.

| key | contents |
|---|---|
| corner, temp, vdd, seed | corner name, temperature (C), supply (V), mismatch seed (None at nominal) |
| resistors.rin | both input resistors of one side in series, kit rppd as drawn (ohm) |
| resistors.rdac1, rg | DAC1 resistor and resonator resistor of one side (ohm) |
| resistors.r2, rd2, rcm2 | second integrator's input, DAC2 and common-mode resistors (ohm) |
| resistors.ra, rb | comparator summing resistors from v2 and from the DAC2 node (ohm) |
| capacitors.cin | differential capacitance between the input midpoints, both plates (F) |
| capacitors.c1, c2 | integrating capacitor of one side (F) |
| ota1.freq, gain_re, gain_im | loaded gain -(v1p - v1n)/(vx1p - vx1n) in the closed integrator, 1 kHz-5 GHz |
| ota1.dc_gain, gbw | magnitude of that gain at 1 kHz, and its product with the frequency at 10 MHz (Hz) |
| ota1.swing | output (differential peak, V) where d(v1)/d(vx1) falls to a tenth of its value at balance |
| ota1.vx_cap | capacitance per side from vx1 into the OTA (gates, switches, wiring), choppers static (F) |
| ota2.* | the same for OTA2 in the second integrator, v2 against vx2, loaded by the comparator |
| int2.freq, gain_re, gain_im | second integrator's whole transfer (v2p - v2n)/(v1p - v1n), same run and grid |
| paths.a/b/c.offset | input-referred offset the path adds in its plain state (V, as vx1p - vx1n at balance) |
| paths.a/b/c.cg | capacitance per side of the path's inner gate nodes, which its input chopper swaps (F) |
| paths.a/b/c.gm | transconductance d(i_foldp - i_foldn)/d(vx1p - vx1n) of the path's pair in situ (S) |
| paths.load_offset | OTA1's input offset with every path plain, less the three path offsets (V) |
| chop.a/b/c | delay from the 50 % point of the rising CLK pin edge to the crossing of the path's phases (s) |
| dac.delay | delay from the rising CLK pin edge to the zero crossing of d1p - d1n (s) |
| dac.edge | 10 % to 90 % time of the d1p - d1n step (s) |
| dac.delay1_rise, delay1_fall | dac.delay for the bit rising (DOUT going high, d1p - d1n falling) and falling alone (s) |
| dac.edge1_rise, edge1_fall | dac.edge for each direction of the bit alone (s) |
| dac.area1_rise, area1_fall | area time of the d1p - d1n step for each direction: the integral of (ideal step at the rising CLK pin edge - step) over the step's height, the delay of the ideal step that moves the same charge (s) |
| dac.delay2_*, edge2_*, area2_* | the same for d2p - d2n, which rises with the bit (s) |
| dac.level1, level2 | settled DAC1 and DAC2 node levels, differential peak, the mean of both signs (V) |
| dac.level1_pos, level1_neg, ... | the same for the positive and the negative bits alone, as magnitudes (V) |
| noise.freq | frequency grid of the noise spectra, 1 kHz to 100 MHz (Hz) |
| noise.ota1_chopped | OTA1's input-referred PSD from its paths (pairs, tails, chopper switches) (V^2/Hz) |
| noise.ota1_unchopped | the same from every other device of OTA1 and from the bias cell (V^2/Hz) |
| noise.ota2 | OTA2's input-referred PSD at vx2 (V^2/Hz) |
| notes | list of sentences on anything measured other than as named above |
| cpu | CPU seconds of each deck and their total |
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

DECKS = Path("tb/model")
PATHS = ("a", "b", "c")

# name: cell file, instances, and the two nodes between which they are measured
RESISTORS = {
    "rin": ("cells/int1.spice", ("Xrip1", "Xrip2"), ("inp", "vx1p")),
    "rdac1": ("cells/int1.spice", ("Xrdp",), ("d1p", "vx1p")),
    "rg": ("cells/int1.spice", ("Xrgn",), ("v2n", "vx1p")),
    "r2": ("cells/int2.spice", ("Xr2p",), ("v1p", "vx2p")),
    "rd2": ("cells/int2.spice", ("Xrdp",), ("d2p", "vx2p")),
    "rcm2": ("cells/int2.spice", ("Xrcp",), ("vx2p", "vss")),
    "ra": ("cells/comparator.spice", ("Xrap",), ("v2p", "cp")),
    "rb": ("cells/comparator.spice", ("Xrbp",), ("d2n", "cp")),
}
CAPACITORS = {
    "cin": ("cells/int1.spice", ("Xcmp", "Xcmn"), ("mp", "mn")),
    "c1": ("cells/int1.spice", ("Xc1p",), ("vx1p", "v1p")),
    "c2": ("cells/int2.spice", ("Xc2p",), ("vx2p", "v2p")),
}
KIT_PASSIVES = ("rppd", "cap_cmim")

# the schematic passives of each integrator, and the pins by which the deck reaches them
REPLICAS = {
    "int1_passives": ("cells/int1.spice", ("inp", "inn", "d1p", "d1n", "v2p", "v2n", "v1p", "v1n",
                                           "vx1p", "vx1n", "vss")),
    "int2_passives": ("cells/int2.spice", ("v1p", "v1n", "d2p", "d2n", "v2p", "v2n", "vx2p", "vx2n",
                                           "vss")),
}

# operating-point checks of the in-situ deck
# V, output common mode against vcm, as loop1 and loop2 hold each OTA's. Under mismatch OTA2's
# CMFB leaves its output up to about 70 mV off (tt, sample 6), which is no railed state.
COMMON_MODE_LIMITS = {"cm_error_v1": 0.05, "cm_error_v2": 0.1}
BALANCE_LIMIT = 1e-3  # V, differential output left by the slow servos
POWER_UP_DRIFT = 0.02  # V, pin voltages at the end of power-up against the held point
NOISE_SUM_TOLERANCE = 0.01

SETTLED = 0.05  # share of the DAC level within which a step must start and end

CAP_FREQUENCY = 1e8
GBW_FREQUENCY = 1e7
GAIN_TOP = 5.02e9  # Hz, the gain runs on the decade grid to 10 GHz and is kept to 5 GHz
OP_NODES = ("v(v1p)", "v(v1n)", "v(vx1p)", "v(vx1n)", "v(v2p)", "v(v2n)")
# From the operating point several mismatch samples at tt held their first bit for ten periods
# and toggled slowly for ten more, so the window runs long enough for several DAC edges of each
# direction after that.
MODULATOR_PERIODS = 31.5
MODULATOR_COLUMNS = ("v(clk)", "v(xdut.cha)", "v(xdut.chab)", "v(xdut.chb)", "v(xdut.chbb)",
                     "v(xdut.chc)", "v(xdut.chcb)", "v(xdut.d1p)", "v(xdut.d1n)", "v(xdut.d2p)",
                     "v(xdut.d2n)")


class ParamsError(Exception):
    pass


# reading simulator output

def read_raw(path):
    """Vectors of an ASCII rawfile (set filetype=ascii) by name, complex where the plot is."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            while index < len(lines) and not lines[index].startswith("Values:"):
                fields = lines[index].split()
                if len(fields) < 2:
                    raise ParamsError(f"{path} line {index + 1}: garbled variable")
                names.append(fields[1].lower())
                index += 1
            index += 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ParamsError(f"{path} has no values")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise ParamsError(f"{path} has no point count") from error
    if not names or len(names) != int(header.get("No. Variables", -1)):
        raise ParamsError(f"{path}: variable list does not match its count")
    complex_values = "complex" in header.get("Flags", "")

    values = []
    for number, line in enumerate(lines[index:], start=index + 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if complex_values:
                real, imag = fields[-1].split(",")
                values.append(complex(float(real), float(imag)))
            else:
                values.append(float(fields[-1]))
        except ValueError as error:
            raise ParamsError(f"{path} line {number}: {error}") from error
    if len(values) != points * len(names):
        raise ParamsError(f"{path}: {len(values)} values for {points} points of {len(names)} vectors")
    table = np.array(values).reshape(points, len(names))
    return {name: table[:, column] for column, name in enumerate(names)}


def read_scalars(path):
    """'name value' lines that a deck echoed; the last line must read 'done 1'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    scalars = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "failed":
            raise ParamsError(f"{path}: {' '.join(fields[1:])}")
        if len(fields) != 2:
            raise ParamsError(f"{path} line {number}: expected 'name value', got '{line}'")
        try:
            scalars[fields[0]] = float(fields[1])
        except ValueError as error:
            raise ParamsError(f"{path} line {number}: {error}") from error
    if scalars.get("done") != 1:
        raise ParamsError(f"{path}: the deck stopped before its end")
    return scalars


def read_columns(path, columns):
    """A wrdata table written with wr_vecnames and wr_singlescale, by column name."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    if len(rows) < 3:
        raise ParamsError(f"{path} has fewer than two rows")
    header = [name.lower() for name in rows[0]]
    for name in ("time",) + tuple(columns):
        if name not in header:
            raise ParamsError(f"{path} has no column {name}")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise ParamsError(f"{path}: {error}") from error
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ParamsError(f"{path}: incomplete or non-finite rows")
    if np.any(np.diff(table[:, header.index("time")]) <= 0):
        raise ParamsError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ("time",) + tuple(columns)}


# decks

def fill(template, values):
    """The template with each $NAME token replaced; a token without a value is an error."""
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise ParamsError(f"deck token ${name} has no value")
        return str(values[name])
    return re.sub(r"\$([A-Z][A-Z0-9_]*)", replace, template)


def cell_instances(text):
    """Instance lines of a cell, comments dropped, by lower-case name."""
    instances = {}
    for line in text.splitlines():
        fields = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if fields and fields[0][0] in "Xx":
            instances[fields[0].lower()] = fields
    return instances


def kit_passive(fields):
    """(nodes, model, parameters) of an instance line of a kit resistor or capacitor."""
    for index, field in enumerate(fields):
        if field in KIT_PASSIVES:
            return fields[1:index], field, fields[index + 1:]
    raise ParamsError(f"{fields[0]} is not a kit resistor or capacitor")


def measured_group(name, cell_text, instances, terminals, kind):
    """Instance lines of one passive between its two test nodes, inner nodes kept apart.

    A resistor's body node goes to ground and its far terminal to the 0.25 V node; a
    capacitor's far terminal goes to ground.
    """
    table = cell_instances(cell_text)
    near = f"{kind}a_{name}"
    far = f"{kind}b_{name}" if kind == "r" else "0"
    lines = []
    for instance in instances:
        fields = table.get(instance.lower())
        if fields is None:
            raise ParamsError(f"the cell has no {instance}")
        nodes, model, parameters = kit_passive(fields)
        if model != ("rppd" if kind == "r" else "cap_cmim"):
            raise ParamsError(f"{instance} is {model}")
        mapped = []
        for position, node in enumerate(nodes):
            if model == "rppd" and position == 2:
                mapped.append("0")
            elif node == terminals[0]:
                mapped.append(near)
            elif node == terminals[1]:
                mapped.append(far)
            else:
                mapped.append(f"{name}_{node}")
        lines.append(" ".join([f"X{name}_{instance.lower()}"] + mapped + [model] + parameters))
    return lines


def passives_netlist(root):
    lines = []
    for name, (cell, instances, terminals) in RESISTORS.items():
        lines.append(f"* {name}: {' '.join(instances)} of {cell}")
        lines.append(f"Vr_{name} ra_{name} 0 0.35")
        lines.append(f"Vs_{name} rb_{name} 0 0.25")
        lines += measured_group(name, (root / cell).read_text(), instances, terminals, "r")
    for name, (cell, instances, terminals) in CAPACITORS.items():
        lines.append(f"* {name}: {' '.join(instances)} of {cell}")
        lines.append(f"Vc_{name} ca_{name} 0 dc 0 ac 1")
        lines += measured_group(name, (root / cell).read_text(), instances, terminals, "c")
    return "\n".join(lines) + "\n"


def replica(name, cell_text, pins):
    """A subcircuit of the cell's kit passives alone, reached through the given pins.

    Every node of those passives must be one of the pins or lie inside the cell.
    """
    cell_pins = set()
    body = []
    for line in cell_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell_pins = set(fields[2:])
    for fields in cell_instances(cell_text).values():
        if not any(field in KIT_PASSIVES for field in fields):
            continue
        nodes, model, parameters = kit_passive(fields)
        for node in nodes:
            if node in cell_pins and node not in pins:
                raise ParamsError(f"{fields[0]} of {name} reaches pin {node}, which the replica lacks")
        body.append(" ".join([fields[0]] + nodes + [model] + parameters))
    if not body:
        raise ParamsError(f"{name}: the cell has no kit passives")
    return "\n".join([f".subckt {name} {' '.join(pins)}"] + body + [f".ends {name}"]) + "\n"


def subckt_devices(netlist, name):
    """Instances of one subcircuit of a flat netlist: lower-case name to (model, nodes)."""
    devices = {}
    inside = False
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1:
            inside = fields[1] == name
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            for index, field in enumerate(fields[1:], start=1):
                if "=" in field:
                    break
            else:
                index = len(fields)
            devices[fields[0]] = (fields[index - 1], fields[1:index - 1])
    if not devices:
        raise ParamsError(f"the netlist has no subcircuit {name}")
    return devices


def pair_devices(devices):
    """Instances of each path's input pair in the extracted first integrator, by gate node."""
    pairs = {}
    for path in PATHS:
        for side in "pn":
            gate = f"xota_xp{path}_g{side}"
            found = [name for name, (model, nodes) in devices.items()
                     if model == "sg13_lv_pmos" and len(nodes) == 4 and nodes[1] == gate]
            if not found:
                raise ParamsError(f"no pair device on {gate}; params needs the extracted first integrator")
            pairs[path + side] = found
    return pairs


def gm_expression(names):
    """ngspice expression for the mean transconductance of a pair's two devices."""
    terms = [f"@n.xdut.{name}.nsg13_lv_pmos[gm]" for name in names]
    return "0.5*(" + " + ".join(terms) + ")"


def resistor_owner(devices):
    """For each rppd segment of the extracted first integrator, whether it belongs to OTA1.

    Segments join through unnamed nets (net_...) into one resistor. A resistor that touches a
    net of the OTA (xota_...) is the OTA's, the rest are the integrator's input, DAC and
    resonator resistors.
    """
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    segments = {name: nodes[:2] for name, (model, nodes) in devices.items() if model == "rppd"}
    for name, nodes in segments.items():
        parent[find("@" + name)] = find("@" + name)
        for node in nodes:
            if node.startswith("net_"):
                parent[find("@" + name)] = find(node)
    touches_ota = {}
    for name, nodes in segments.items():
        root = find("@" + name)
        touches_ota[root] = touches_ota.get(root, False) or any(node.startswith("xota_") for node in nodes)
    return {name: touches_ota[find("@" + name)] for name in segments}


def noise_owner(vector):
    """Dotted path of the element that owns a per-generator noise vector.

    onoise_n.xdut.x9.nsg13_lv_pmos belongs to xdut.x9 (the kit's MOS wraps one compiled device),
    onoise_r.xdut.x19.r1 to xdut.x19.r1 and onoise_rsp to rsp.
    """
    name = vector[len("onoise_"):]
    kind, dot, path = name.partition(".")
    if not dot:
        return name
    if kind == "n":
        return path.rpartition(".")[0]
    return path


def generator_totals(table):
    """The per-generator noise vectors that are totals, not one of a device's sources."""
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    totals = []
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in present for cut in range(1, len(parts))):
            continue
        totals.append(name)
    return totals


def split_noise(table, classify, tolerance=NOISE_SUM_TOLERANCE):
    """Output noise PSD summed per group, checked to add up to the total.

    classify maps an owner instance to a group name or None (not reported).
    """
    totals = generator_totals(table)
    if not totals:
        raise ParamsError("the noise plot holds no per-generator vectors")
    groups = {}
    whole = np.zeros(len(table["frequency"]))
    for name in totals:
        power = np.abs(table[name]) ** 2
        whole += power
        group = classify(noise_owner(name))
        if group is not None:
            groups[group] = groups.get(group, 0) + power
    spectrum = np.abs(table["onoise_spectrum"]) ** 2
    error = np.max(np.abs(whole / spectrum - 1))
    if not error <= tolerance:
        raise ParamsError(f"per-generator noise adds up to the total only within {error * 100:.3g} %")
    return groups


# measures

def swing(output, offset):
    """Differential output (peak) where the incremental gain has fallen to a tenth of its value
    at balance, the smaller of the two directions, and that gain at balance."""
    order = np.argsort(output)
    output, offset = output[order], offset[order]
    if np.any(np.diff(output) <= 0) or not output[0] < 0 < output[-1]:
        raise ParamsError("the DC sweep is not monotonic through balance")
    gain = np.abs(np.gradient(output, offset))
    peak = float(np.interp(0.0, output, gain))
    centre = int(np.searchsorted(output, 0.0))
    levels = []
    for step, index in ((1, centre), (-1, centre - 1)):
        while 0 <= index + step < len(gain) and gain[index + step] > peak / 10:
            index += step
        if not 0 <= index + step < len(gain):
            raise ParamsError("the DC sweep ends before the gain falls to a tenth")
        share = (gain[index] - peak / 10) / (gain[index] - gain[index + step])
        levels.append(abs(output[index] + share * (output[index + step] - output[index])))
    return float(min(levels)), peak


def crossings(time, values, level=0.0, direction=0):
    """Times where values cross level by linear interpolation; direction +1 rising, -1 falling."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def preceding(edges, times):
    """The latest edge before each time; every time must have one."""
    position = np.searchsorted(edges, times) - 1
    if np.any(position < 0):
        raise ParamsError("an event precedes the first clock edge")
    return edges[position]


def full_swings(time, values, threshold, settle=0.3e-9):
    """Zero crossings of a differential signal that go from beyond -threshold to beyond
    +threshold (or back) within settle on either side.

    While the latches settle after the operating point, node pairs wander near each other
    without a real change of state, and those crossings are left out.
    """
    times = crossings(time, values)
    before = np.interp(times - settle, time, values)
    after = np.interp(times + settle, time, values)
    full = (np.abs(before) > threshold) & (np.abs(after) > threshold) & (before * after < 0)
    return times[full]


def chop_delays(time, drive, clock_edges, vdd):
    """Delay from the preceding rising clock edge to each rail-to-rail swing of a chopper drive."""
    times = full_swings(time, drive, 0.5 * vdd)
    times = times[times > clock_edges[0]]
    if times.size == 0:
        raise ParamsError("a chopper never switched")
    return times - preceding(clock_edges, times)


def dac_steps(time, differential, clock_edges, period):
    """Each change of state of a DAC node pair: its sign, its delay from the preceding rising
    clock edge, its 10-90 % edge and its area time.

    The area time is the integral of the difference between an ideal step at the clock edge
    and the measured step, over the step's height: the delay of the ideal step that moves the
    same charge. Each step is read within 0.4 of a period on either side of its zero crossing,
    and a step that does not start and end within SETTLED of the median level is left out:
    from the operating point the DAC nodes start at zero and make a half step in the first
    period.
    """
    changes = full_swings(time, differential, 0.5 * np.max(np.abs(differential)))
    changes = changes[changes > clock_edges[0] + 0.5 * period]
    if not changes.size:
        return np.zeros((0, 4))
    starts = np.interp(changes - 0.4 * period, time, differential)
    ends = np.interp(changes + 0.4 * period, time, differential)
    level = np.median(np.abs(np.concatenate([starts, ends])))
    settled = (np.abs(np.abs(starts) / level - 1) < SETTLED) & (np.abs(np.abs(ends) / level - 1) < SETTLED)
    steps = []
    for change, start, end in zip(changes[settled], starts[settled], ends[settled]):
        before, after = change - 0.4 * period, change + 0.4 * period
        window = (time > before) & (time < after)
        step = end - start
        rise = crossings(time[window], differential[window], start + 0.1 * step)
        fall = crossings(time[window], differential[window], start + 0.9 * step)
        if rise.size != 1 or fall.size != 1:
            raise ParamsError(f"the DAC step at {change * 1e9:.3f} ns is not monotonic")
        clock = preceding(clock_edges, np.array([change]))[0]
        inside = np.concatenate([[before], time[window], [after]])
        values = np.concatenate([[start], differential[window], [end]])
        area_time = before - clock + np.trapezoid((end - values) / step, inside)
        steps.append((np.sign(step), change - clock, fall[0] - rise[0], area_time))
    return np.array(steps).reshape(-1, 4)


def dac_timing(time, differential, clock_edges, period):
    """Delay and 10-90 % edge of a DAC node pair, averaged over its changes of state."""
    steps = dac_steps(time, differential, clock_edges, period)
    if len(steps) < 4:
        raise ParamsError(f"the DAC changed {len(steps)} times, too few to time it")
    return float(np.mean(steps[:, 1])), float(np.mean(steps[:, 2]))


def dac_edges(time, differential, clock_edges, period, rising_bit):
    """Delay, 10-90 % edge and area time of a DAC node pair for each direction of the bit.

    rising_bit is the sign of the pair's step when the bit rises (-1 for DAC1, +1 for DAC2).
    Returns {"rise": {"delay", "edge", "area"}, "fall": {...}}, each the mean of its steps.
    """
    steps = dac_steps(time, differential, clock_edges, period)
    edges = {}
    for direction, sign in (("rise", rising_bit), ("fall", -rising_bit)):
        chosen = steps[steps[:, 0] == sign]
        if len(chosen) < 2:
            raise ParamsError(f"the DAC moved {len(chosen)} times with the bit's {direction}, too few to time it")
        edges[direction] = {"delay": float(np.mean(chosen[:, 1])), "edge": float(np.mean(chosen[:, 2])),
                            "area": float(np.mean(chosen[:, 3]))}
    return edges


def settled_levels(time, differential, sample_times):
    """Mean of the positive and of the negative settled levels (both as magnitudes)."""
    values = np.interp(sample_times, time, differential)
    positive, negative = values[values > 0], values[values < 0]
    if positive.size < 2 or negative.size < 2:
        raise ParamsError("the DAC held too few bits of each sign")
    return float(np.mean(positive)), float(-np.mean(negative))


def capacitance(frequency, admittance, at=CAP_FREQUENCY):
    """Im(Y)/omega at one frequency of an AC grid."""
    index = np.flatnonzero(np.isclose(frequency.real, at, rtol=1e-6))
    if index.size != 1:
        raise ParamsError(f"the AC grid has no point at {at:g} Hz")
    return float(admittance[index[0]].imag / (2 * math.pi * at))


def gain_bandwidth(frequency, gain, at=GBW_FREQUENCY):
    """|gain| times frequency at one point of the grid, log-interpolated.

    In situ the magnitude flattens near 1 (the network feeds vx through to v), so the unity
    crossing moves by tens of MHz with mismatch, while this product holds within a few percent.
    """
    logf = np.log(frequency.real)
    if not logf[0] <= math.log(at) <= logf[-1]:
        raise ParamsError(f"the gain grid does not reach {at:g} Hz")
    return float(at * math.exp(np.interp(math.log(at), logf, np.log(np.abs(gain)))))


def on_grid(source_frequency, values, frequency):
    """values of a finer or equal grid taken at the points of another grid."""
    index = []
    for point in frequency:
        match = np.flatnonzero(np.isclose(source_frequency.real, point.real, rtol=1e-6))
        if match.size != 1:
            raise ParamsError(f"no AC point at {point.real:g} Hz")
        index.append(match[0])
    return values[np.array(index)]


# running

class Runner:
    """Writes and runs the decks in the work folder and keeps their CPU time."""

    def __init__(self, root, work, tokens):
        self.root = root
        self.work = work
        self.tokens = tokens
        self.cpu = {}

    def run(self, deck, label, files=None, tokens=None):
        folder = self.work / label
        folder.mkdir(parents=True, exist_ok=True)
        for name in folder.iterdir():
            if name.is_file():
                name.unlink()
        for name, text in (files or {}).items():
            (folder / name).write_text(text)
        template = (self.root / DECKS / deck).read_text()
        (folder / "deck.sp").write_text(fill(template, self.tokens | (tokens or {})))

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[label] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        log = (folder / "run.log").read_text(errors="replace")
        if result.returncode != 0:
            raise ParamsError(f"ngspice exited with {result.returncode} on {label}; see {folder / 'run.log'}")
        for line in log.splitlines():
            if re.match(r"\s*error\b", line, re.IGNORECASE):
                raise ParamsError(f"{label}: {line.strip()}")
        return folder, log


def schematic_cells(root):
    """Cells that the decks read from cells/, because $SIGNOFF_NETLIST holds int1 alone."""
    cells = set()
    for deck in sorted((root / DECKS).glob("*.sp")):
        cells.update(re.findall(r"^\.include cells/(\w+)\.spice", deck.read_text(), re.MULTILINE))
    return sorted(cells)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParamsError(f"run under signoff: {' '.join(missing)} not set")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def measure_passives(runner):
    folder, _ = runner.run("passives.sp", "passives", files={"passives.spice": passives_netlist(runner.root)},
                           tokens={"RESISTORS": " ".join(RESISTORS), "CAPACITORS": " ".join(CAPACITORS)})
    scalars = read_scalars(folder / "scalars.txt")
    resistors = {name: scalars[f"r_{name}"] for name in RESISTORS}
    capacitors = {name: scalars[f"c_{name}"] for name in CAPACITORS}
    return resistors, capacitors


def nodeset(table):
    """.nodeset lines for every circuit node of an operating-point rawfile."""
    lines = []
    for name, values in table.items():
        if name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={values[0].real:.12g}")
    return "\n".join(lines) + "\n"


def measure_integrators(runner, devices):
    pairs = pair_devices(devices)
    replicas = "".join(replica(name, (runner.root / cell).read_text(), pins)
                       for name, (cell, pins) in REPLICAS.items())
    tokens = {f"GM_{path.upper()}": gm_expression(pairs[path + "p"] + pairs[path + "n"]) for path in PATHS}
    files = {"replicas.spice": replicas, "nodeset.spice": "* none in the first pass\n"}

    # pass 1: power-up with the fast servos
    folder, _ = runner.run("integrators.sp", "integrators_op", files=files,
                           tokens=tokens | {"PASS": 1, "HOLD1": 0, "HOLD2": 0})
    first = read_scalars(folder / "scalars.txt")
    powered = read_raw(folder / "op.raw")

    # pass 2: every solve starts from where pass 1 ended
    files["nodeset.spice"] = nodeset(powered)
    tokens |= {"PASS": 2, "HOLD1": f"{first['hold_1']:.12g}", "HOLD2": f"{first['hold_2']:.12g}"}
    folder, log = runner.run("integrators.sp", "integrators", files=files, tokens=tokens)
    if "Transient op started" in log:
        raise ParamsError("a DC solve of the held integrators fell back to a transient, which rails them")
    scalars = read_scalars(folder / "scalars.txt")
    held = read_raw(folder / "op.raw")
    moved = max(abs(held[node][0] - powered[node][0]) for node in OP_NODES)
    if moved > POWER_UP_DRIFT:
        raise ParamsError(f"the held operating point lies {moved * 1e3:.3g} mV from the end of power-up")
    for name, limit in COMMON_MODE_LIMITS.items():
        if abs(scalars[name]) > limit:
            raise ParamsError(f"{name} = {scalars[name] * 1e3:.1f} mV, the CMFB did not hold")
    for name in ("v1_differential", "v2_differential"):
        if abs(scalars[name]) > BALANCE_LIMIT:
            raise ParamsError(f"{name} = {scalars[name] * 1e3:.2f} mV, the servo did not balance")
    return folder, scalars, pairs


def ota_block(gain_frequency, gain, sweep, admittance, reference, frequency_cap):
    kept = gain_frequency.real <= GAIN_TOP
    gain_frequency, gain = gain_frequency[kept], gain[kept]
    dc_gain = float(abs(gain[0]))
    output, offset = sweep
    level, _ = swing(output, offset)
    return {
        "freq": gain_frequency.real.tolist(),
        "gain_re": gain.real.tolist(),
        "gain_im": gain.imag.tolist(),
        "dc_gain": dc_gain,
        "gbw": gain_bandwidth(gain_frequency, gain),
        "swing": level,
        "vx_cap": capacitance(frequency_cap, admittance - reference),
    }


def read_sweep(folder, stem, output, offset):
    up = read_raw(folder / f"{stem}_up.raw")
    down = read_raw(folder / f"{stem}_down.raw")
    return (np.concatenate([down[output][::-1], up[output][1:]]).real,
            np.concatenate([down[offset][::-1], up[offset][1:]]).real)


def first_integrator_classes(devices):
    owners = resistor_owner(devices)

    def classify(owner):
        parts = owner.split(".")
        if parts[0] == "xbias":
            return "ota1_unchopped"
        if parts[0] == "xdut" and len(parts) > 1:
            model, nodes = devices.get(parts[1], (None, ()))
            if model in ("sg13_lv_pmos", "sg13_lv_nmos"):
                inside = any(node.startswith("xota_xp") for node in nodes)
                return "ota1_chopped" if inside else "ota1_unchopped"
            if model == "rppd":
                return "ota1_unchopped" if owners[parts[1]] else "network"
            return None
        if parts[:2] == ["xint2", "xota"]:
            return "ota2"
        return None
    return classify


def results_integrators(folder, scalars, devices):
    gain = read_raw(folder / "gain.raw")
    beta1 = read_raw(folder / "beta1.raw")
    beta2 = read_raw(folder / "beta2.raw")
    admittance = read_raw(folder / "vx_admittance.raw")
    gates = read_raw(folder / "gates.raw")
    frequency = gain["frequency"]

    ota1 = ota_block(frequency, gain["a1"], read_sweep(folder, "sweep1", "v1d", "vx1d"),
                     admittance["y1"], admittance["y1_ref"], admittance["frequency"])
    ota2 = ota_block(frequency, gain["a2"], read_sweep(folder, "sweep2", "v2d", "vx2d"),
                     admittance["y2"], admittance["y2_ref"], admittance["frequency"])
    kept = frequency.real <= GAIN_TOP
    int2 = {"freq": frequency[kept].real.tolist(), "gain_re": gain["h2"][kept].real.tolist(),
            "gain_im": gain["h2"][kept].imag.tolist()}

    plain = scalars["vos_plain"]
    paths = {}
    for path in PATHS:
        paths[path] = {
            "offset": 0.5 * (plain - scalars[f"vos_crossed_{path}"]),
            "cg": capacitance(gates["frequency"], gates[f"yg_{path}"]),
            "gm": scalars[f"gm_{path}"],
        }
    paths["load_offset"] = plain - sum(paths[path]["offset"] for path in PATHS)

    # Each OTA's own generators reach its output as -A (vx + e) with vx = beta v, so the
    # input-referred PSD is the output PSD times |1/A + beta|^2.
    classify = first_integrator_classes(devices)
    noise = {}
    for output, loop, key, groups in (("v1", beta1, "1", ("ota1_chopped", "ota1_unchopped")),
                                      ("v2", beta2, "2", ("ota2",))):
        table = read_raw(folder / f"noise_{output}.raw")
        grid = table["frequency"]
        refer = np.abs(1 / on_grid(frequency, gain["a" + key], grid)
                       + on_grid(loop["frequency"], loop["beta" + key], grid)) ** 2
        parts = split_noise(table, classify)
        if output == "v1" and not np.all(parts.get("network", 0) > 0):
            raise ParamsError("the integrator's rppd resistors made no noise")
        for group in groups:
            if group not in parts:
                raise ParamsError(f"no noise generator of {group}")
            noise[group] = (parts[group] * refer).tolist()
        noise["freq"] = grid.real.tolist()
    noise = {key: noise[key] for key in ("freq", "ota1_chopped", "ota1_unchopped", "ota2")}
    return ota1, ota2, int2, paths, noise


def measure_modulator(runner, vdd):
    """Chopper and DAC timing from one short run, from the operating point if it converges."""
    for ramp in (0, 1):
        periods = MODULATOR_PERIODS + (8 if ramp else 0)
        folder, log = runner.run("modulator.sp", "modulator_ramp" if ramp else "modulator",
                                 tokens={"RAMP": ramp, "PERIODS": periods})
        if ramp or "Transient op started" not in log:
            break
    scalars = read_scalars(folder / "scalars.txt")
    table = read_columns(folder / "modulator.dat", MODULATOR_COLUMNS)
    time = table["time"]
    period = scalars["tper"]
    clock_edges = crossings(time, table["v(clk)"], 0.5 * vdd, direction=1)
    if clock_edges.size < int(MODULATOR_PERIODS):
        raise ParamsError(f"only {clock_edges.size} rising clock edges at the CLK pin")

    chop = {path: float(np.mean(chop_delays(time, table[f"v(xdut.ch{path})"] - table[f"v(xdut.ch{path}b)"],
                                             clock_edges, vdd)))
            for path in PATHS}

    d1 = table["v(xdut.d1p)"] - table["v(xdut.d1n)"]
    d2 = table["v(xdut.d2p)"] - table["v(xdut.d2n)"]
    delay, edge = dac_timing(time, d1, clock_edges, period)
    dac = {"delay": delay, "edge": edge}
    for number, values, rising_bit in ((1, d1, -1), (2, d2, 1)):
        for direction, figures in dac_edges(time, values, clock_edges, period, rising_bit).items():
            dac |= {f"{name}{number}_{direction}": value for name, value in figures.items()}
    # each bit is settled just before the next falling edge, which is where it may change
    samples = clock_edges[1:] + 0.5 * period - 0.1e-9
    samples = samples[samples < time[-1]]
    for name, values in (("level1", d1), ("level2", d2)):
        positive, negative = settled_levels(time, values, samples)
        dac |= {name: 0.5 * (positive + negative), f"{name}_pos": positive, f"{name}_neg": negative}
    return chop, dac, folder.name


def measure(root, env, timing=True):
    """Every parameter; without timing, the chopping and DAC timing (the whole-modulator run) is
    left out, for a caller that reads it off a run of its own."""
    work = Path(env["SIGNOFF_DIR"])
    tokens = {"SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
              "ROOT": str(root)}
    runner = Runner(root, work, tokens)
    devices = subckt_devices(Path(env["SIGNOFF_NETLIST"]).read_text(), "int1")

    resistors, capacitors = measure_passives(runner)
    folder, scalars, _ = measure_integrators(runner, devices)
    ota1, ota2, int2, paths, noise = results_integrators(folder, scalars, devices)
    chop, dac, modulator_run = measure_modulator(runner, float(env["SIGNOFF_VDD"])) if timing else ({}, {}, None)

    notes = [
        "gm is read from the extracted pair devices at the in-situ operating point, the mean of the two",
        "vx_cap and cg are Im(Y)/omega at 100 MHz, vx_cap less the schematic passives' own admittance",
        f"blocks simulated from their schematics in cells/: {', '.join(schematic_cells(root))}",
    ]
    if modulator_run is None:
        notes.append("chop and dac are not measured here")
    elif modulator_run == "modulator":
        notes.append(f"chop and dac come from {MODULATOR_PERIODS:g} periods from the operating point with "
                     "the integrators released from balance, in which paths b and c chop at least twice each")
    else:
        notes.append("the modulator's operating point did not converge, so chop and dac come from a run "
                     "that started from a supply ramp")
    seed = env["SIGNOFF_SEED"]
    runner.cpu["total"] = sum(runner.cpu.values())
    return {
        "corner": env["SIGNOFF_CORNER"],
        "temp": float(env["SIGNOFF_TEMP"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        "seed": int(seed) if seed else None,
        "resistors": resistors,
        "capacitors": capacitors,
        "ota1": ota1,
        "ota2": ota2,
        "int2": int2,
        "paths": paths,
        "chop": chop,
        "dac": dac,
        "noise": noise,
        "notes": notes,
        "cpu": runner.cpu,
    }


# printing

def noise_at(params, key, frequency):
    grid = np.array(params["noise"]["freq"])
    return math.sqrt(float(np.interp(math.log(frequency), np.log(grid), params["noise"][key])))


def figures(params):
    """The scalars to print, by name with its unit, scaled to that unit."""
    out = {}
    for name, value in params["resistors"].items():
        out[f"{name}_kohm"] = value / 1e3
    for name, value in params["capacitors"].items():
        out[f"{name}_pf"] = value * 1e12
    for ota in ("ota1", "ota2"):
        block = params[ota]
        out[f"{ota}_dc_gain_db"] = 20 * math.log10(block["dc_gain"])
        out[f"{ota}_gbw_mhz"] = block["gbw"] / 1e6
        out[f"{ota}_swing_v"] = block["swing"]
        out[f"{ota}_vx_cap_ff"] = block["vx_cap"] * 1e15
    for path in PATHS:
        out[f"path_{path}_offset_uv"] = params["paths"][path]["offset"] * 1e6
        out[f"path_{path}_cg_ff"] = params["paths"][path]["cg"] * 1e15
        out[f"path_{path}_gm_ms"] = params["paths"][path]["gm"] * 1e3
    out["load_offset_uv"] = params["paths"]["load_offset"] * 1e6
    for path in PATHS:
        out[f"chop_{path}_delay_ps"] = params["chop"][path] * 1e12
    out["dac_delay_ns"] = params["dac"]["delay"] * 1e9
    out["dac_edge_ps"] = params["dac"]["edge"] * 1e12
    for number in (1, 2):
        for direction in ("rise", "fall"):
            out[f"dac{number}_{direction}_delay_ns"] = params["dac"][f"delay{number}_{direction}"] * 1e9
            out[f"dac{number}_{direction}_area_ns"] = params["dac"][f"area{number}_{direction}"] * 1e9
            out[f"dac{number}_{direction}_edge_ps"] = params["dac"][f"edge{number}_{direction}"] * 1e12
        out[f"dac{number}_area_skew_ps"] = (params["dac"][f"area{number}_rise"]
                                            - params["dac"][f"area{number}_fall"]) * 1e12
    for name in ("level1", "level1_pos", "level1_neg", "level2", "level2_pos", "level2_neg"):
        out[f"dac_{name}_v"] = params["dac"][name]
    for key in ("ota1_chopped", "ota1_unchopped", "ota2"):
        out[f"noise_{key}_10khz_nv"] = noise_at(params, key, 1e4) * 1e9
        out[f"noise_{key}_1mhz_nv"] = noise_at(params, key, 1e6) * 1e9
    out["temp_c"] = params["temp"]
    out["vdd_v"] = params["vdd"]
    if params["seed"] is not None:
        out["seed"] = params["seed"]
    out["cpu_s"] = params["cpu"]["total"]
    return out


def check_finite(value, where="params"):
    """Every number in the nested result must be finite."""
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        if not value:
            raise ParamsError(f"{where} is empty")
        for index, item in enumerate(value):
            check_finite(item, f"{where}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise ParamsError(f"{where} is {value}")
    elif value is not None and not isinstance(value, str):
        raise ParamsError(f"{where} has type {type(value).__name__}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--print", action="store_true", help="print each scalar as 'name = value'")
    args = parser.parse_args(argv)
    try:
        env = environment()
        params = measure(Path.cwd(), env)
        check_finite(params)
        printed = figures(params)
        check_finite(printed, "printed")
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"params: no value for {error}", file=sys.stderr)
        return 1
    (Path(env["SIGNOFF_DIR"]) / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    if args.print:
        for name, value in printed.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
