"""Datasheet curves from the model on one corner's block parameters.

Usage: python tools/plots.py PARAMS_JSON OUTPUT_FOLDER   (needs matplotlib; make plots)
PARAMS_JSON is the params.json that the model bench writes into its run folder.
"""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from zinchop import chopping, loop, model, spectrum  # noqa: E402

PERIODS = 2 ** 16
LEVELS_DBFS = (-70, -60, -50, -40, -30, -20, -12, -9, -6, -4.5, -3, -2)
SIZE = (6.4, 3.6)


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=90)
    plt.close(figure)


def output_spectrum(values, folder):
    frequency = spectrum.coherent(model.TONE_HZ, loop.SAMPLE_RATE, PERIODS)
    result = loop.Loop(values, loop.Options()).run(PERIODS, loop.tone(model.AMPLITUDE_FS, frequency))
    freq, power = spectrum.spectrum(result.bits, loop.SAMPLE_RATE)
    figure_sndr, _ = spectrum.sndr_db(result.bits, loop.SAMPLE_RATE, frequency)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq[1:], 10 * np.log10(np.maximum(power[1:], 1e-20)), linewidth=0.6)
    for edge in spectrum.BAND:
        axis.axvline(edge, color="grey", linestyle=":")
    axis.set_xlim(1e4, loop.SAMPLE_RATE / 2)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"model output, -6 dBFS at 200 kHz, SNDR {figure_sndr:.1f} dB ({values.get('corner', '')})")
    save(figure, folder, "model_spectrum.png")


def sndr_against_level(values, folder):
    frequency = spectrum.coherent(model.TONE_HZ, loop.SAMPLE_RATE, PERIODS)
    figures = []
    for level in LEVELS_DBFS:
        result = loop.Loop(values, loop.Options()).run(PERIODS, loop.tone(10 ** (level / 20), frequency))
        figures.append(spectrum.sndr_db(result.bits, loop.SAMPLE_RATE, frequency)[0])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(LEVELS_DBFS, figures, marker="o")
    axis.axhline(66, color="grey", linestyle=":")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"model SNDR against input level, 200 kHz ({values.get('corner', '')})")
    axis.grid(True, alpha=0.3)
    save(figure, folder, "sndr_vs_level.png")


def fold_against_frequency(values, folder):
    offsets = np.linspace(0.1e6, 1.5e6, 8)
    figure, axis = plt.subplots(figsize=SIZE)
    for label, near in (("near fs/13", loop.SAMPLE_RATE / 13), ("near fs/26", loop.SAMPLE_RATE / 26)):
        levels = [model.folded(values, offset, near)["tone_dbfs"] for offset in offsets]
        axis.plot(offsets / 1e6, levels, marker="o", label=label)
    axis.axhline(-80, color="grey", linestyle=":")
    axis.set_xlabel("interferer offset from fs/13 or fs/26, equal to the image frequency (MHz)")
    axis.set_ylabel("folded tone (dBFS)")
    axis.set_title(f"model, -6 dBFS interferer ({values.get('corner', '')})")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, folder, "fold_vs_frequency.png")


def chopping_sequence(folder):
    states = np.array(chopping.states(2 * 26))
    figure, axis = plt.subplots(figsize=(SIZE[0], 2.4))
    for path, name in enumerate("ABC"):
        axis.step(np.arange(states.shape[0]), states[:, path] + 1.5 * (2 - path), where="post", label=name)
    axis.set_yticks([3.5, 2.0, 0.5], ["A", "B", "C"])
    axis.set_xlabel("clock period")
    axis.set_title("chopping states, one edge in every period")
    axis.grid(True, axis="x", alpha=0.3)
    save(figure, folder, "chop_sequence.png")


def main(params_path, folder):
    with open(params_path) as handle:
        values = json.load(handle)
    os.makedirs(folder, exist_ok=True)
    chopping_sequence(folder)
    output_spectrum(values, folder)
    sndr_against_level(values, folder)
    fold_against_frequency(values, folder)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
