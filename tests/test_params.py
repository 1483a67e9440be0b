import math

import numpy as np
import pytest

from zinchop import params
from zinchop.params import ParamsError

REAL_RAW = """Title: t
Date: now
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv-sweep\tvoltage
\t1\tv1d\tvoltage
\t2\tvx1d\tvoltage
Values:
 0\t1.0e-3
\t-0.5
\t2.0e-4
 1\t2.0e-3
\t-0.9
\t3.0e-4
"""

COMPLEX_RAW = """Title: t
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\ta1\tvoltage
Values:
 0\t1.0e3,0.0
\t1000.0,-5.0
 1\t1.0e4,0.0
\t900.0,-400.0
"""

CELL = """* test cell
.subckt int9 inp vx v1 vss
Xr1 inp mid vss rppd w=2u l=7.47u b=0 $ 1.0 kOhm
Xr2 mid vx vss rppd w=2u l=7.47u b=0 ; 1.0 kOhm
Xc1 vx v1 cap_cmim w=73u l=73u $ 8 pF
Xota vx v1 vss amp
Cw vx vss 5f
.ends int9
"""

EXTRACTED = """.subckt int1 inp vx1p ib vss
X9 xota_xpa_dp xota_xpa_gp xota_xpa_src xota_xpa_src sg13_lv_pmos w=5u l=0.3u ng=1 m=16
X10 xota_xpa_dn xota_xpa_gn xota_xpa_src xota_xpa_src sg13_lv_pmos w=5u l=0.3u ng=1 m=16
X11 xota_o1p ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=12
X20 vx1p net_1 vss rppd l=29.53u w=0.5u
X21 net_1 inp vss rppd l=29.53u w=0.5u
X22 xota_zp net_2 vss rppd l=3u w=2u
X23 net_2 xota_o1p vss rppd l=3u w=2u
.ends int1
"""


def write(path, text):
    path.write_text(text)
    return path


def test_raw_reads_real_and_complex(tmp_path):
    table = params.read_raw(write(tmp_path / "r.raw", REAL_RAW))
    assert table["v1d"].tolist() == [-0.5, -0.9]
    table = params.read_raw(write(tmp_path / "c.raw", COMPLEX_RAW))
    assert table["a1"][1] == complex(900, -400)
    assert table["frequency"].real.tolist() == [1e3, 1e4]


@pytest.mark.parametrize("text", [
    REAL_RAW.replace("No. Points: 2", "No. Points: 3"),
    REAL_RAW.replace("\t-0.9", "\tx"),
    REAL_RAW.replace("No. Variables: 3", "No. Variables: 4"),
    REAL_RAW.split("Values:")[0],
])
def test_raw_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ParamsError):
        params.read_raw(write(tmp_path / "r.raw", text))


def test_scalars_need_the_end_marker(tmp_path):
    assert params.read_scalars(write(tmp_path / "s", "pass 1\ngm_a 1.5E-03\ndone 1\n"))["gm_a"] == 1.5e-3
    for text in ("pass 1\ngm_a 1\n", "gm_a \ndone 1\n", "gm_a x\ndone 1\n",
                 "failed the DC solve did not converge\ndone 1\n"):
        with pytest.raises(ParamsError):
            params.read_scalars(write(tmp_path / "s", text))


def test_fill_replaces_tokens_and_leaves_ngspice_variables():
    text = params.fill("alter @vhold[dc] = $HOLD1\necho $&vos $curplot", {"HOLD1": "-0.4"})
    assert text == "alter @vhold[dc] = -0.4\necho $&vos $curplot"
    with pytest.raises(ParamsError):
        params.fill(".include $SIGNOFF_HEADER", {})


def test_measured_group_keeps_sizes_and_maps_nodes():
    lines = params.measured_group("rin", CELL, ("Xr1", "Xr2"), ("inp", "vx"), "r")
    assert lines == ["Xrin_xr1 ra_rin rin_mid 0 rppd w=2u l=7.47u b=0",
                     "Xrin_xr2 rin_mid rb_rin 0 rppd w=2u l=7.47u b=0"]
    assert params.measured_group("c1", CELL, ("Xc1",), ("vx", "v1"), "c") == \
        ["Xc1_xc1 ca_c1 0 cap_cmim w=73u l=73u"]
    with pytest.raises(ParamsError):
        params.measured_group("c1", CELL, ("Xr1",), ("inp", "mid"), "c")


def test_replica_holds_the_kit_passives_alone():
    text = params.replica("int9_passives", CELL, ("inp", "vx", "v1", "vss"))
    assert text.splitlines() == [".subckt int9_passives inp vx v1 vss",
                                 "Xr1 inp mid vss rppd w=2u l=7.47u b=0",
                                 "Xr2 mid vx vss rppd w=2u l=7.47u b=0",
                                 "Xc1 vx v1 cap_cmim w=73u l=73u",
                                 ".ends int9_passives"]
    with pytest.raises(ParamsError):
        params.replica("int9_passives", CELL, ("inp", "vx", "vss"))


def test_extracted_devices_pairs_and_resistor_owners():
    devices = params.subckt_devices(EXTRACTED, "int1")
    assert devices["x9"] == ("sg13_lv_pmos", ["xota_xpa_dp", "xota_xpa_gp", "xota_xpa_src", "xota_xpa_src"])
    with pytest.raises(ParamsError):
        params.pair_devices(devices)
    owners = params.resistor_owner(devices)
    assert owners == {"x20": False, "x21": False, "x22": True, "x23": True}
    assert params.gm_expression(["x9", "x10"]) == \
        "0.5*(@n.xdut.x9.nsg13_lv_pmos[gm] + @n.xdut.x10.nsg13_lv_pmos[gm])"


def test_noise_owners_and_group_sums():
    assert params.noise_owner("onoise_n.xdut.x9.nsg13_lv_pmos") == "xdut.x9"
    assert params.noise_owner("onoise_r.xdut.x19.r1") == "xdut.x19.r1"
    assert params.noise_owner("onoise_rsp") == "rsp"
    table = {
        "frequency": np.array([1e3, 1e4]),
        "onoise_n.xdut.x9.nsg13_lv_pmos": np.array([3.0, 1.0]),
        "onoise_n.xdut.x9.nsg13_lv_pmos_flicker": np.array([2.9, 0.5]),
        "onoise_n.xbias.xmn1.nsg13_lv_nmos": np.array([4.0, 1.0]),
        "onoise_rsp": np.array([0.0, 1.0]),
        "onoise_spectrum": np.array([5.0, math.sqrt(3)]),
    }
    groups = params.split_noise(table, lambda owner: owner.split(".")[0])
    assert groups["xdut"].tolist() == [9.0, 1.0]
    assert groups["xbias"].tolist() == [16.0, 1.0]
    table["onoise_spectrum"] = np.array([5.2, math.sqrt(3)])
    with pytest.raises(ParamsError):
        params.split_noise(table, lambda owner: owner)


def test_swing_of_a_tanh_stage():
    # v = -V tanh(x/a): the gain falls to a tenth where tanh^2 = 0.9
    offset = np.linspace(-5e-3, 5e-3, 2001)
    output = -0.9 * np.tanh((offset - 1e-4) / 1e-3)
    level, gain = params.swing(output, offset)
    assert level == pytest.approx(0.9 * math.sqrt(0.9), rel=1e-3)
    assert gain == pytest.approx(900, rel=1e-3)
    with pytest.raises(ParamsError):
        params.swing(output[900:1100], offset[900:1100])


def test_crossings_and_full_swings():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    assert params.crossings(time, clock - 0.6, direction=-1) == pytest.approx([2e-9, 6e-9], abs=2e-12)
    # a square wave between -1 and 1, and a small wobble around zero in its first nanosecond
    square = np.clip(20 * np.sin(np.pi * time / 2e-9), -1, 1)
    wander = np.where(time < 1e-9, 0.05 * np.sin(2e10 * time), square)
    assert params.full_swings(time, wander, 0.5) == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9], abs=2e-12)


def test_dac_timing_of_a_ramp_step():
    period = 4e-9
    time = np.linspace(0, 40e-9, 40001)
    edges = np.arange(0.5e-9, 40e-9, period)
    # the DAC moves 2.4 ns after each rising edge with a 100 ps linear ramp, alternating
    bits = np.where(np.arange(edges.size) % 2 == 0, 1.0, -1.0)
    differential = np.full_like(time, -0.8)
    for edge, bit in zip(edges, bits):
        start = edge + 2.35e-9
        differential = np.where(time >= start, bit * 0.8 + (differential - bit * 0.8) *
                                np.clip(1 - (time - start) / 100e-12, 0, 1), differential)
    delay, edge = params.dac_timing(time, differential, edges, period)
    assert delay == pytest.approx(2.4e-9, abs=2e-12)
    assert edge == pytest.approx(80e-12, abs=2e-12)
    samples = edges[1:] + 2.2e-9
    assert params.settled_levels(time, differential, samples[samples < time[-1]]) == pytest.approx((0.8, 0.8))


def dac_train(time, clock_edges, bits, steps):
    """d1p - d1n of a DAC1 that falls when the bit rises. steps maps the bit's direction (+1
    rising, -1 falling) to a list of (start after the clock edge, ramp, share of the step):
    straight ramps that together make the step."""
    differential = np.full_like(time, -0.8 * bits[0])
    for edge, old, new in zip(clock_edges[1:], bits[:-1], bits[1:]):
        if new == old:
            continue
        moved = sum(share * np.clip((time - edge - start) / ramp, 0, 1) for start, ramp, share in steps[new])
        differential = np.where(time > edge, -0.8 * old + (0.8 * old - 0.8 * new) * moved, differential)
    return differential


def test_dac_edges_per_direction():
    period = 4e-9
    time = np.linspace(0, 60e-9, 60001)
    clock_edges = np.arange(0.5e-9, 60e-9, period)
    bits = np.array([1, -1, 1, 1, -1, 1, -1, -1, 1, -1, 1, -1, 1, -1, -1])[:clock_edges.size]
    # the rising bit's step 30 ps later and 20 ps wider than the falling bit's
    steps = {1: [(2.38e-9, 120e-12, 1.0)], -1: [(2.36e-9, 100e-12, 1.0)]}
    differential = dac_train(time, clock_edges, bits, steps)
    edges = params.dac_edges(time, differential, clock_edges, period, rising_bit=-1)
    assert edges["rise"]["delay"] == pytest.approx(2.44e-9, abs=1e-12)
    assert edges["rise"]["area"] == pytest.approx(2.44e-9, abs=1e-12)
    assert edges["rise"]["edge"] == pytest.approx(96e-12, abs=1e-12)
    assert edges["fall"]["delay"] == pytest.approx(2.41e-9, abs=1e-12)
    assert edges["fall"]["area"] == pytest.approx(2.41e-9, abs=1e-12)
    assert edges["fall"]["edge"] == pytest.approx(80e-12, abs=1e-12)

    # read as a DAC that rises with the bit, the two directions swap
    swapped = params.dac_edges(time, differential, clock_edges, period, rising_bit=1)
    assert swapped["rise"] == edges["fall"] and swapped["fall"] == edges["rise"]


def test_dac_area_time_of_a_two_stage_step():
    period = 4e-9
    time = np.linspace(0, 40e-9, 80001)
    clock_edges = np.arange(0.5e-9, 40e-9, period)
    bits = np.where(np.arange(clock_edges.size) % 2 == 0, 1, -1)
    # a quarter of the step 200 ps ahead of the rest, as when one side of the pair moves first
    shape = [(2.2e-9, 20e-12, 0.25), (2.4e-9, 20e-12, 0.75)]
    differential = dac_train(time, clock_edges, bits, {1: shape, -1: shape})
    edges = params.dac_edges(time, differential, clock_edges, period, rising_bit=-1)
    for direction in ("rise", "fall"):
        assert edges[direction]["area"] == pytest.approx(0.25 * 2.21e-9 + 0.75 * 2.41e-9, abs=1e-12)
        assert edges[direction]["delay"] == pytest.approx(2.4e-9 + 20e-12 / 3, abs=1e-12)


def test_dac_half_step_from_the_operating_point_is_left_out():
    period = 4e-9
    time = np.linspace(0, 40e-9, 40001)
    clock_edges = np.arange(0.5e-9, 40e-9, period)
    bits = np.where(np.arange(clock_edges.size + 1) % 2 == 0, 1, -1)
    steps = {1: [(2.4e-9, 100e-12, 1.0)], -1: [(2.4e-9, 100e-12, 1.0)]}
    differential = dac_train(time, np.concatenate([[clock_edges[0] - period], clock_edges]), bits, steps)
    # From the operating point both nodes sit together until the first bit is latched, in the
    # window of the step after the first clock edge.
    differential = np.where(time < 1.9e-9, 0.0, differential)
    differential = np.where((time >= 1.9e-9) & (time < 2.0e-9), -0.8 * (time - 1.9e-9) / 100e-12, differential)
    edges = params.dac_edges(time, differential, clock_edges, period, rising_bit=-1)
    for direction in ("rise", "fall"):
        assert edges[direction]["area"] == pytest.approx(2.45e-9, abs=1e-12)
        assert edges[direction]["edge"] == pytest.approx(80e-12, abs=1e-12)


def test_dac_edges_need_steps_of_both_directions():
    period = 4e-9
    time = np.linspace(0, 40e-9, 40001)
    clock_edges = np.arange(0.5e-9, 40e-9, period)
    bits = np.array([1] * 4 + [-1] * 6)
    differential = dac_train(time, clock_edges, bits, {1: [(2.4e-9, 100e-12, 1.0)], -1: [(2.4e-9, 100e-12, 1.0)]})
    with pytest.raises(ParamsError):
        params.dac_edges(time, differential, clock_edges, period, rising_bit=-1)


def test_gain_bandwidth_and_capacitance():
    frequency = np.logspace(3, 10, 71)
    gain = 1000 / (1 + 1j * frequency / 1e5)
    assert params.gain_bandwidth(frequency, gain) == pytest.approx(1e8, rel=1e-3)
    with pytest.raises(ParamsError):
        params.gain_bandwidth(frequency[:30], gain[:30])
    admittance = 1e-3 + 2j * np.pi * frequency * 0.5e-12
    assert params.capacitance(frequency, admittance, at=1e8) == pytest.approx(0.5e-12)
    with pytest.raises(ParamsError):
        params.capacitance(frequency, admittance, at=3e7)


def test_check_finite_walks_the_result():
    params.check_finite({"a": [1.0, 2.0], "b": {"c": None, "d": "tt"}})
    for bad in ({"a": [1.0, float("nan")]}, {"a": []}, {"a": {"b": float("inf")}}):
        with pytest.raises(ParamsError):
            params.check_finite(bad)
