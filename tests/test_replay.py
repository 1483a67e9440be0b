import copy
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from zinchop import chopping, dc_post, replay
from zinchop.measure import MeasureError, logic_levels, read_table, sample

PERIOD = 4.8e-9
VDD = 1.2
PERIODS = 60
CHOP_DELAY = {"a": 0.20e-9, "b": 0.26e-9, "c": 0.23e-9}


def record(sequence=None):
    """Chopping phases of a run with known instants, timed from the clock source's 50 % point."""
    time = np.arange(0, PERIODS * PERIOD, 2e-12) - replay.CLOCK_HALF_RISE
    sequence = sequence or chopping.states(PERIODS)
    table = {"time": time + replay.CLOCK_HALF_RISE}
    for path, name in enumerate(replay.CHOP_PHASES):
        delay = CHOP_DELAY["abc"[path]]
        index = np.floor((time - delay) / PERIOD).astype(int)
        state = np.array([sequence[k][path] if k >= 0 else 0 for k in index])
        table[name] = state * VDD
    return table


EDGES = np.arange(2, PERIODS - 1) * PERIOD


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


@pytest.mark.parametrize("key, name", [("chop", "b"), ("dac", "delay"), ("dac", "level1")])
def test_block_parameters_without_their_own_timing_fail(key, name):
    block = {"chop": dict(CHOP_DELAY), "dac": {"delay": 2.6e-9, "edge": 80e-12, "level1": 0.8, "level2": 0.8}}
    replay.check_timing(block)
    del block[key][name]
    with pytest.raises(MeasureError, match=f"no {key} {name}"):
        replay.check_timing(block)


@pytest.mark.parametrize("model, transistor, ratio", [([1, -1, 1, -1], [2, -2, 2, -2], 0.5),
                                                       ([2, -2, 2, -2], [1, -1, 1, -1], 2.0)])
def test_v2_swing_ratio_in_both_orders(model, transistor, ratio):
    assert replay.v2_swing_ratio(np.array(model, float), np.array(transistor, float)) == pytest.approx(ratio)


def test_v2_that_never_moves_fails():
    with pytest.raises(MeasureError):
        replay.v2_swing_ratio(np.ones(8), np.full(8, 0.3))


def test_track_v2_of_known_traces():
    transistor = np.array([0.1, -0.1] * 13 + [0.1])
    assert replay.track_v2(transistor, transistor) == 0.0
    # a model 0.8 times the transistors' v2 misses each change by a fifth
    assert replay.track_v2(0.8 * transistor, transistor) == pytest.approx(0.2)
    # a level held apart from the first edge on is not counted
    assert replay.track_v2(transistor + 0.05, transistor) == pytest.approx(0.0)
    # only the first frame counts
    later = np.concatenate([transistor, np.ones(30)])
    assert replay.track_v2(np.concatenate([transistor, -np.ones(30)]), later) == 0.0


@pytest.mark.parametrize("model, transistor", [(np.ones(26), np.arange(26.0)), (np.ones(27), np.full(27, 0.3))])
def test_track_v2_of_a_short_or_still_window_fails(model, transistor):
    with pytest.raises(MeasureError):
        replay.track_v2(model, transistor)


def simulated_block(size_before=20e-9, step=replay.STATE_STEP):
    """A block with a slow and a fast mode, run from a known state on a known drive."""
    a = np.diag([-2 * np.pi * 1e5, -2 * np.pi * 1e9])
    b = np.array([3e8, 5e9])
    c = np.array([1.0, 0.4])
    d = 0.1
    time = np.arange(0, size_before + step / 2, step)
    drive = 0.02 * np.sin(2 * np.pi * 80e6 * time) + 0.01 * np.sign(np.sin(2 * np.pi * 104e6 * time))
    augmented = np.zeros((3, 3))
    augmented[:2, :2], augmented[:2, 2] = a * step, b * step
    phi, gamma = np.split(expm(augmented)[:2], [2], axis=1)
    state = np.array([0.3, -0.05])
    for held in 0.5 * (drive[1:] + drive[:-1]):
        state = phi @ state + gamma[:, 0] * held
    return (a, b, c, d), time, drive, state, c @ state + d * drive[-1]


def test_block_state_of_a_known_block():
    system, time, drive, state, output = simulated_block()
    found = replay.block_state(system, time, drive, time[-1], output, replay.STATE_HISTORY_PERIODS * PERIOD)
    assert found == pytest.approx(state, rel=1e-6, abs=1e-9)


def test_block_state_without_its_span_of_record_fails():
    system, time, drive, state, output = simulated_block(size_before=10e-9)
    with pytest.raises(MeasureError, match="internal states"):
        replay.block_state(system, time, drive, time[-1], output, replay.STATE_HISTORY_PERIODS * PERIOD)


# A recorded window: the first 28 counted periods of the dc run at tt, 27 C, +0.5 FS, the record
# before it that the input pole needs (every third row up to the integrators' state span), and
# the block parameters of that run.
CASES = Path(__file__).parent / "cases"
# between the two models' figures on this window, 0.034 and 0.21
TRACK_LIMIT = 0.1


def recorded_window(stem="replay_tt"):
    setup = dc_post.read_setup(str(CASES / f"{stem}_setup.txt"))
    table = read_table(str(CASES / f"{stem}.dat"), replay.COLUMNS)
    block = json.loads((CASES / f"{stem}_params.json").read_text())
    edges = setup["tclk0"] + setup["tper"] * (setup["kcount"] + np.arange(replay.TRACK_PERIODS + 2))
    counted = table["time"] >= edges[0]
    mean_input = float(np.mean((table["v(inp)"] - table["v(inn)"])[counted]))
    return block, table, edges, setup["tper"], setup["vdd"], mean_input


def broken(block, resonator=False, gain=0.8):
    """The loop without its resonator, or with the second integrator's gain scaled, or both."""
    block = copy.deepcopy(block)
    if not resonator:
        block["resistors"]["rg"] = 1e18
    for part in ("gain_re", "gain_im"):
        block["int2"][part] = [gain * value for value in block["int2"][part]]
    return block


def tracked(block, table, edges, period, vdd, mean_input):
    return replay.track_v2(*replay.tracking_replay(block, table, edges, period, vdd, mean_input))


def test_true_model_tracks_the_recorded_v2():
    assert tracked(*recorded_window()) < TRACK_LIMIT


def test_model_without_resonator_and_with_a_weak_second_integrator_does_not():
    block, *rest = recorded_window()
    assert tracked(broken(block), *rest) > TRACK_LIMIT


def test_each_half_of_the_break_moves_the_figure():
    block, *rest = recorded_window()
    true = tracked(block, *rest)
    # Without Rg, v2 no longer pulls on vx1, a small current over one period, so the figure
    # rises only from 0.034 to 0.038. The weak second integrator alone takes it to 0.21.
    assert tracked(broken(block, gain=1.0), *rest) > true
    assert tracked(broken(block, resonator=True), *rest) > TRACK_LIMIT


def test_tracking_replay_follows_the_transistors_bits():
    block, table, edges, period, vdd, mean_input = recorded_window()
    bits = logic_levels(sample(table["time"], table["v(dout)"], edges[1:]), vdd)
    result, _ = replay.replay(broken(block), table, edges, period, vdd, mean_input, bits=bits)
    assert np.array_equal(result.bits, bits)


def test_tracking_replay_of_a_short_window_fails():
    block, table, edges, *rest = recorded_window()
    with pytest.raises(MeasureError, match="clock edges"):
        replay.tracking_replay(block, table, edges[:-1], *rest)


def test_replay_without_the_block_timing_fails():
    block, *rest = recorded_window()
    del block["dac"]
    with pytest.raises(MeasureError, match="no dac"):
        replay.replay(block, *rest)


def test_replay_needs_the_record_before_the_window():
    block, table, edges, *rest = recorded_window()
    late = table["time"] >= edges[0] - 2 * block["resistors"]["rin"] * block["capacitors"]["cin"]
    short = {name: values[late] for name, values in table.items()}
    with pytest.raises(MeasureError, match="input-pole"):
        replay.replay(block, short, edges, *rest)
