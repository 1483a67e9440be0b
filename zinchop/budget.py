"""In-band error budget of the model at a -6 dBFS tone, over a set of records.

Quantization is the in-band error of the loop with every error source off, so it holds the
OTAs' finite gain and bandwidth, the RC values and the clipping. Each other line switches one
source on over that floor. The floor, every line and the full model are each run over the same
records, which differ in noise seed and in the tone's start phase, and their in-band error
powers are averaged over the records.

A source is measured scaled up (noise by 10 in amplitude, mismatch by 10 about its mean) and
its excess over the floor is scaled back by 20 dB, which holds while the loop stays linear in
that source. An excess within RESOLUTION standard errors of the difference between the two
means (from the records' own scatter) cannot be told from the floor, so that line gets no
number, only a note.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from zinchop import loop, spectrum

RECORDS = 8
SCALE = 10.0
RESOLUTION = 2.0

# line name, model options that switch its source on, scaled quantity
LINES = (
    ("ota_thermal", dict(ota_noise=True, flicker=False), "noise_scale"),
    ("resistor_thermal", dict(resistor_noise=True), "noise_scale"),
    ("residual_flicker", dict(flicker=True, ota_noise=False), "noise_scale"),
    ("dac_mismatch", dict(dac_asymmetry=True), "mismatch_scale"),
    ("chopper_path_mismatch", dict(path_mismatch=True, offsets=True), "mismatch_scale"),
)

QUIET = loop.Options(ota_noise=False, flicker=False, resistor_noise=False, offsets=False,
                     path_mismatch=False, dac_asymmetry=False)


def seeds(seed, count=RECORDS):
    """The records' noise seeds, drawn from one run's seed."""
    return [int(value) for value in np.random.SeedSequence(seed).generate_state(count)]


@dataclass
class Records:
    """Figures of one model configuration over the records; error is in-band power in FS^2."""
    sndr: np.ndarray
    signal: np.ndarray
    error: np.ndarray
    clipped: int
    v1_peak: float
    v2_peak: float
    notes: list = field(default_factory=list)

    @property
    def sndr_db(self):
        return float(np.mean(self.sndr))

    @property
    def sndr_db_worst(self):
        return float(np.min(self.sndr))

    @property
    def sndr_db_sigma(self):
        return float(np.std(self.sndr, ddof=1))

    @property
    def signal_dbfs(self):
        return float(np.mean(self.signal))

    @property
    def error_dbfs(self):
        return 10 * math.log10(np.mean(self.error))


def records(params, options, periods, frequency, noise_seeds, amplitude=0.5):
    """Run one configuration once per seed, the tone's start phase spread evenly over its period."""
    model = loop.Loop(params, options)
    sndr, signal, error = [], [], []
    clipped, v1_peak, v2_peak = 0, 0.0, 0.0
    for index, seed in enumerate(noise_seeds):
        phase = 2 * math.pi * index / len(noise_seeds)
        result = model.run(periods, loop.tone(amplitude, frequency, phase), seed=seed)
        figure, parts = spectrum.sndr_db(result.bits, loop.SAMPLE_RATE, frequency)
        sndr.append(figure)
        signal.append(parts["signal_dbfs"])
        error.append(10 ** (parts["noise_dbfs"] / 10))
        clipped += result.clipped
        v1_peak = max(v1_peak, float(np.max(np.abs(result.v1))))
        v2_peak = max(v2_peak, float(np.max(np.abs(result.v2))))
    return Records(np.array(sndr), np.array(signal), np.array(error), clipped, v1_peak, v2_peak, list(model.notes))


@dataclass
class Line:
    """One budget line: its level in dBFS, or None with a note when the floor hides it."""
    name: str
    dbfs: float | None
    note: str = ""


@dataclass
class Budget:
    floor: Records
    lines: list

    @property
    def sum_dbfs(self):
        """Power sum of the floor and of every resolved line."""
        resolved = [10 ** (line.dbfs / 10) for line in self.lines if line.dbfs is not None]
        return 10 * math.log10(np.mean(self.floor.error) + sum(resolved))


def line(name, floor, scaled, scale):
    """The source's excess over the floor, scaled back, or a note when the scatter hides it."""
    excess = np.mean(scaled.error) - np.mean(floor.error)
    error = math.sqrt((np.var(floor.error, ddof=1) + np.var(scaled.error, ddof=1)) / len(floor.error))
    if excess > RESOLUTION * error:
        return Line(name, 10 * math.log10(excess) - 20 * math.log10(scale))
    floor_power = np.mean(floor.error)
    return Line(name, None, f"budget line {name} is below the floor and has no figure: with its source scaled "
                            f"up {scale:g} times in amplitude ({20 * math.log10(scale):.0f} dB) it moved the "
                            f"in-band error by {100 * excess / floor_power:+.1f} % of the floor, within "
                            f"{RESOLUTION:g} standard errors ({100 * RESOLUTION * error / floor_power:.1f} %) "
                            f"of the floor's scatter over {len(floor.error)} records")


def lines(params, periods, frequency, noise_seeds, budget_lines=LINES, scale=SCALE):
    """The quantization floor and each line over the same records."""
    if len(noise_seeds) < 2:
        raise ValueError("a budget needs at least two records to know the floor's scatter")
    floor = records(params, QUIET, periods, frequency, noise_seeds)
    measured = []
    for name, switches, scaled in budget_lines:
        options = replace(QUIET, **switches, **{scaled: scale})
        measured.append(line(name, floor, records(params, options, periods, frequency, noise_seeds), scale))
    return Budget(floor, measured)
