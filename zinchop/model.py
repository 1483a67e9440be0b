"""Model figures at one corner: SNDR with its budget, the folded interferer, and the sweeps.

    python -m zinchop.model sndr          the sndr rows and the in-band budget
    python -m zinchop.model fold          the fold rows and the SNDR (one mismatch sample)
    python -m zinchop.model interferer    the interferer sweep near fs/13 and fs/26

Every run first simulates the blocks at the signoff corner (zinchop.params), so each figure
is a model estimate on parameters from the transistors of that same run.

The SNDR is the mean over RECORDS records of RECORD_PERIODS periods each, which differ in noise
seed (drawn from the run's seed) and in the tone's start phase (spread evenly over its period),
printed with the worst record and the spread. The budget's lines are measured over the same
records. A record is half the length of the fold bench's, to keep the eight records of each
line within CI's time, and no shorter: the window spreads DC over bins 0 to 3, which stay
below 20 kHz only from 2^15 periods on, and an unchopped offset would otherwise count as
in-band error. The tone sits on the odd bin 31 of 2^15 periods, 196.8 kHz. The spectrum leaves
out four bins on either side of the tone, 3 % of the band at this length, so a white source
reads about 0.14 dB low.
"""

import argparse
import json
import os
import sys
from pathlib import Path

# The loop's matrices are a few states wide, where more BLAS threads only spin, so one thread
# is set before numpy loads.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from zinchop import budget, loop, params, spectrum  # noqa: E402

PERIODS = 2 ** 16
RECORD_PERIODS = 2 ** 15
RECORDS = budget.RECORDS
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


def tone_records(values, options):
    """The model over the SNDR records, with this run's seeds."""
    frequency = spectrum.coherent(TONE_HZ, loop.SAMPLE_RATE, RECORD_PERIODS)
    return budget.records(values, options, RECORD_PERIODS, frequency, budget.seeds(seed(), RECORDS))


def report_sndr(figures):
    report("sndr_db", figures.sndr_db)
    report("sndr_db_worst", figures.sndr_db_worst)
    report("sndr_db_sigma", figures.sndr_db_sigma)


def report_budget(lines):
    """The floor, each resolved line, a note for each line that the floor hides, and their sum."""
    report("budget_quantization_dbfs", lines.floor.error_dbfs)
    for line in lines.lines:
        if line.dbfs is None:
            print(f"note: {line.note}")
        else:
            report(f"budget_{line.name}_dbfs", line.dbfs)
    report("budget_sum_dbfs", lines.sum_dbfs)


def sndr(values):
    full = tone_records(values, loop.Options(seed=seed()))
    frequency = spectrum.coherent(TONE_HZ, loop.SAMPLE_RATE, RECORD_PERIODS)
    lines = budget.lines(values, RECORD_PERIODS, frequency, budget.seeds(seed(), RECORDS))
    print("note: model estimate from block simulations at this corner; noise enters as seeded sequences")
    print(f"note: SNDR and budget over {RECORDS} records of {RECORD_PERIODS} periods, tone at "
          f"{frequency / 1e3:.1f} kHz with its start phase spread over a period")
    for note in full.notes:
        print(f"note: {note}")
    report_sndr(full)
    report("signal_dbfs", full.signal_dbfs)
    report("inband_error_dbfs", full.error_dbfs)
    report_budget(lines)
    report("budget_gap_db", lines.sum_dbfs - full.error_dbfs)
    report("budget_sndr_db", full.signal_dbfs - lines.sum_dbfs)
    report("clipped_edges", full.clipped)
    report("v1_peak_v", full.v1_peak)
    report("v2_peak_v", full.v2_peak)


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
    print("note: model estimate, path and DAC mismatch from this run's mismatch sample of the block decks")
    for name, value in figures.items():
        report(name, value)
    print(f"note: sndr_db with this sample's mismatch, over {RECORDS} records of {RECORD_PERIODS} periods as "
          "in the sndr bench")
    report_sndr(tone_records(values, loop.Options(seed=seed())))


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
