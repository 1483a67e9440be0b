"""Spectrum figures of the modulator bitstream: tone level, SNDR, in-band noise and spurs."""

import math
from pathlib import Path

import numpy as np

BAND = (20e3, 1.6e6)
MIN_SAMPLES = 4096

# 4-term Blackman-Harris, sidelobes at -92 dB
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)

# The periodic window has seven nonzero DFT terms, so a tone on a bin spreads over exactly
# bins k-3 to k+3. We sum k-4 to k+4, so a tone half a bin off still loses less than 1e-8
# of its power to the bins outside its group.
TONE_BINS = 4

# which way each figure gets worse
WORSE = {"sndr_db": min, "signal_dbfs": min, "noise_dbfs": max, "spur_dbfs": max, "tone_dbfs": max}


def blackman_harris(n):
    phase = 2 * np.pi * np.arange(n) / n
    return sum((-1) ** order * term * np.cos(order * phase)
               for order, term in enumerate(WINDOW_TERMS))


def to_dbfs(power):
    return 10 * math.log10(power) if power > 0 else -math.inf


def spectrum(bits, fs):
    """One-sided windowed power spectrum in FS^2 per bin.

    A sine of amplitude 1 (full scale, 0.8 Vppd) sums to 1 over its bin group, and white
    noise of variance s^2 sums to 2 s^2 over the whole spectrum.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < MIN_SAMPLES:
        raise ValueError(f"need a 1-D record of at least {MIN_SAMPLES} samples, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("the record holds a value that is not finite")
    if not fs > 0:
        raise ValueError(f"sampling frequency {fs} is not positive")

    window = blackman_harris(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2 * 4 / (bits.size * np.sum(window ** 2))

    # DC and Nyquist have no mirror image to fold in
    power[0] /= 2
    if bits.size % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(bits.size, 1 / fs), power


def tone_bins(freq, frequency):
    """Indices of the bin group of a tone at the given frequency."""
    step = freq[1] - freq[0]
    if not 0 < frequency < freq[-1]:
        raise ValueError(f"tone at {frequency:.6g} Hz lies outside 0 to {freq[-1]:.6g} Hz")
    center = int(round(frequency / step))
    return np.arange(max(center - TONE_BINS, 0), min(center + TONE_BINS + 1, freq.size))


def band_mask(freq, band):
    low, high = band
    if not 0 <= low < high <= freq[-1]:
        raise ValueError(f"band {low:.6g} to {high:.6g} Hz does not fit 0 to {freq[-1]:.6g} Hz")
    return (freq >= low) & (freq <= high)


def tone_dbfs(freq, power, f0, fs):
    """Level of the tone at f0, summed over its bin group, in dBFS."""
    step = freq[1] - freq[0]
    if abs(freq[-1] - fs / 2) > step:
        raise ValueError(f"spectrum ends at {freq[-1]:.6g} Hz, which does not match fs = {fs:.6g} Hz")
    return to_dbfs(np.sum(power[tone_bins(freq, f0)]))


def inband_dbfs(freq, power, band=BAND):
    """Total power inside the band, in dBFS."""
    return to_dbfs(np.sum(power[band_mask(freq, band)]))


def largest_spur_dbfs(freq, power, band=BAND, exclude=()):
    """Level and frequency of the largest tone in the band outside the excluded tones."""
    excluded = np.zeros(freq.size, dtype=bool)
    for frequency in exclude:
        excluded[tone_bins(freq, frequency)] = True

    candidates = np.flatnonzero(band_mask(freq, band) & ~excluded)
    if candidates.size == 0:
        raise ValueError("no bin of the band is left outside the excluded tones")
    peak = candidates[np.argmax(power[candidates])]

    group = tone_bins(freq, freq[peak])
    group = group[~excluded[group]]
    return to_dbfs(np.sum(power[group])), float(freq[peak])


def sndr_db(bits, fs, f0, band=BAND):
    """SNDR of the tone at f0 against everything else in the band.

    Returns the figure and a dict of signal_dbfs, noise_dbfs, sndr_db and the bins used.
    Bins below the band, DC among them, are left out.
    """
    freq, power = spectrum(bits, fs)
    if not band[0] <= f0 <= band[1]:
        raise ValueError(f"tone at {f0:.6g} Hz lies outside the band {band[0]:.6g} to {band[1]:.6g} Hz")

    signal_bins = tone_bins(freq, f0)
    noise = band_mask(freq, band)
    noise[signal_bins] = False
    noise_bins = np.flatnonzero(noise)

    signal = np.sum(power[signal_bins])
    noise_power = np.sum(power[noise_bins])
    if noise_power <= 0:
        raise ValueError("no power in the band besides the tone")
    figure = 10 * math.log10(signal / noise_power)
    return figure, {
        "signal_dbfs": to_dbfs(signal),
        "noise_dbfs": to_dbfs(noise_power),
        "sndr_db": figure,
        "signal_bins": signal_bins,
        "noise_bins": noise_bins,
    }


def worst(values, key):
    """The worst of several figures and which one it is.

    values maps a case to a figure, or to a result dict that holds key (a list is taken as
    cases 0, 1, ...). key names the figure and so decides whether the smallest or the
    largest is worst. Returns (case, figure).
    """
    if key not in WORSE:
        raise ValueError(f"no rule for {key}, known figures: {', '.join(WORSE)}")
    items = values.items() if isinstance(values, dict) else enumerate(values)
    figures = {case: float(value[key] if isinstance(value, dict) else value) for case, value in items}
    if not figures:
        raise ValueError("no figures to pick from")
    if any(math.isnan(figure) for figure in figures.values()):
        raise ValueError(f"a {key} figure is not a number")
    case = WORSE[key](figures, key=figures.get)
    return case, figures[case]


def coherent(f, fs, n):
    """The frequency nearest f that falls on an odd bin of an n-point record.

    An odd bin count has no common factor with a power-of-two n, so the tone visits
    n distinct phases and its quantization error does not repeat within the record.
    """
    count = 2 * math.floor(f * n / fs / 2) + 1
    if count < 1 or count >= n / 2:
        raise ValueError(f"{f:.6g} Hz has no odd bin below Nyquist for {n} samples at {fs:.6g} Hz")
    return count * fs / n


def load_bits(path):
    """Read a bitstream record, one +1 or -1 per line or a .npy array of them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bitstream record at {path}")

    if path.suffix == ".npy":
        try:
            bits = np.load(path, allow_pickle=False)
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from error
        if bits.ndim != 1:
            raise ValueError(f"{path} holds an array of shape {bits.shape}, not a 1-D record")
        bad = np.flatnonzero((bits != 1) & (bits != -1))
        if bad.size:
            raise ValueError(f"{path} sample {bad[0]} is {bits[bad[0]]}, not +1 or -1")
    else:
        try:
            lines = path.read_text().split("\n")
        except (OSError, UnicodeDecodeError) as error:
            raise ValueError(f"{path}: {error}") from error
        if lines[-1] == "":
            lines.pop()
        values = []
        for number, line in enumerate(lines, start=1):
            try:
                value = float(line)
            except ValueError:
                raise ValueError(f"{path} line {number} is not a number: {line!r}") from None
            if value not in (1.0, -1.0):
                raise ValueError(f"{path} line {number} is {line.strip()}, not +1 or -1")
            values.append(value)
        bits = np.array(values)

    if bits.size < MIN_SAMPLES:
        raise ValueError(f"{path} holds {bits.size} samples, needs at least {MIN_SAMPLES}")
    return bits.astype(int)


def save_bits(path, bits):
    """Write a bitstream record as text, one +1 or -1 per line."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or np.any((bits != 1) & (bits != -1)):
        raise ValueError("a bitstream record holds only +1 and -1 in one dimension")
    Path(path).write_text("".join("+1\n" if bit > 0 else "-1\n" for bit in bits))
