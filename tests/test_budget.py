import json
import math
from pathlib import Path

import numpy as np
import pytest

from zinchop import budget, loop, model, spectrum

# block parameters of a model bench run at tt, 1.2 V, 85 C (signoff sim ... model --corner tt)
CASE = Path(__file__).parent / "cases" / "model_params_tt_85c.json"

PERIODS = 4096
RECORDS = 8


@pytest.fixture(scope="module")
def values():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def frequency():
    return spectrum.coherent(200e3, loop.SAMPLE_RATE, PERIODS)


def white_input_dbfs(density, frequency):
    """In-band level of white input noise as the SNDR analysis counts it: density^2 over the
    band's noise bins, against the 0.08 V^2 of a full-scale sine."""
    freq = np.fft.rfftfreq(PERIODS, loop.PERIOD)
    bins = spectrum.band_mask(freq, spectrum.BAND)
    bins[spectrum.tone_bins(freq, frequency)] = False
    width = np.count_nonzero(bins) * loop.SAMPLE_RATE / PERIODS
    return 10 * math.log10(density ** 2 * width / (loop.FULL_SCALE ** 2 / 2))


def input_line(density):
    return (("input_noise", dict(input_noise=density), "noise_scale"),)


@pytest.mark.parametrize("below_floor_db", [0.0, 6.0])
def test_injected_input_noise_is_found_by_its_line(values, frequency, below_floor_db):
    seeds = budget.seeds(7, RECORDS)
    floor = budget.records(values, budget.QUIET, PERIODS, frequency, seeds).error_dbfs
    # density that puts the source the given amount under the floor
    density = 10 ** ((floor - below_floor_db - white_input_dbfs(1.0, frequency)) / 20)
    result = budget.lines(values, PERIODS, frequency, seeds, budget_lines=input_line(density))
    (line,) = result.lines
    assert line.dbfs is not None
    assert line.dbfs == pytest.approx(floor - below_floor_db, abs=1.0)


def test_source_far_below_the_floor_gets_no_number(values, frequency, capsys):
    seeds = budget.seeds(7, RECORDS)
    floor = budget.records(values, budget.QUIET, PERIODS, frequency, seeds).error_dbfs
    density = 10 ** ((floor - 60 - white_input_dbfs(1.0, frequency)) / 20)
    result = budget.lines(values, PERIODS, frequency, seeds, budget_lines=input_line(density))
    (line,) = result.lines
    assert line.dbfs is None
    assert "below the floor" in line.note and "10 times" in line.note
    assert result.sum_dbfs == pytest.approx(floor, abs=1e-9)

    model.report_budget(result)
    printed = capsys.readouterr().out.splitlines()
    assert not any(text.startswith("budget_input_noise") for text in printed)
    assert any(text.startswith("note: budget line input_noise is below the floor") for text in printed)


def test_scaled_source_is_scaled_back(values, frequency):
    seeds = budget.seeds(7, RECORDS)
    density = 10 ** ((-85 - white_input_dbfs(1.0, frequency)) / 20)
    levels = [budget.lines(values, PERIODS, frequency, seeds, budget_lines=input_line(density), scale=scale)
              .lines[0].dbfs for scale in (10.0, 30.0)]
    assert levels[0] == pytest.approx(levels[1], abs=1.0)


def test_records_differ_in_seed_and_phase(values, frequency):
    options = loop.Options(seed=1)
    spread = budget.records(values, options, PERIODS, frequency, budget.seeds(1, 4))
    assert len(set(np.round(spread.sndr, 6))) == 4
    again = budget.records(values, options, PERIODS, frequency, budget.seeds(1, 4))
    assert np.array_equal(spread.sndr, again.sndr)


def test_seeds_follow_the_run_seed():
    assert budget.seeds(1) == budget.seeds(1)
    assert len(set(budget.seeds(1))) == budget.RECORDS
    assert budget.seeds(1) != budget.seeds(2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_record_and_spread(order):
    sndr = np.array([70.0, 67.5, 72.5])[::order]
    figures = budget.Records(sndr, np.full(3, -6.0), np.full(3, 1e-8), 0, 0.1, 0.1)
    assert figures.sndr_db == pytest.approx(70.0)
    assert figures.sndr_db_worst == 67.5
    assert figures.sndr_db_sigma == pytest.approx(2.5)
    assert figures.error_dbfs == pytest.approx(-80.0)


@pytest.mark.parametrize("periods, moved", [(model.RECORD_PERIODS, False), (model.RECORD_PERIODS // 2, True)])
def test_record_keeps_an_offset_out_of_the_band(periods, moved):
    # The window spreads DC over bins 0 to 3, which must stay below the band's 20 kHz.
    rng = np.random.default_rng(5)
    frequency = spectrum.coherent(model.TONE_HZ, loop.SAMPLE_RATE, periods)
    time = np.arange(periods) / loop.SAMPLE_RATE
    record = 0.5 * np.sin(2 * np.pi * frequency * time) + 1e-3 * rng.standard_normal(periods)
    clean, _ = spectrum.sndr_db(record, loop.SAMPLE_RATE, frequency)
    offset, _ = spectrum.sndr_db(record + 0.01, loop.SAMPLE_RATE, frequency)
    assert (abs(offset - clean) > 0.1) == moved
