import numpy as np
import pytest

from zinchop import chopping, replay
from zinchop.measure import MeasureError

PERIOD = 4.8e-9
VDD = 1.2
PERIODS = 60
CHOP_DELAY = {"a": 0.20e-9, "b": 0.26e-9, "c": 0.23e-9}
DAC_DELAY = 2.6e-9
DAC_RAMP = 0.1e-9  # whole ramp, so 10 to 90 % takes 80 ps


def record(sequence=None, levels=(0.8, 0.8), offset=0.0):
    """Chopping phases and DAC nodes of a run with known instants, timed from the clock
    source's 50 % point; bits alternate in pairs, and DAC1 sits offset higher on both."""
    time = np.arange(0, PERIODS * PERIOD, 2e-12) - replay.CLOCK_HALF_RISE
    sequence = sequence or chopping.states(PERIODS)
    bits = np.where((np.arange(PERIODS) // 2) % 2 == 0, 1.0, -1.0)
    table = {"time": time + replay.CLOCK_HALF_RISE}
    for path, name in enumerate(("v(xdut.cha)", "v(xdut.chb)", "v(xdut.chc)")):
        delay = CHOP_DELAY["abc"[path]]
        index = np.floor((time - delay) / PERIOD).astype(int)
        state = np.array([sequence[k][path] if k >= 0 else 0 for k in index])
        table[name] = state * VDD
    # bit n is fed back from DAC_DELAY after edge n, on a straight ramp
    level = np.empty_like(time)
    for n in range(PERIODS):
        start = n * PERIOD
        before = bits[n - 1] if n else bits[0]
        inside = (time >= start) & (time < start + PERIOD)
        fraction = np.clip((time[inside] - start - DAC_DELAY) / DAC_RAMP + 0.5, 0, 1)
        level[inside] = before + (bits[n] - before) * fraction
    table["v(xdut.d1p)"] = 0.4 - level * levels[0] / 2 + offset / 2
    table["v(xdut.d1n)"] = 0.4 + level * levels[0] / 2 - offset / 2
    table["v(xdut.d2p)"] = 0.4 + level * levels[1] / 2
    table["v(xdut.d2n)"] = 0.4 - level * levels[1] / 2
    return table


EDGES = np.arange(2, PERIODS - 1) * PERIOD


def test_timing_of_a_known_record():
    found = replay.timing(record(), EDGES, PERIOD, VDD)
    for path, delay in CHOP_DELAY.items():
        assert found["chop"][path] == pytest.approx(delay, abs=3e-12)
    assert found["dac"]["delay"] == pytest.approx(DAC_DELAY, abs=3e-12)
    assert found["dac"]["edge"] == pytest.approx(0.8 * DAC_RAMP, rel=0.05)
    assert found["dac"]["level1"] == pytest.approx(0.8, rel=1e-3)


def test_dac_levels_are_told_apart():
    found = replay.timing(record(levels=(0.8, 0.4)), EDGES, PERIOD, VDD)
    assert found["dac"]["level1"] == pytest.approx(0.8, rel=1e-3)
    assert found["dac"]["level2"] == pytest.approx(0.4, rel=1e-3)


def test_dac_levels_of_each_sign_are_kept_apart():
    found = replay.timing(record(offset=0.02), EDGES, PERIOD, VDD)
    # a -1 bit drives DAC1 positive, and the model reads level1_pos as that level
    assert found["dac"]["level1_pos"] == pytest.approx(0.82, rel=1e-3)
    assert found["dac"]["level1_neg"] == pytest.approx(0.78, rel=1e-3)


def test_chop_states_follow_the_sequence():
    before, after = replay.chop_states(record(), EDGES, PERIOD, VDD)
    expected = np.array(chopping.states(PERIODS))
    assert np.array_equal(after, expected[2:PERIODS - 2])
    assert np.array_equal(before, expected[1])


def test_a_period_with_two_chopping_edges_fails():
    sequence = chopping.states(PERIODS)
    # path A also flips where C flips, in one period
    broken = [list(state) for state in sequence]
    for k in range(19, PERIODS):
        broken[k][0] ^= 1
    with pytest.raises(MeasureError):
        replay.chop_states(record([tuple(state) for state in broken]), EDGES, PERIOD, VDD)


def test_dac_that_never_moves_fails():
    table = record()
    for name in ("v(xdut.d1p)", "v(xdut.d1n)"):
        table[name] = np.full_like(table["time"], 0.4)
    with pytest.raises(MeasureError):
        replay.timing(table, EDGES, PERIOD, VDD)


@pytest.mark.parametrize("model, transistor, ratio", [([1, -1, 1, -1], [2, -2, 2, -2], 0.5),
                                                       ([2, -2, 2, -2], [1, -1, 1, -1], 2.0)])
def test_v2_swing_ratio_in_both_orders(model, transistor, ratio):
    assert replay.v2_swing_ratio(np.array(model, float), np.array(transistor, float)) == pytest.approx(ratio)


def test_v2_that_never_moves_fails():
    with pytest.raises(MeasureError):
        replay.v2_swing_ratio(np.ones(8), np.full(8, 0.3))
