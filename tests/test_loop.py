import copy
import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from zinchop import loop, spectrum


def single_pole_pair(dc_gain, gbw, second):
    freq = np.logspace(3, np.log10(5e9), 68)
    s = 2j * np.pi * freq
    gain = dc_gain / ((1 + s * dc_gain / (2 * np.pi * gbw)) * (1 + s / (2 * np.pi * second)))
    return {"freq": freq, "gain_re": gain.real, "gain_im": gain.imag}


def second_integrator(ota):
    """v2/v1 of the second integrator around the given OTA response."""
    freq = ota["freq"]
    s = 2j * np.pi * freq
    gain = ota["gain_re"] + 1j * ota["gain_im"]
    conductance = 1 / 16.5e3 + 1 / 50e3 + 1 / 16e3
    response = -gain / 16.5e3 / (conductance + s * 1.05e-12 + s * 1e-12 * gain)
    return {"freq": freq, "gain_re": response.real, "gain_im": response.imag}


def nominal():
    """The planned loop with two-pole OTAs and no error source."""
    frequency = np.logspace(3, 8, 51)
    flicker = 1 + 1e5 / frequency
    return {
        "temp": 27.0,
        "resistors": {"rin": 2000, "rdac1": 4000, "rg": 360e3, "r2": 16.5e3, "rd2": 50e3, "rcm2": 16e3,
                      "ra": 2000, "rb": 35e3},
        "capacitors": {"cin": 20e-12, "c1": 8e-12, "c2": 1e-12},
        "ota1": single_pole_pair(1000, 300e6, 1.2e9) | {"swing": 0.8, "vx_cap": 0.45e-12},
        "ota2": {"swing": 0.8},
        "int2": second_integrator(single_pole_pair(300, 400e6, 1.5e9)),
        "paths": {path: {"cg": 0.13e-12, "offset": 0.0, "gm": 2e-3} for path in loop.PATHS} | {"load_offset": 0.0},
        "chop": {path: 0.15e-9 for path in loop.PATHS},
        "dac": {"delay": 0.55 * loop.PERIOD, "edge": 60e-12, "level1": 0.8, "level2": 0.8},
        "noise": {"freq": frequency, "ota1_chopped": 5e-17 * flicker, "ota1_unchopped": 8e-18 * flicker,
                  "ota2": 1.3e-16 * flicker},
    }


QUIET = loop.Options(ota_noise=False, flicker=False, resistor_noise=False, offsets=False)


def test_fit_recovers_a_known_response():
    response = single_pole_pair(1000, 300e6, 1.2e9)
    gain = response["gain_re"] + 1j * response["gain_im"]
    numerator, denominator, scale, error = loop.fit_response(response["freq"], gain)
    assert error < 0.01
    assert numerator[0] == pytest.approx(1000, rel=0.01)
    poles = np.sort(np.abs(np.roots(denominator[::-1]))) * scale / (2 * np.pi)
    assert poles[0] == pytest.approx(300e3, rel=0.02)
    assert poles[1] == pytest.approx(1.2e9, rel=0.05)


def test_fit_refuses_a_response_it_cannot_follow():
    freq = np.logspace(3, 9, 60)
    gain = 100 * (1 + 0.5 * np.sin(np.log(freq) * 7))
    with pytest.raises(loop.ModelError):
        loop.fit_response(freq, gain.astype(complex))


@pytest.mark.parametrize("level", [0.25, -0.5])
def test_dc_input_gives_its_bit_density(level):
    model = loop.Loop(nominal(), QUIET)
    result = model.run(2 ** 13, loop.constant(level * loop.FULL_SCALE))
    assert np.mean(result.bits) == pytest.approx(level, abs=0.01)


def test_dac_level_sets_full_scale():
    values = nominal()
    values["dac"]["level1"] = 0.4
    result = loop.Loop(values, QUIET).run(2 ** 13, loop.constant(0.25 * loop.FULL_SCALE))
    assert np.mean(result.bits) == pytest.approx(0.5, abs=0.02)


def test_planned_loop_reaches_its_planned_sqnr():
    periods = 2 ** 15
    frequency = spectrum.coherent(200e3, loop.SAMPLE_RATE, periods)
    result = loop.Loop(nominal(), QUIET).run(periods, loop.tone(0.5, frequency))
    figure, parts = spectrum.sndr_db(result.bits, loop.SAMPLE_RATE, frequency)
    assert parts["signal_dbfs"] == pytest.approx(-6.0, abs=0.2)
    # planning runs of this loop with such OTAs gave about 73 dB
    assert 68 < figure < 78


def test_noise_sequence_follows_its_spectrum():
    rng = np.random.default_rng(3)
    freq = np.logspace(3, 8, 51)
    psd = 1e-16 * (1 + 1e6 / freq)
    periods = 2 ** 18
    sequence = loop.noise_sequence(freq, psd, periods, rng)
    spectrum_estimate = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / (periods * loop.SAMPLE_RATE)
    bins = np.fft.rfftfreq(periods, loop.PERIOD)
    for low, high, expected in ((0.5e6, 1.5e6, 2e-16), (20e6, 40e6, 1.04e-16)):
        inside = (bins > low) & (bins < high)
        measured = np.mean(spectrum_estimate[inside])
        assert measured == pytest.approx(expected, rel=0.2)


def test_unequal_gate_capacitance_folds_an_interferer():
    periods = 2 ** 14
    interferer = spectrum.coherent(loop.SAMPLE_RATE / 13 + 0.3e6, loop.SAMPLE_RATE, periods)
    image = interferer - loop.SAMPLE_RATE / 13
    levels = []
    for factor in (1.0, 3.0):
        values = copy.deepcopy(nominal())
        values["paths"]["b"]["cg"] *= factor
        result = loop.Loop(values, QUIET).run(periods, loop.tone(0.5, interferer))
        freq, power = spectrum.spectrum(result.bits, loop.SAMPLE_RATE)
        levels.append(spectrum.tone_dbfs(freq, power, image, loop.SAMPLE_RATE))
    assert levels[1] > levels[0] + 10


def test_replayed_state_is_taken():
    model = loop.Loop(nominal(), QUIET)
    result = model.run(1, loop.constant(0.0), start={"v1": 0.1, "v2": -0.05, "vx": 0.0})
    assert result.v1[0] == pytest.approx(0.1)
    assert result.v2[0] == pytest.approx(-0.05)
    # v2 below zero with no direct-path push gives a -1 decision
    assert result.bits[0] == -1


@pytest.mark.parametrize("missing", [("resistors", "rg"), ("dac", "delay"), ("ota1", "swing")])
def test_missing_parameter_fails(missing):
    values = nominal()
    del values[missing[0]][missing[1]]
    with pytest.raises(loop.ModelError):
        loop.Loop(values)


def test_garbled_parameter_fails():
    values = nominal()
    values["capacitors"]["c1"] = "eight picofarad"
    with pytest.raises(loop.ModelError):
        loop.Loop(values)


def test_events_out_of_order_fail():
    values = nominal()
    values["dac"]["delay"] = 0.01e-9
    with pytest.raises(loop.ModelError):
        loop.Loop(values)


# The resonator's NTF zeros sit near 0.73 MHz. In a narrow band around them the planned loop's
# error must stay well below that of the same loop without Rg.
NOTCH_BAND = (0.6e6, 0.85e6)
NOTCH_DB = 10.0


def notch_error_dbfs(values):
    periods = 2 ** 14
    frequency = spectrum.coherent(200e3, loop.SAMPLE_RATE, periods)
    result = loop.Loop(values, QUIET).run(periods, loop.tone(0.5, frequency))
    freq, power = spectrum.spectrum(result.bits, loop.SAMPLE_RATE)
    return spectrum.inband_dbfs(freq, power, NOTCH_BAND)


def notch_holds(values):
    """Whether the loop's error near the NTF zeros lies NOTCH_DB under the same loop's without Rg."""
    without = copy.deepcopy(values)
    without["resistors"]["rg"] = 1e18
    return notch_error_dbfs(values) < notch_error_dbfs(without) - NOTCH_DB


@pytest.mark.parametrize("rg, holds", [(360e3, True), (-360e3, False), (1e18, False)])
def test_resonator_makes_its_notch(rg, holds):
    values = nominal()
    values["resistors"]["rg"] = rg
    assert notch_holds(values) == holds


# DAC edges per direction of the bit

def with_dac1_skew(skew):
    """The planned loop with DAC1's rising-bit edge skew later than its falling-bit edge."""
    values = nominal()
    delay, edge = values["dac"]["delay"], values["dac"]["edge"]
    for number in (1, 2):
        for direction, shift in (("rise", skew / 2 if number == 1 else 0.0), ("fall", -skew / 2 if number == 1 else 0.0)):
            values["dac"] |= {f"delay{number}_{direction}": delay + shift, f"area{number}_{direction}": delay + shift,
                              f"edge{number}_{direction}": edge}
    return values


def test_late_rising_edge_moves_the_bit_density():
    # Each transition moves 2 L1 skew/2 of extra area into vd1, so charge balance lifts the bit
    # density by skew times the transitions per period over the period.
    periods = 2 ** 14
    skew = 40e-12
    densities = []
    for sign in (1, -1):
        result = loop.Loop(with_dac1_skew(sign * skew), QUIET).run(periods, loop.constant(0.25 * loop.FULL_SCALE))
        transitions = np.count_nonzero(np.diff(result.bits)) / (periods - 1)
        densities.append((np.mean(result.bits), transitions))
    shift = densities[0][0] - densities[1][0]
    expected = 2 * skew / loop.PERIOD * np.mean([item[1] for item in densities])
    assert shift == pytest.approx(expected, rel=0.2)


def test_edge_skew_makes_even_order_distortion():
    periods = 2 ** 14
    frequency = spectrum.coherent(200e3, loop.SAMPLE_RATE, periods)
    levels = []
    for skew in (0.0, 20e-12):
        result = loop.Loop(with_dac1_skew(skew), QUIET).run(periods, loop.tone(0.5, frequency))
        freq, power = spectrum.spectrum(result.bits, loop.SAMPLE_RATE)
        levels.append(spectrum.tone_dbfs(freq, power, 2 * frequency, loop.SAMPLE_RATE))
    assert levels[1] > levels[0] + 10


def test_edge_skew_is_a_mismatch_the_options_switch():
    skewed = loop.Loop(with_dac1_skew(20e-12), QUIET)
    assert skewed.edges[1][loop.RISE][0] - skewed.edges[1][loop.FALL][0] == pytest.approx(20e-12)
    matched = loop.Loop(with_dac1_skew(20e-12), dataclasses.replace(QUIET, dac_asymmetry=False))
    assert matched.edges[1][loop.RISE] == pytest.approx(matched.edges[1][loop.FALL])
    scaled = loop.Loop(with_dac1_skew(20e-12), dataclasses.replace(QUIET, mismatch_scale=10.0))
    assert scaled.edges[1][loop.RISE][0] - scaled.edges[1][loop.FALL][0] == pytest.approx(200e-12)


def test_partial_edge_figures_fail():
    values = with_dac1_skew(20e-12)
    del values["dac"]["area2_fall"]
    with pytest.raises(loop.ModelError):
        loop.Loop(values)


def test_directions_differ_in_the_bits_alone():
    model = loop.Loop(with_dac1_skew(20e-12), QUIET)
    others = [column for column in range(loop.QUANTITIES) if column not in (loop.Q_OLD, loop.Q_NEW)]
    for k in range(3):
        (rise_matrix, rise_drive), (fall_matrix, fall_drive) = model.maps[k, loop.RISE], model.maps[k, loop.FALL]
        assert np.allclose(rise_matrix, fall_matrix, rtol=1e-9, atol=0)
        assert np.allclose(rise_drive[:, others], fall_drive[:, others], rtol=1e-9, atol=1e-12 * np.abs(rise_drive).max())
        assert not np.allclose(rise_drive[:, loop.Q_NEW], fall_drive[:, loop.Q_NEW], rtol=1e-6, atol=0)


# block parameters written by a fold bench run at tt (signoff sim ... fold --corner tt), its
# mismatch sample 5 on the circuit whose DAC latch opens on a delayed clock; the closest of its
# OTA1 fits leaves the loop filter with a growing mode
UNSTABLE_FIT_CASE = Path(__file__).parent / "cases" / "model_params_tt_sample_unstable_fit.json"


def test_unstable_closest_fit_gives_way_to_the_next():
    values = json.loads(UNSTABLE_FIT_CASE.read_text())
    model = loop.Loop(values)
    assert any("left the loop filter unstable" in note for note in model.notes)


def test_unstable_fit_alone_is_refused(monkeypatch):
    values = json.loads(UNSTABLE_FIT_CASE.read_text())
    closest_only = loop.Loop._ota_fits
    monkeypatch.setattr(loop.Loop, "_ota_fits", lambda self, *args: closest_only(self, *args)[:1])
    with pytest.raises(loop.ModelError, match="mode growing"):
        loop.Loop(values)
