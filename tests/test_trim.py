import math

import pytest

from wescgm.trim import (
    TrimError, cap_from_freq, choose_slope, freq_from_cap, predict, rank_codes, trim_band)

VDD = 1.8
NOMINAL = [0.05, 0.25, 0.45, 0.65]


class Part:
    # frequency falls as the bank code rises

    def __init__(self, f_low, f_high, steps_pf, shift_pf=None, dead=()):
        self.c_low = cap_from_freq(f_low)
        self.c_high = cap_from_freq(f_high)
        self.steps = steps_pf
        self.shift = shift_pf or {}
        self.dead = set(dead)
        self.calls = []

    def __call__(self, code, mode, vt):
        self.calls.append((code, mode, vt))
        if (code, mode) in self.dead or "all" in self.dead:
            return 0.0
        c = self.c_low + (self.c_high - self.c_low) * vt / VDD
        c += (self.steps[code] - self.steps[1] + self.shift.get(mode, 0.0)) * 1e-12
        return freq_from_cap(c)


def test_cap_and_freq_invert():
    c = cap_from_freq(800e6)
    assert c == pytest.approx(3.1663e-12, rel=1e-4)
    assert freq_from_cap(c) == pytest.approx(800e6)
    assert cap_from_freq(740e6) == pytest.approx(3.70e-12, rel=0.01)
    assert cap_from_freq(830e6) == pytest.approx(2.94e-12, rel=0.01)
    with pytest.raises(TrimError):
        cap_from_freq(0.0)


def test_predict_falls_with_code():
    pred = predict(752e6, 880e6, 1, NOMINAL)
    assert pred[1] == pytest.approx((752e6, 880e6))
    lows = [p[0] for p in pred]
    highs = [p[1] for p in pred]
    assert lows == sorted(lows, reverse=True)
    assert highs == sorted(highs, reverse=True)
    assert pred[2][0] == pytest.approx(731.9e6, abs=0.1e6)
    assert pred[2][1] == pytest.approx(848.2e6, abs=0.1e6)
    assert rank_codes(752e6, 880e6, 1, NOMINAL)[0] == 2


def test_ordinary_part():
    part = Part(752e6, 880e6, NOMINAL, shift_pf={"high": 0.02})
    rec = trim_band(part, 1, NOMINAL, ("low", "high"), VDD)
    assert rec.code == 2
    assert rec.tried == [2]
    assert rec.simulations == 6 == len(part.calls)
    for mode in ("low", "high"):
        assert rec.points[(2, mode, 0.0)] <= 740e6
        assert rec.points[(2, mode, VDD)] >= 830e6


def test_reference_code_reuses_its_points():
    part = Part(735e6, 860e6, NOMINAL)
    rec = trim_band(part, 1, NOMINAL, ("low", "high"), VDD)
    assert rec.code == 1
    assert rec.simulations == 4
    assert len(set(part.calls)) == len(part.calls)


def test_review_case_ends_on_covering_code():
    # trim steps 17% below the real bank, as with the MiM high
    s = (cap_from_freq(835.5e6) - cap_from_freq(888.0e6)) * 1e12 / 2
    trim_steps = [0.05 + k * s for k in range(4)]
    part = Part(758.7e6, 888.0e6, NOMINAL)
    rec = trim_band(part, 1, trim_steps, ("low", "high"), VDD)
    assert rec.points[(1, "low", 0.0)] == pytest.approx(758.7e6)
    assert rec.points[(1, "low", VDD)] == pytest.approx(888.0e6)
    assert rec.predicted[3][1] == pytest.approx(835.5e6, abs=0.05e6)
    assert rec.points[(3, "low", VDD)] == pytest.approx(826.0e6, abs=0.05e6)
    assert rec.tried == [3, 2]
    assert rec.code == 2
    for mode in ("low", "high"):
        assert rec.points[(2, mode, 0.0)] <= 740e6
        assert rec.points[(2, mode, VDD)] >= 830e6
    assert rec.simulations == 10


def test_low_end_miss_moves_up():
    trim_steps = [0.0, 0.25, 0.5, 0.75]
    part = Part(760e6, 905e6, [0.0, 0.18, 0.36, 0.54])
    rec = trim_band(part, 1, trim_steps, ("low", "high"), VDD)
    assert rec.tried == [2, 3]
    assert rec.points[(2, "low", 0.0)] > 740e6
    assert rec.code == 3


def test_no_code_covers():
    part = Part(770e6, 820e6, NOMINAL)
    with pytest.raises(TrimError, match="both band ends.*MHz"):
        trim_band(part, 1, NOMINAL, ("low", "high"), VDD)


def test_neighbour_misses():
    # high mode sits 0.12 pF lower, so no single code holds both modes
    part = Part(752e6, 880e6, NOMINAL, shift_pf={"high": -0.12})
    with pytest.raises(TrimError, match="no code covers") as e:
        trim_band(part, 1, NOMINAL, ("low", "high"), VDD)
    assert "code 2" in str(e.value) and "code 3" in str(e.value)


def test_code_leaves_range():
    part = Part(785e6, 935e6, NOMINAL)
    with pytest.raises(TrimError, match="outside 0..3"):
        trim_band(part, 1, NOMINAL, ("low", "high"), VDD)


def test_no_oscillation():
    with pytest.raises(TrimError, match="no oscillation at code 1, mode low, VT 0"):
        trim_band(Part(752e6, 880e6, NOMINAL, dead=["all"]), 1, NOMINAL, ("low", "high"), VDD)
    with pytest.raises(TrimError, match="no oscillation at code 2, mode high"):
        trim_band(Part(752e6, 880e6, NOMINAL, dead=[(2, "high")]), 1, NOMINAL,
                  ("low", "high"), VDD)
    with pytest.raises(TrimError, match="no oscillation"):
        trim_band(lambda code, mode, vt: None, 1, NOMINAL, ("low", "high"), VDD)


def test_missing_arguments():
    part = Part(752e6, 880e6, NOMINAL)
    with pytest.raises(TrimError):
        trim_band(part, 1, None, ("low", "high"), VDD)
    with pytest.raises(TrimError):
        trim_band(part, 1, NOMINAL, ("low", "high"), None)
    with pytest.raises(TrimError):
        trim_band(part, 1, [0.05, 0.45, 0.25, 0.65], ("low", "high"), VDD)


def line(slope, zero, codes, base=0.5):
    return {s: (base + slope * (s - zero), base) for s in codes}


def test_choose_slope_on_lines():
    assert choose_slope(line(0.02, 5.3, [2, 4, 6])) == 5
    assert choose_slope(line(-0.03, 2.2, [1, 7])) == 2
    assert choose_slope(line(0.01, 9.0, [3, 4])) == 7
    assert choose_slope(line(0.01, -2.0, [3, 4])) == 1


def test_choose_slope_both_orders():
    pts = line(0.02, 5.7, [2, 4, 6])
    rev = dict(reversed(list(pts.items())))
    assert list(rev) == [6, 4, 2]
    assert choose_slope(pts) == choose_slope(rev) == 6
    swapped = {s: (b, a) for s, (a, b) in pts.items()}
    assert choose_slope(swapped) == 6


def test_choose_slope_repeated_code():
    pts = [(4, (0.52, 0.5)), (4, (0.50, 0.5)), (6, (0.47, 0.5))]
    assert choose_slope(pts) == 5
    with pytest.raises(TrimError, match="fit a line"):
        choose_slope([(4, (0.52, 0.5)), (4, (0.50, 0.5))])


@pytest.mark.parametrize("pts", [
    {4: (0.5, 0.5)},
    {},
    {3: (0.5, 0.0), 5: (0.5, 0.4)},
    {3: (0.5, -0.1), 5: (0.5, 0.4)},
    {3: (0.5, math.nan), 5: (0.5, 0.4)},
    {3: (0.5, 0.4), 8: (0.5, 0.4)},
    {3: (0.5,), 5: (0.5, 0.4)},
])
def test_choose_slope_rejects(pts):
    with pytest.raises(TrimError):
        choose_slope(pts)
