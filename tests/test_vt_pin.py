import numpy as np
import pytest

from wescgm.measure import MeasureError
from wescgm.vco import R_VT, vt_pin_current

F0 = 800e6


def waves(out_a, ripple_v=0.02, stop=100e-9):
    t = np.arange(0, stop, 10e-12)
    w = 2 * np.pi * F0
    src = np.full_like(t, 0.3)
    return {
        "time": t,
        "v(xdut.tp)": 1.8 + 0.5 * np.sin(w * t),
        "v(xdut.tn)": 1.8 - 0.5 * np.sin(w * t),
        "v(vt_src)": src,
        # the pin rides on 2 f0 ripple, which must average out
        "v(vt)": src + out_a * R_VT + ripple_v * np.sin(2 * w * t),
    }


def test_known_current_out_of_the_pin():
    assert vt_pin_current(waves(25e-6), 40e-9, 80e-9) == pytest.approx(25e-6, rel=1e-3)


def test_current_into_the_pin_is_negative():
    assert vt_pin_current(waves(-3e-6), 40e-9, 80e-9) == pytest.approx(-3e-6, rel=1e-2)


def test_window_ends_at_stop():
    w = waves(10e-6)
    late = w["time"] > 80e-9
    w["v(vt)"] = np.where(late, w["v(vt_src)"] + 1.0, w["v(vt)"])
    assert vt_pin_current(w, 40e-9, 80e-9) == pytest.approx(10e-6, rel=1e-2)


def test_missing_waveform_fails():
    w = waves(10e-6)
    del w["v(vt_src)"]
    with pytest.raises(MeasureError, match="vt_src"):
        vt_pin_current(w, 40e-9, 80e-9)


def test_window_without_cycles_fails():
    with pytest.raises(MeasureError):
        vt_pin_current(waves(10e-6), 80e-9, 40e-9)
