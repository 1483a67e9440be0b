"""In-band error budget of the model at a -6 dBFS tone.

Quantization is the in-band error of the loop with every error source off, so it holds the
OTAs' finite gain and bandwidth, the RC values and the clipping. Each other line switches one
source on over that floor. A source that is far below the quantization floor cannot be told
from the floor's own change between runs, so it is scaled up (noise by 10 in amplitude,
mismatch by 10 about the paths' mean), measured over the floor and scaled back by 20 dB, which
holds while the loop stays linear in that source.
"""

import math
from dataclasses import replace

from zinchop import loop, spectrum

SCALE = 10.0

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


def inband(params, options, periods, frequency, amplitude=0.5):
    """(SNDR, signal dBFS, in-band error dBFS) of one model run with a tone."""
    result = loop.Loop(params, options).run(periods, loop.tone(amplitude, frequency))
    figure, parts = spectrum.sndr_db(result.bits, loop.SAMPLE_RATE, frequency)
    return figure, parts["signal_dbfs"], parts["noise_dbfs"], result


def lines(params, periods, frequency, seed):
    """Budget lines in dBFS, the floor they sit on, and their power sum."""
    quiet = replace(QUIET, seed=seed)
    _, _, floor_dbfs, _ = inband(params, quiet, periods, frequency)
    floor = 10 ** (floor_dbfs / 10)
    budget = {"quantization": floor_dbfs}
    below = {}
    for name, switches, scaled in LINES:
        options = replace(quiet, **switches, **{scaled: SCALE})
        _, _, error_dbfs, _ = inband(params, options, periods, frequency)
        excess = 10 ** (error_dbfs / 10) - floor
        if excess > 0:
            budget[name] = 10 * math.log10(excess) - 20 * math.log10(SCALE)
        else:
            # scaled up, the source still did not lift the floor
            budget[name] = floor_dbfs - 20 * math.log10(SCALE)
            below[name] = True
    total = sum(10 ** (value / 10) for value in budget.values())
    return budget, below, 10 * math.log10(total)
