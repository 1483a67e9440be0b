import numpy as np
import pytest

from zinchop import chopping, dc_post
from zinchop.measure import MeasureError

PERIOD = 4.8e-9
START = 20e-9
FIRST = 4
VDD = 1.2
RATIO = 136 / (7.5 + 136)


def write_run(folder, bits, differential, supply_ma=2.0, sequence=None, direct_mv=-86.0,
              supply_rise=0.0, vx1_mv=(50.0, -7.0), vx1_chop_mv=0.0, v1_cm_rise_mv=0.0, drop=()):
    """A record shaped like the deck's, with DOUT changing at each falling edge.

    The supply current rises by supply_rise (a fraction) across the counted window, and
    vx1p - vx1n sits at vx1_mv[0] while DOUT is high and at vx1_mv[1] while it is low. Every
    chopping edge comes 0.1 period after the rising edge, and vx1p - vx1n rises by vx1_chop_mv
    for 0.05 period either side of it.
    """
    periods = FIRST + len(bits) + 2
    time = np.linspace(0, START + periods * PERIOD, periods * 100 + 1)
    edge_index = np.floor((time - START) / PERIOD - 0.5).astype(int)
    stream = np.concatenate([[-1] * FIRST, bits, [-1] * 3])
    dout = np.where(stream[np.clip(edge_index, 0, len(stream) - 1)] > 0, VDD, 0.0)
    sequence = sequence or chopping.states(periods)
    phases = []
    for path in range(3):
        period_index = np.clip(np.floor((time - START - 0.1 * PERIOD) / PERIOD).astype(int), -1, periods - 1)
        state = np.array([sequence[k][path] if k >= 0 else 0 for k in period_index])
        phases.append(state * VDD)
    fed_back = np.where(dout > VDD / 2, 1.0, -1.0)
    # DAC and direct path settle 0.3 ns after DOUT in this record
    fed_back = np.interp(time - 0.3e-9, time, fed_back)
    # v2 ramps against the bit, as the DAC2 current makes it, and must not count as direct path
    v2_ramp = -0.02 * np.cumsum(fed_back) / 100
    counted = (time - START - FIRST * PERIOD) / (len(bits) * PERIOD)
    supply = supply_ma * 1e-3 * (1 + supply_rise * np.clip(counted, 0, 1))
    vx1 = np.where(dout > VDD / 2, vx1_mv[0], vx1_mv[1]) * 1e-3
    chop_edges = START + (np.arange(periods) + 0.1) * PERIOD
    near_edge = np.min(np.abs(time[:, None] - chop_edges[None, :]), axis=1) < 0.05 * PERIOD
    vx1 = vx1 + np.where(near_edge, vx1_chop_mv * 1e-3, 0.0)
    v1_cm = 0.45 + v1_cm_rise_mv * 1e-3 * np.clip(counted, 0, 1)
    columns = {
        "time": time, "v(dout)": dout,
        "v(inp)": np.full_like(time, 0.175 + differential / 2),
        "v(inn)": np.full_like(time, 0.175 - differential / 2),
        "v(vdd)": np.full_like(time, VDD), "v(vrefp)": np.full_like(time, 0.8),
        "i(vsupply)": -supply,
        "i(vreference)": np.full_like(time, -0.1e-3),
        "v(xdut.cha)": phases[0], "v(xdut.chb)": phases[1], "v(xdut.chc)": phases[2],
        "v(xdut.xcmp.cp)": 0.45 + fed_back * direct_mv * 1e-3 / 4 + RATIO * v2_ramp / 2,
        "v(xdut.xcmp.cn)": 0.45 - fed_back * direct_mv * 1e-3 / 4 - RATIO * v2_ramp / 2,
        "v(xdut.v2p)": 0.47 + v2_ramp / 2, "v(xdut.v2n)": 0.43 - v2_ramp / 2,
        "v(xdut.vx1p)": 0.25 + vx1 / 2, "v(xdut.vx1n)": 0.25 - vx1 / 2,
        "v(xdut.v1p)": v1_cm + v2_ramp, "v(xdut.v1n)": v1_cm - v2_ramp,
        "v(xdut.d1p)": 0.4 - 0.4 * fed_back, "v(xdut.d1n)": 0.4 + 0.4 * fed_back,
        "v(xdut.d2p)": 0.4 + 0.4 * fed_back, "v(xdut.d2n)": 0.4 - 0.4 * fed_back,
    }
    names = [name for name in columns if name not in drop]
    np.savetxt(folder / "dc.dat", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")
    (folder / "dc_setup.txt").write_text(
        f"vdd {VDD}\ntper {PERIOD}\ntclk0 {START}\nkcount {FIRST}\n")


def test_known_density_power_and_edges(tmp_path):
    write_run(tmp_path, [1, 1, 1, -1] * 52, 0.2)
    result = dc_post.figures(str(tmp_path))
    assert result["bit_mean"] == pytest.approx(0.5)
    assert result["density_err_fs"] == pytest.approx(0.0, abs=1e-9)
    assert result["power_mw"] == pytest.approx(2.4 + 0.08)
    assert result["chop_bad_periods"] == 0
    assert result["chop_edges_min"] == result["chop_edges_max"] == 1
    assert result["direct_step_mv"] == pytest.approx(-86.0, rel=0.01)
    assert result["v2_peak_mv"] > 40.0
    assert result["supply_drift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["v1_cm_mv"] == pytest.approx(450.0)
    assert result["v1_cm_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["vx1_bit_high_mv"] == pytest.approx(50.0, rel=0.01)
    assert result["vx1_bit_low_mv"] == pytest.approx(-7.0, rel=0.05)
    assert result["vx1_dac_step_mv"] == pytest.approx(57.0, rel=0.01)


def test_virtual_ground_peak_and_value_at_the_chopping_instants(tmp_path):
    write_run(tmp_path, [1, -1] * 104, 0.0, vx1_mv=(5.0, -5.0), vx1_chop_mv=40.0)
    result = dc_post.figures(str(tmp_path))
    assert result["vx1_peak_mv"] == pytest.approx(45.0, rel=1e-6)
    # the bit alternates, so half the 208 instants see 45 mV and half 35 mV
    assert result["vx1_chop_mv"] == pytest.approx(np.sqrt((45.0 ** 2 + 35.0 ** 2) / 2), rel=1e-6)


def test_virtual_ground_away_from_the_chopping_instants_is_not_counted_there(tmp_path):
    write_run(tmp_path, [1, -1] * 104, 0.0, vx1_mv=(60.0, 0.0))
    result = dc_post.figures(str(tmp_path))
    assert result["vx1_peak_mv"] == pytest.approx(60.0, rel=1e-6)
    assert result["vx1_chop_mv"] == pytest.approx(60.0 / np.sqrt(2), rel=1e-6)


def test_chopping_instants_in_the_window():
    time = np.linspace(0.0, 10 * PERIOD, 1001)
    phase = np.where((time > 2.25 * PERIOD) & (time < 7.25 * PERIOD), VDD, 0.0)
    instants = dc_post.chop_instants(time, [phase, np.zeros_like(time)], VDD, PERIOD, 6 * PERIOD)
    assert instants == pytest.approx([2.25 * PERIOD], abs=0.01 * PERIOD)
    with pytest.raises(MeasureError):
        dc_post.chop_instants(time, [phase], VDD, 3 * PERIOD, 6 * PERIOD)


@pytest.mark.parametrize("drop", [("v(xdut.chc)",), ("v(xdut.vx1n)",)])
def test_virtual_ground_figures_without_a_phase_or_a_side_fail(tmp_path, drop):
    write_run(tmp_path, [1, -1] * 104, 0.0, vx1_chop_mv=40.0, drop=drop)
    with pytest.raises(MeasureError, match="has no column"):
        dc_post.figures(str(tmp_path))


def test_direct_path_takes_out_only_the_share_of_v2_at_the_comparator():
    assert dc_post.summing_ratio() == pytest.approx(RATIO)
    time = np.linspace(0.0, 10 * PERIOD, 1001)
    bits = np.array([1, -1] * 5)
    falling = (np.arange(10) + 0.5) * PERIOD
    state = 0.1 * time / time[-1]
    # with no direct path at all, what is left of the v2 change must be nothing
    summing = RATIO * state
    step = dc_post.direct_step(time, summing, state, bits, falling, PERIOD, RATIO)
    assert step == pytest.approx(0.0, abs=1e-12)
    unweighted = dc_post.direct_step(time, summing, state, bits, falling, PERIOD, 1.0)
    assert abs(unweighted) > 1e-5


@pytest.mark.parametrize("text", [
    "Xrap v2p cp vss rppd w=1u l=7.5u b=0\n",
    "Xrap v2p cp vss rppd w=1u l=7.5u b=0\nXrbp d2n cp vss rppd w=2u l=136u b=0\n",
    "Xrap v2p cp vss rppd w=1u b=0\nXrbp d2n cp vss rppd w=1u l=136u b=0\n",
])
def test_summing_ratio_refuses_a_garbled_cell(tmp_path, text):
    (tmp_path / "comparator.spice").write_text(text)
    with pytest.raises(MeasureError):
        dc_post.summing_ratio(str(tmp_path / "comparator.spice"))


def test_summing_ratio_of_unequal_lengths(tmp_path):
    (tmp_path / "comparator.spice").write_text(
        "Xrbp d2n cp vss rppd w=1u l=30u b=0\nXrap v2p cp vss rppd w=1u l=10u b=0\n")
    assert dc_post.summing_ratio(str(tmp_path / "comparator.spice")) == pytest.approx(0.75)


def test_supply_drift_of_a_known_ramp(tmp_path):
    write_run(tmp_path, [1, 1, 1, -1] * 52, 0.2, supply_rise=0.008)
    # frame means sit at 13/208 and 195/208 of the ramp
    first, last = 1 + 0.008 * 13 / 208, 1 + 0.008 * 195 / 208
    result = dc_post.figures(str(tmp_path))
    assert result["supply_drift_pct"] == pytest.approx(100 * (first - last) / last, rel=0.01)


@pytest.mark.parametrize("rise", [0.02, -0.02])
def test_supply_drift_of_two_percent_fails(tmp_path, rise):
    write_run(tmp_path, [1, 1, 1, -1] * 52, 0.2, supply_rise=rise)
    with pytest.raises(MeasureError, match="supply_drift_pct"):
        dc_post.figures(str(tmp_path))


def test_common_mode_of_the_first_integrator_must_have_settled(tmp_path):
    write_run(tmp_path, [1, 1, 1, -1] * 52, 0.2, v1_cm_rise_mv=8.0)
    # frame means sit at 13/208 and 195/208 of the ramp
    assert dc_post.figures(str(tmp_path))["v1_cm_drift_mv"] == pytest.approx(-8.0 * 182 / 208, rel=0.01)
    write_run(tmp_path, [1, 1, 1, -1] * 52, 0.2, v1_cm_rise_mv=-400.0)
    with pytest.raises(MeasureError, match="v1_cm_drift_mv"):
        dc_post.figures(str(tmp_path))


def test_virtual_ground_step_keeps_its_sign(tmp_path):
    write_run(tmp_path, [1, -1, -1, 1] * 52, 0.0, vx1_mv=(-7.0, 50.0))
    assert dc_post.figures(str(tmp_path))["vx1_dac_step_mv"] == pytest.approx(-57.0, rel=0.01)


@pytest.mark.parametrize("drop", [("v(xdut.vx1p)",), ("i(vsupply)",), ("v(xdut.v1n)",)])
def test_record_without_virtual_ground_or_supply_fails(tmp_path, drop):
    write_run(tmp_path, [1, -1] * 104, 0.0, drop=drop)
    with pytest.raises(MeasureError):
        dc_post.figures(str(tmp_path))


def test_garbled_supply_current_fails(tmp_path):
    write_run(tmp_path, [1, -1] * 104, 0.0)
    lines = (tmp_path / "dc.dat").read_text().splitlines()
    column = lines[0].split().index("i(vsupply)")
    fields = lines[500].split()
    fields[column] = "-2.0e-3x"
    lines[500] = " ".join(fields)
    (tmp_path / "dc.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        dc_post.figures(str(tmp_path))


def test_direct_path_with_the_wrong_sign_fails(tmp_path):
    write_run(tmp_path, [1, 1, 1, -1] * 52, 0.2, direct_mv=86.0)
    with pytest.raises(MeasureError, match="direct path"):
        dc_post.figures(str(tmp_path))


def test_stuck_bitstream_fails(tmp_path):
    write_run(tmp_path, [1] * 208, 0.2)
    with pytest.raises(MeasureError):
        dc_post.figures(str(tmp_path))


def test_offset_input_shows_as_error(tmp_path):
    write_run(tmp_path, [1, -1] * 104, 0.1)
    assert dc_post.figures(str(tmp_path))["density_err_fs"] == pytest.approx(0.25)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        dc_post.figures(str(tmp_path))


def test_short_record_fails(tmp_path):
    write_run(tmp_path, [1, -1] * 50, 0.0)
    with pytest.raises(MeasureError):
        dc_post.figures(str(tmp_path))


def test_garbled_setup_fails(tmp_path):
    write_run(tmp_path, [1, -1] * 104, 0.0)
    (tmp_path / "dc_setup.txt").write_text("vdd 1.2\ntper\n")
    with pytest.raises(MeasureError):
        dc_post.figures(str(tmp_path))


def test_main_exits_non_zero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_post.main() == 1
    assert "density_err_fs" not in capsys.readouterr().out
