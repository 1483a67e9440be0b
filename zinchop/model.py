"""Model figures at one corner: SNDR with its budget, the folded interferer, and the sweeps.

    python -m zinchop.model sndr          the sndr rows and the in-band budget
    python -m zinchop.model fold          the fold rows (one mismatch sample)
    python -m zinchop.model interferer    the interferer sweep near fs/13 and fs/26

Every run first simulates the blocks at the signoff corner (zinchop.params), so each figure
is a model estimate on parameters from the transistors of that same run.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from zinchop import budget, loop, params, spectrum

PERIODS = 2 ** 16
TONE_HZ = 200e3
AMPLITUDE_FS = 0.5  # -6 dBFS
FOLD_OFFSET_HZ = 0.3e6
SWEEP_OFFSETS_HZ = (0.1e6, 0.3e6, 0.7e6, 1.5e6)


def cpu_seconds():
    """CPU time of this process and of the simulations it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def seed():
    """Noise seed of this run: the mismatch sample's own, or 1 at a corner without mismatch."""
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""))


def sndr(values):
    frequency = spectrum.coherent(TONE_HZ, loop.SAMPLE_RATE, PERIODS)
    figure, signal_dbfs, error_dbfs, result = budget.inband(values, loop.Options(seed=seed()), PERIODS, frequency)
    lines, below, total = budget.lines(values, PERIODS, frequency, seed())
    print("note: model estimate from block simulations at this corner; noise enters as seeded sequences")
    for note in result.notes:
        print(f"note: {note}")
    report("sndr_db", figure)
    report("signal_dbfs", signal_dbfs)
    report("inband_error_dbfs", error_dbfs)
    for name, value in lines.items():
        report(f"budget_{name}_dbfs", value)
        if below.get(name):
            print(f"note: budget line {name} is an upper bound, scaled up it did not lift the floor")
    report("budget_total_dbfs", total)
    report("budget_sndr_db", signal_dbfs - total)
    report("clipped_edges", result.clipped)
    report("v1_peak_v", float(np.max(np.abs(result.v1))))
    report("v2_peak_v", float(np.max(np.abs(result.v2))))


def folded(values, offset, near):
    """Level of the in-band tone folded from a -6 dBFS interferer at near + offset."""
    interferer = spectrum.coherent(near + offset, loop.SAMPLE_RATE, PERIODS)
    result = loop.Loop(values, loop.Options(seed=seed())).run(PERIODS, loop.tone(AMPLITUDE_FS, interferer))
    freq, power = spectrum.spectrum(result.bits, loop.SAMPLE_RATE)
    image = abs(interferer - near)
    spur, spur_freq = spectrum.largest_spur_dbfs(freq, power)
    return {
        "interferer_hz": interferer,
        "image_hz": image,
        "tone_dbfs": spectrum.tone_dbfs(freq, power, image, loop.SAMPLE_RATE),
        "spur_dbfs": spur,
        "spur_hz": spur_freq,
        "inband_dbfs": spectrum.inband_dbfs(freq, power),
        "clipped_edges": result.clipped,
        "v1_peak_v": float(np.max(np.abs(result.v1))),
    }


def fold(values):
    figures = folded(values, FOLD_OFFSET_HZ, loop.SAMPLE_RATE / 13)
    print("note: model estimate, path mismatch from this run's mismatch sample of the block decks")
    for name, value in figures.items():
        report(name, value)


def interferer(values):
    print("note: model estimate; -6 dBFS interferer swept near fs/13 and fs/26")
    for label, near in (("fs13", loop.SAMPLE_RATE / 13), ("fs26", loop.SAMPLE_RATE / 26)):
        for offset in SWEEP_OFFSETS_HZ:
            figures = folded(values, offset, near)
            tag = f"{label}_plus_{offset / 1e6:g}mhz".replace(".", "p")
            report(f"tone_dbfs_{tag}", figures["tone_dbfs"])
            report(f"inband_dbfs_{tag}", figures["inband_dbfs"])
            report(f"clipped_edges_{tag}", figures["clipped_edges"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("job", choices=("sndr", "fold", "interferer"))
    parser.add_argument("--params", help="read block parameters from this JSON file instead of simulating")
    arguments = parser.parse_args()

    started = cpu_seconds()
    try:
        if arguments.params:
            with open(arguments.params) as handle:
                values = json.load(handle)
        else:
            values = params.measure(Path.cwd(), params.environment())
            params.check_finite(values)
            with open(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"), "w") as handle:
                json.dump(values, handle, indent=1)
        {"sndr": sndr, "fold": fold, "interferer": interferer}[arguments.job](values)
    except (loop.ModelError, params.ParamsError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    report("model_cpu_s", cpu_seconds() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
