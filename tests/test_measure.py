import numpy as np
import pytest

from zinchop import chopping
from zinchop.measure import (MeasureError, average_power, density_error, edges_per_period,
                             logic_levels, read_table, sample, window_means, worst)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "t.dat", " time v(a) i(v1)\n 0 1 2\n 1e-9 3 4\n")
    table = read_table(path, ["time", "v(a)"])
    assert table["v(a)"].tolist() == [1, 3]


@pytest.mark.parametrize("text", [
    "",
    " time v(b)\n 0 1\n 1e-9 2\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 0 2\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1\n",
])
def test_table_refuses_garbled_input(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path / "t.dat", text), ["time", "v(a)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "none.dat"), ["time"])


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert sample(time, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(MeasureError):
        sample(time, time, [2.5])


def test_logic_levels_and_undecided_bit():
    assert logic_levels([1.2, 0.0, 1.1], 1.2).tolist() == [1, -1, 1]
    with pytest.raises(MeasureError):
        logic_levels([1.2, 0.6], 1.2)


def test_density_of_a_known_mean():
    bits = [1, 1, 1, -1] * 52
    error, mean, input_fs = density_error(bits, [0.2])
    assert mean == pytest.approx(0.5)
    assert input_fs == pytest.approx(0.5)
    assert error == pytest.approx(0.0)


def test_density_catches_factor_of_two_and_sign():
    bits = [1, 1, 1, -1] * 52
    assert density_error(bits, [0.1])[0] == pytest.approx(0.25)
    assert density_error(bits, [-0.2])[0] == pytest.approx(1.0)


def test_density_refuses_bad_bits():
    with pytest.raises(MeasureError):
        density_error([], [0.0])
    with pytest.raises(MeasureError):
        density_error([1, 0], [0.0])


def square(time, flips, vdd):
    """0/vdd waveform that toggles at each flip instant."""
    state = np.searchsorted(np.sort(flips), time, side="right") % 2
    return state * vdd


def chop_waves(periods, period, delay, vdd, sequence):
    time = np.linspace(0, periods * period, periods * 200 + 1)
    waves = []
    for path in range(3):
        flips = [k * period + delay for k in range(periods)
                 if sequence[k][path] != (sequence[k - 1][path] if k else 0)]
        waves.append(square(time, flips, vdd))
    return time, waves


def test_reference_sequence_has_one_edge_per_period():
    time, waves = chop_waves(52, 1.0, 0.1, 1.2, chopping.states(52))
    counts = edges_per_period(time, waves, np.arange(53) * 1.0, 1.2)
    assert counts.tolist() == [1] * 52
    assert chopping.states(26)[-1] == (0, 0, 0)


def test_edges_catch_a_doubled_period():
    sequence = chopping.states(26)
    sequence[6] = (1 - sequence[6][0], sequence[6][1], sequence[6][2])  # A flips with C
    sequence[7] = (sequence[6][0], sequence[7][1], sequence[7][2])
    time, waves = chop_waves(26, 1.0, 0.1, 1.2, sequence)
    counts = edges_per_period(time, waves, np.arange(27) * 1.0, 1.2)
    assert counts[6] == 2
    assert counts[7] == 0


def test_power_of_constant_load():
    time = np.linspace(0, 1e-6, 101)
    pairs = [(np.full_like(time, 1.2), np.full_like(time, 1e-3)),
             (np.full_like(time, 0.8), np.full_like(time, 0.1e-3))]
    assert average_power(time, pairs, 0.2e-6, 0.8e-6) == pytest.approx(1.28e-3)
    with pytest.raises(MeasureError):
        average_power(time, pairs, 0.5e-6, 2e-6)


@pytest.mark.parametrize("values", [[0.01, 0.02], [0.02, 0.01]])
def test_worst_in_both_orders(values):
    assert worst(values) == 0.02
    assert worst(values, largest=False) == 0.01


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


def test_window_means_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 2.0 + 1e-9, 4.0])
    values = np.array([0.0, 1.0, 1.0, 3.0, 3.0])
    means = window_means(time, values, [0.0, 0.5, 3.0], [1.0, 1.5, 4.0])
    assert means == pytest.approx([0.5, 0.875, 3.0])
    assert window_means(time, values, [1.0], [4.0])[0] == pytest.approx((1.0 + 6.0) / 3, rel=1e-6)


def test_window_means_refuse_bad_windows():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        window_means(time, time, [0.5], [0.5])
    with pytest.raises(MeasureError):
        window_means(time, time, [0.5], [1.5])
    with pytest.raises(MeasureError):
        window_means(time, time, [0.1, 0.2], [0.3])
