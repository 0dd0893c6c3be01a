import math

import numpy as np
import pytest

from wescgm.measure import (
    MeasureError, NoOscillation, amplitude, band_spread_db, crossings, drift_pct, drop_db,
    cycle_mean, envelope, frequency, least_slope, read_wrdata, settle_time, settled_drift_pct, start_after,
    spread_db, window_readings, worst)

CASES = __import__("pathlib").Path(__file__).parent / "cases"
STEP = 5e-12


def sine(f=800e6, a=0.3, stop=50e-9):
    t = np.arange(0.0, stop, STEP)
    return t, a * np.sin(2 * np.pi * f * t)


def stepped(t_step=20e-9, stop=60e-9):
    # phase-continuous step from 760 MHz, 0.2 V to 820 MHz, 0.4 V
    t = np.arange(0.0, stop, STEP)
    f = np.where(t < t_step, 760e6, 820e6)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f[:-1]) * STEP])
    a = np.where(t < t_step, 0.2, 0.4)
    return t, a * np.sin(phase)


def swept(tones=((720e6, 0.2), (760e6, 0.2), (820e6, 0.4), (850e6, 0.4)), dwell=20e-9):
    # phase-continuous steps through the tones, each held for the dwell time
    t = np.arange(0.0, dwell * len(tones), STEP)
    k = np.minimum((t // dwell).astype(int), len(tones) - 1)
    f = np.array([x[0] for x in tones])[k]
    a = np.array([x[1] for x in tones])[k]
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f[:-1]) * STEP])
    return t, a * np.sin(phase)


def startup(t0=10e-9, tau=10e-9, stop=200e-9):
    t = np.arange(0.0, stop, STEP)
    grow = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    return t, 0.3 * grow * np.sin(2 * np.pi * 800e6 * t)


def test_read_real_wrdata():
    d = read_wrdata(CASES / "wrdata_ok.txt", ["v(tp)", "v(tn)"])
    assert set(d) == {"time", "v(tp)", "v(tn)"}
    assert d["time"].size == 20
    assert d["time"][-1] == pytest.approx(2e-9)
    assert d["v(tp)"][0] == pytest.approx(0.9)
    assert d["v(tp)"][12] - d["v(tn)"][12] == pytest.approx(0.529941505, abs=1e-9)


def test_read_finds_bare_node_name():
    d = read_wrdata(CASES / "wrdata_ok.txt", ["tn"])
    assert d["tn"][1] == pytest.approx(0.899698407)


@pytest.mark.parametrize("text", [
    " time v(tp)\n 0 1\n 1e-12 x2\n",
    " time v(tp)\n 0 1\n 1e-12\n",
    " time v(tp)\n 0 1\n",
    " 0 1\n 1e-12 2\n 2e-12 3\n",
    " time v(tp) time v(tn)\n 0 1 0 2\n 1 1 1 2\n",
    " time v(tp)\n 0 1\n 1e-12 nan\n",
    "",
])
def test_read_garbled_fails(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(p, ["v(tp)"])


def test_read_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["v(tp)"])
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(CASES / "wrdata_ok.txt", ["v(lop)"])


def test_crossings_rise_and_fall():
    t, v = sine(f=100e6, a=1.0, stop=35e-9)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, [10e-9, 20e-9, 30e-9], atol=1e-13)
    assert np.allclose(fall, [5e-9, 15e-9, 25e-9], atol=1e-13)
    up = crossings(t, v, 0.5, "rise")
    assert up[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 100e6), abs=2e-13)
    with pytest.raises(ValueError):
        crossings(t, v, 0.0, "up")


def test_frequency_and_amplitude_of_sine():
    t, v = sine()
    assert frequency(t, v, 2e-9) == pytest.approx(800e6, rel=1e-5)
    assert amplitude(t, v, 2e-9) == pytest.approx(0.3, rel=1e-4)
    assert frequency(t, -v, 2e-9) == pytest.approx(800e6, rel=1e-5)


def test_stepped_sine():
    t, v = stepped()
    assert frequency(t, v, 25e-9) == pytest.approx(820e6, rel=1e-4)
    assert amplitude(t, v, 25e-9) == pytest.approx(0.4, rel=1e-3)
    assert frequency(t[t < 20e-9], v[t < 20e-9], 1e-9) == pytest.approx(760e6, rel=1e-4)
    assert amplitude(t[t < 20e-9], v[t < 20e-9], 1e-9) == pytest.approx(0.2, rel=1e-3)


def test_envelope_follows_step():
    t, v = stepped()
    mids, amps = envelope(t, v)
    assert mids.size == amps.size
    assert np.all(np.diff(mids) > 0)
    assert np.allclose(amps[mids < 18e-9], 0.2, rtol=1e-3)
    assert np.allclose(amps[mids > 22e-9], 0.4, rtol=1e-3)


def test_no_oscillation():
    t = np.arange(0.0, 50e-9, STEP)
    with pytest.raises(NoOscillation):
        frequency(t, np.zeros_like(t), 0.0)
    small = 1e-4 * np.sin(2 * np.pi * 800e6 * t)
    with pytest.raises(NoOscillation):
        frequency(t, small, 0.0)
    with pytest.raises(NoOscillation):
        amplitude(t, small, 0.0)
    assert frequency(t, small, 0.0, floor=1e-5) == pytest.approx(800e6, rel=1e-5)
    tv, v = sine()
    with pytest.raises(NoOscillation, match="whole cycles"):
        frequency(tv, v, 50e-9 - 3.2 / 800e6)
    assert issubclass(NoOscillation, MeasureError)


def test_garbled_waves_fail():
    t, v = sine()
    with pytest.raises(MeasureError):
        frequency(t, v[:-1], 0.0)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        amplitude(t, bad, 0.0)
    with pytest.raises(MeasureError):
        frequency(t[::-1], v, 0.0)


def test_settle_time_of_startup():
    t, v = startup()
    expect = 10e-9 * math.log(10)
    assert settle_time(t, v, 10e-9, 0.9, window=40e-9) == pytest.approx(expect, abs=0.3e-9)
    half = 10e-9 * math.log(2)
    assert settle_time(t, v, 10e-9, 0.5, window=40e-9) == pytest.approx(half, abs=0.3e-9)


def test_settle_time_failures():
    t, v = startup()
    with pytest.raises(MeasureError, match="at least 3"):
        settle_time(t, v, 10e-9, 0.9, window=2e-9)
    with pytest.raises(MeasureError, match="never reaches"):
        settle_time(t, v, 300e-9, 0.9, window=40e-9)
    with pytest.raises(NoOscillation):
        settle_time(t, np.zeros_like(t), 0.0, 0.9, window=40e-9)


def test_start_after_edge():
    t, v = startup(t0=60e-9)
    expect = 10e-9 * math.log(10)
    assert start_after(t, v, 5e-9, 60e-9, 0.9, window=40e-9) == pytest.approx(expect, abs=0.3e-9)
    # counted from the supply instead, the same record reads 55 ns longer
    assert start_after(t, v, 5e-9, 5e-9, 0.9, window=40e-9) == pytest.approx(expect + 55e-9, abs=0.3e-9)


def test_start_before_edge_fails():
    t, v = startup(t0=10e-9)
    with pytest.raises(MeasureError, match="before the edge"):
        start_after(t, v, 5e-9, 60e-9, 0.9, window=40e-9)
    with pytest.raises(MeasureError, match="before the start"):
        start_after(t, v, 60e-9, 5e-9, 0.9, window=40e-9)
    with pytest.raises(NoOscillation):
        start_after(t, np.zeros_like(t), 5e-9, 60e-9, 0.9, window=40e-9)


def test_spread_and_drop():
    assert spread_db([0.3, 0.6]) == pytest.approx(6.0206, abs=1e-4)
    assert spread_db([0.6, 0.45, 0.3]) == pytest.approx(6.0206, abs=1e-4)
    assert spread_db([0.5]) == 0.0
    assert drop_db(0.3, 0.6) == pytest.approx(6.0206, abs=1e-4)
    assert drop_db(0.6, 0.3) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("values", [[], [0.3, 0.0], [0.3, -0.1], [0.3, float("nan")],
                                    [0.3, float("inf")]])
def test_spread_rejects(values):
    with pytest.raises(MeasureError):
        spread_db(values)


def test_drop_rejects():
    with pytest.raises(MeasureError):
        drop_db(0.0, 0.3)
    with pytest.raises(MeasureError):
        drop_db(0.3, float("nan"))


def test_least_slope_known_curve():
    # 100 MHz/V, then 50 MHz/V, then 200 MHz/V
    pts = [(0.0, 700.0), (1.0, 800.0), (1.2, 810.0), (1.5, 870.0)]
    assert least_slope(pts) == pytest.approx(50.0)
    assert least_slope(list(reversed(pts))) == pytest.approx(50.0)


def test_least_slope_sign():
    assert least_slope([(0.0, 800.0), (1.0, 790.0), (2.0, 900.0)]) == pytest.approx(-10.0)
    assert least_slope([(2.0, 900.0), (0.0, 800.0), (1.0, 790.0)]) == pytest.approx(-10.0)


@pytest.mark.parametrize("pts", [[], [(0.0, 1.0)], [(0.0, 1.0), (0.0, 2.0)], [(0.0, 1.0), "x"],
                                 [(0.0, 1.0), (1.0, float("nan"))], [(0.0, 1.0), (1.0,)]])
def test_least_slope_rejects(pts):
    with pytest.raises(MeasureError):
        least_slope(pts)


def test_worst_both_orders():
    assert worst([1.0, 3.0, 2.0], "max") == 3.0
    assert worst([2.0, 3.0, 1.0], "max") == 3.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([2.0, 3.0, 1.0], "min") == 1.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        worst([1.0], "mean")


def test_band_spread_takes_only_cycles_in_band():
    # 760 MHz at 0.2 V and 820 MHz at 0.4 V in band gives 6.02 dB, the tones outside are left out
    t, v = swept()
    assert band_spread_db(t, v, 740e6, 830e6) == pytest.approx(6.0206, abs=0.05)
    # tones outside the band at four times the amplitude are left out, each behind a guard tone
    # at its in-band neighbour's amplitude so that no cycle that straddles a step lands in band
    t, v = swept(((720e6, 0.2), (760e6, 0.2), (820e6, 0.2), (845e6, 0.2), (900e6, 0.8)))
    assert band_spread_db(t, v, 740e6, 830e6) == pytest.approx(0.0, abs=0.01)
    t, v = swept(((650e6, 0.8), (725e6, 0.2), (760e6, 0.2), (820e6, 0.2), (845e6, 0.2)))
    assert band_spread_db(t, v, 740e6, 830e6) == pytest.approx(0.0, abs=0.01)
    # falling through the band reads the same
    t, v = swept(((850e6, 0.4), (820e6, 0.4), (760e6, 0.2), (720e6, 0.2)))
    assert band_spread_db(t, v, 740e6, 830e6) == pytest.approx(6.0206, abs=0.05)


def test_band_spread_fails_when_the_sweep_stops_in_band():
    t, v = swept(((720e6, 0.2), (760e6, 0.2), (820e6, 0.4)))
    with pytest.raises(MeasureError, match="does not cross"):
        band_spread_db(t, v, 740e6, 830e6)
    t, v = swept(((760e6, 0.2), (820e6, 0.4), (850e6, 0.4)))
    with pytest.raises(MeasureError, match="does not cross"):
        band_spread_db(t, v, 740e6, 830e6)


def test_band_spread_fails_outside_band_or_flat():
    t, v = sine(f=700e6)
    with pytest.raises(MeasureError):
        band_spread_db(t, v, 740e6, 830e6)
    with pytest.raises(NoOscillation):
        band_spread_db(t, 0 * v, 740e6, 830e6)


def test_drift_known_answer():
    assert drift_pct(801.0, 800.0) == pytest.approx(0.125)
    assert drift_pct(799.0, 800.0) == pytest.approx(0.125)
    assert drift_pct(800.0, 400.0) == pytest.approx(100.0)


def test_drift_is_relative_to_the_settled_value():
    assert drift_pct(400.0, 800.0) == pytest.approx(50.0)


def test_drift_rejects_garbled_input():
    for bad in ((None, 800.0), ("x", 800.0), (800.0, 0.0), (-1.0, 800.0), (float("nan"), 800.0)):
        with pytest.raises(MeasureError):
            drift_pct(*bad)


def drifting(f0=800e6, f1=801e6, t_step=100e-9, stop=400e-9):
    # phase-continuous step of the frequency, then a steady tone
    t = np.arange(0.0, stop, STEP)
    f = np.where(t < t_step, f0, f1)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f[:-1]) * STEP])
    return t, 0.3 * np.sin(phase)


def test_window_readings_of_a_step():
    t, v = drifting()
    starts, f = window_readings(t, v, 0.0, 50e-9, frequency)
    assert starts.size == 7
    assert starts[1] == pytest.approx(50e-9)
    assert f[0] == pytest.approx(800e6, rel=2e-4)
    assert f[-1] == pytest.approx(801e6, rel=2e-4)
    assert settled_drift_pct(f, 0.01) == pytest.approx(100 / 801, rel=0.05)
    _, late = window_readings(t, v, 150e-9, 50e-9, frequency)
    assert settled_drift_pct(late, 0.01) < 0.01


def test_cycle_mean_ignores_ripple_at_twice_the_frequency():
    t, ref = sine(f=736.7e6, stop=50e-9)
    ripple = 1.0 + 0.8 * np.cos(2 * np.pi * 2 * 736.7e6 * t)
    assert abs(np.mean(ripple) - 1.0) > 1e-3
    assert cycle_mean(t, ripple, ref) == pytest.approx(1.0, abs=2e-4)
    assert cycle_mean(t, 2 * ripple, ref) == pytest.approx(2.0, abs=4e-4)


def test_window_readings_of_a_current_step():
    t, ref = sine(stop=100e-9)
    i = np.where(t < 50e-9, 1.0, 3.0) + 0.5 * np.cos(2 * np.pi * 1.6e9 * t)
    _, m = window_readings(t, i, 0.0, 25e-9, cycle_mean, ref)
    assert m[0] == pytest.approx(1.0, abs=2e-3)
    assert m[-1] == pytest.approx(3.0, abs=2e-3)
    assert m[-1] > m[0]


def test_cycle_mean_rejects():
    t, ref = sine()
    with pytest.raises(NoOscillation):
        cycle_mean(t, np.ones_like(t), np.zeros_like(t))
    with pytest.raises(MeasureError):
        cycle_mean(t, np.full_like(t, np.nan), ref)
    with pytest.raises(MeasureError):
        cycle_mean(t, np.ones(3), ref)


def test_settled_drift_both_orders():
    assert settled_drift_pct([1.02, 1.0, 1.0], 0.1) == pytest.approx(2.0)
    assert settled_drift_pct([0.98, 1.0, 1.0], 0.1) == pytest.approx(2.0)
    assert settled_drift_pct([0.99, 1.02, 1.0, 1.0], 0.1) == pytest.approx(2.0)
    assert settled_drift_pct([1.02, 0.99, 1.0, 1.0], 0.1) == pytest.approx(2.0)


def test_settled_drift_fails_while_still_moving():
    with pytest.raises(MeasureError, match="settled"):
        settled_drift_pct([1.0, 1.01, 1.02], 0.1)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, -1.0, 1.0], ["x", 1.0]])
def test_settled_drift_rejects(values):
    with pytest.raises(MeasureError):
        settled_drift_pct(values, 0.1)


def test_window_readings_rejects():
    t, v = drifting(stop=80e-9)
    with pytest.raises(MeasureError, match="windows"):
        window_readings(t, v, 0.0, 50e-9, frequency)
    with pytest.raises(MeasureError):
        window_readings(t, v, 0.0, 0.0, frequency)
    with pytest.raises(MeasureError):
        window_readings(t, v * np.nan, 0.0, 20e-9, frequency)


def test_settle_time_against_a_settled_record():
    t, v = startup(tau=10e-9, stop=300e-9)
    assert settle_time(t, v, 10e-9, 0.9, 40e-9, still=0.005) == pytest.approx(10e-9 * math.log(10), rel=0.05)


def test_settle_time_fails_while_the_amplitude_still_grows():
    t, v = startup(tau=60e-9, stop=200e-9)
    with pytest.raises(MeasureError, match="settled"):
        settle_time(t, v, 10e-9, 0.9, 40e-9, still=0.005)
