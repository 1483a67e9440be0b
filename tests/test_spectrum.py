import math

import numpy as np
import pytest

from zinchop.spectrum import (BAND, coherent, inband_dbfs, largest_spur_dbfs, load_bits, save_bits,
                              sndr_db, spectrum, tone_dbfs, worst)

FS = 208e6
N = 2 ** 16
F0 = coherent(200e3, FS, N)
BIN = FS / N


def sine(dbfs, frequency, n=N):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(n) / FS + 0.3)


def white(rms, seed, n=N):
    return np.random.default_rng(seed).normal(0.0, rms, n)


def noise_rms(inband_dbfs_level):
    """rms of white noise whose power inside BAND reads the given level."""
    band_fraction = (BAND[1] - BAND[0]) / (FS / 2)
    return math.sqrt(0.5 * 10 ** (inband_dbfs_level / 10) / band_fraction)


# tone level

@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.02), (0.25, -12.04), (1e-4, -80.0)])
def test_tone_level(amplitude, expected):
    freq, power = spectrum(amplitude * sine(0.0, F0), FS)
    assert tone_dbfs(freq, power, F0, FS) == pytest.approx(expected, abs=0.01)


def test_minus_6_dbfs_and_a_factor_of_two_is_caught():
    freq, power = spectrum(sine(-6.0, F0), FS)
    assert tone_dbfs(freq, power, F0, FS) == pytest.approx(-6.0, abs=0.1)

    freq, power = spectrum(2 * sine(-6.0, F0), FS)
    assert abs(tone_dbfs(freq, power, F0, FS) + 6.0) > 5.9


def test_tone_off_the_bin_keeps_its_level():
    freq, power = spectrum(sine(-6.0, F0 + 0.5 * BIN), FS)
    assert tone_dbfs(freq, power, F0, FS) == pytest.approx(-6.0, abs=0.01)


def test_white_noise_total_power():
    freq, power = spectrum(white(0.01, seed=1), FS)
    assert 10 * math.log10(np.sum(power)) == pytest.approx(10 * math.log10(2e-4), abs=0.05)


# SNDR

def test_sndr_of_tone_in_white_noise():
    n = 2 ** 18
    frequency = coherent(200e3, FS, n)
    record = sine(-6.0, frequency, n) + white(noise_rms(-66.0), seed=7, n=n)

    figure, details = sndr_db(record, FS, frequency)
    assert figure == pytest.approx(60.0, abs=0.5)
    assert details["sndr_db"] == figure
    assert details["signal_dbfs"] == pytest.approx(-6.0, abs=0.05)
    assert details["noise_dbfs"] == pytest.approx(-66.0, abs=0.5)
    assert details["signal_dbfs"] - details["noise_dbfs"] == pytest.approx(figure)
    assert frequency / (FS / n) in details["signal_bins"]
    assert not set(details["signal_bins"]) & set(details["noise_bins"])


def test_sndr_counts_distortion():
    clean = sine(-6.0, F0) + white(noise_rms(-100.0), seed=3)
    figure, _ = sndr_db(clean + sine(-66.0, 3 * F0), FS, F0)
    assert figure == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("edge, offset_bins, counted", [
    (1, 6, False), (1, -6, True), (0, -6, False), (0, 6, True)])
def test_band_edges(edge, offset_bins, counted):
    frequency = coherent(BAND[edge], FS, N) + offset_bins * BIN
    record = sine(-6.0, F0) + white(noise_rms(-100.0), seed=5) + sine(-70.0, frequency)

    _, details = sndr_db(record, FS, F0)
    assert details["noise_dbfs"] == pytest.approx(-70.0 if counted else -100.0, abs=0.5)

    freq, power = spectrum(record, FS)
    rest = 10 ** (inband_dbfs(freq, power) / 10) - 10 ** (tone_dbfs(freq, power, F0, FS) / 10)
    assert 10 * math.log10(rest) == pytest.approx(-70.0 if counted else -100.0, abs=0.5)


def test_dc_is_left_out():
    record = sine(-6.0, F0) + white(noise_rms(-100.0), seed=4) + 0.3
    _, details = sndr_db(record, FS, F0)
    assert details["noise_dbfs"] == pytest.approx(-100.0, abs=0.5)

    # an offset of 0.3 has the power of a sine of amplitude 0.3 * sqrt(2)
    freq, power = spectrum(record, FS)
    assert inband_dbfs(freq, power, (0.0, 4 * BIN)) == pytest.approx(20 * math.log10(0.3 * math.sqrt(2)), abs=0.01)


def test_swapped_arguments_fail():
    record = sine(-6.0, F0) + white(1e-4, seed=2)
    freq, power = spectrum(record, FS)
    with pytest.raises(ValueError):
        sndr_db(record, F0, FS)
    with pytest.raises(ValueError):
        tone_dbfs(freq, power, FS, F0)
    with pytest.raises(ValueError):
        inband_dbfs(freq, power, (BAND[1], BAND[0]))
    with pytest.raises(ValueError):
        sndr_db(record, FS, 3e6)


# spurs

def test_spur_level_and_frequency():
    spur = coherent(1e6, FS, N)
    record = sine(-6.0, F0) + sine(-80.0, spur) + white(noise_rms(-90.0), seed=11)
    freq, power = spectrum(record, FS)

    level, frequency = largest_spur_dbfs(freq, power, exclude=[F0])
    assert level == pytest.approx(-80.0, abs=0.5)
    assert frequency == pytest.approx(spur, abs=0.5 * BIN)

    level, frequency = largest_spur_dbfs(freq, power)
    assert frequency == pytest.approx(F0, abs=0.5 * BIN)

    level, frequency = largest_spur_dbfs(freq, power, exclude=[F0, spur])
    assert level < -90.0


def test_spur_off_the_bin():
    spur = 1.2345e6
    record = sine(-6.0, F0) + sine(-80.0, spur) + white(noise_rms(-100.0), seed=12)
    freq, power = spectrum(record, FS)
    level, frequency = largest_spur_dbfs(freq, power, exclude=[F0])
    assert level == pytest.approx(-80.0, abs=0.1)
    assert frequency == pytest.approx(spur, abs=0.5 * BIN)


# worst of several

@pytest.mark.parametrize("values", [{"tt": 68.0, "slow": 66.5}, {"slow": 66.5, "tt": 68.0}])
def test_worst_sndr_in_both_orders(values):
    assert worst(values, "sndr_db") == ("slow", 66.5)


@pytest.mark.parametrize("values", [[-92.0, -81.0], [-81.0, -92.0]])
def test_worst_spur_in_both_orders(values):
    assert worst(values, "spur_dbfs") == (values.index(-81.0), -81.0)


def test_worst_of_result_dicts():
    results = {"fast": {"sndr_db": 67.0, "noise_dbfs": -73.0}, "slow": {"sndr_db": 69.0, "noise_dbfs": -75.0}}
    assert worst(results, "sndr_db") == ("fast", 67.0)
    assert worst(results, "noise_dbfs") == ("fast", -73.0)


def test_worst_refuses_nothing_nan_and_unknown_figures():
    with pytest.raises(ValueError):
        worst([], "sndr_db")
    with pytest.raises(ValueError):
        worst([66.0, float("nan")], "sndr_db")
    with pytest.raises(ValueError):
        worst([66.0], "snr")


# coherent frequencies

@pytest.mark.parametrize("frequency", [20e3, 200e3, 1e6, FS / 13, 7 * FS / N])
def test_coherent_is_on_the_nearest_odd_bin(frequency):
    count = coherent(frequency, FS, N) / BIN
    assert count == pytest.approx(round(count), abs=1e-9)
    assert round(count) % 2 == 1
    assert abs(count - frequency / BIN) <= 1.0


def test_coherent_refuses_above_nyquist():
    with pytest.raises(ValueError):
        coherent(FS, FS, N)


# bitstream records

def modulate(level, frequency, n=N):
    """Second-order error-feedback modulator with a 1-bit quantizer, NTF (1 - z^-1)^2."""
    bits = np.empty(n, dtype=int)
    previous = older = 0.0
    for index, value in enumerate(sine(level, frequency, n)):
        target = value - 2 * previous + older
        bits[index] = 1 if target >= 0 else -1
        older, previous = previous, bits[index] - target
    return bits


def test_bitstream_round_trip_and_tone(tmp_path):
    bits = modulate(-6.0, F0)
    path = tmp_path / "tone.bits"
    save_bits(path, bits)
    loaded = load_bits(path)
    assert np.array_equal(loaded, bits)

    np.save(tmp_path / "tone.npy", bits)
    assert np.array_equal(load_bits(tmp_path / "tone.npy"), bits)

    figure, details = sndr_db(loaded, FS, F0)
    assert details["signal_dbfs"] == pytest.approx(-6.0, abs=0.1)
    assert figure > 60.0


def write_record(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no bitstream"):
        load_bits(tmp_path / "none.bits")


@pytest.mark.parametrize("bad, reason", [("+1 -1", "not a number"), ("", "not a number"),
                                         ("0.5", "not \\+1 or -1"), ("nan", "not \\+1 or -1")])
def test_bad_line_fails(tmp_path, bad, reason):
    lines = ["+1", "-1"] * 4096
    lines[1000] = bad
    with pytest.raises(ValueError, match=f"line 1001.*{reason}"):
        load_bits(write_record(tmp_path / "bad.bits", lines))


def test_short_record_fails(tmp_path):
    with pytest.raises(ValueError, match="4095 samples"):
        load_bits(write_record(tmp_path / "short.bits", ["+1"] * 4095))
    np.save(tmp_path / "short.npy", np.ones(100))
    with pytest.raises(ValueError, match="100 samples"):
        load_bits(tmp_path / "short.npy")


def test_bad_npy_fails(tmp_path):
    np.save(tmp_path / "half.npy", np.full(N, 0.5))
    with pytest.raises(ValueError, match="not \\+1 or -1"):
        load_bits(tmp_path / "half.npy")
    np.save(tmp_path / "square.npy", np.ones((128, 128)))
    with pytest.raises(ValueError, match="1-D"):
        load_bits(tmp_path / "square.npy")


def test_save_refuses_other_values(tmp_path):
    with pytest.raises(ValueError):
        save_bits(tmp_path / "bad.bits", [1, -1, 0])
