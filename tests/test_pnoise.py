import math
from pathlib import Path

import numpy as np
import pytest

from wescgm import pnoise
from wescgm.pnoise import NoiseError

CASES = Path(__file__).parent / "cases"
K = 1.380649e-23
STEP = 5e-12


def group_of(path):
    if not path.startswith("xdut."):
        return None
    if path.startswith(("xdut.xcore.x9.", "xdut.xcore.x7.")):
        return "pair"
    if path.startswith("xdut.xbuf."):
        return "buffer"
    if path.startswith(("xdut.xcore.x13.", "xdut.xcore.x51.")):
        return "varbias"
    return "other"


def cycles(f=800e6, n=40):
    t = np.arange(0.0, n / f + STEP / 2, STEP)
    return t, 2 * np.pi * f * t


def test_leeson_hand_case():
    # R_p 730 ohm, 2.32 V, Q 6.1, F 5 dB, 85 C, 10 MHz from 757.3 MHz:
    # P_s = 2.32^2 / 1460 = 3.687 mW, 2FkT / P_s = 8.483e-18, (757.3 / 122)^2 = 38.53
    f = 10 ** 0.5
    ratio = pnoise.leeson(10e6, 757.3e6, 730, 2.32, 6.1, f, pnoise.kelvin(85))
    assert pnoise.dbc(ratio) == pytest.approx(-154.86, abs=0.02)
    closer = pnoise.leeson(1e6, 757.3e6, 730, 2.32, 6.1, f, pnoise.kelvin(85))
    assert pnoise.dbc(closer) - pnoise.dbc(ratio) == pytest.approx(20.0, abs=1e-9)


def test_tank_form_is_leeson():
    f0, g, amp, temp = 800e6, 1.2e-3, 1.5, 300.0
    q = pnoise.loaded_q(g, f0, 25e-9)
    assert q == pytest.approx(1 / (2 * math.pi * 800e6 * 25e-9 * 1.2e-3))
    via_tank = pnoise.from_tank(3 * pnoise.thermal(g, temp), 10e6, f0, 25e-9, amp)
    assert via_tank == pytest.approx(pnoise.leeson(10e6, f0, 1 / g, amp, q, 3, temp), rel=1e-12)
    assert pnoise.noise_factor(via_tank, 10e6, f0, 25e-9, amp, g, temp) == pytest.approx(3.0)


def test_tank_impedance_and_harmonic():
    # 25 nH at 800 MHz, 10 MHz off: (2 pi 800e6)^2 25e-9 / (2 2 pi 10e6) = 5026.5 ohm
    assert pnoise.tank_impedance(10e6, 800e6, 25e-9) == pytest.approx(5026.5, rel=1e-4)
    one = pnoise.from_tank(1e-23, 10e6, 800e6, 25e-9, 1.0)
    assert one == pytest.approx(1e-23 * 5026.5 ** 2, rel=1e-4)
    assert pnoise.from_tank(1e-23, 10e6, 800e6, 25e-9, 2.0) == pytest.approx(one / 4)
    assert pnoise.from_tank(1e-23, 10e6, 800e6, 25e-9, 1.0, 0.5) == pytest.approx(one / 4)


def test_fm_hand_case():
    # 1 MHz/V on 10 nV/rtHz: 1e-4 Hz^2/Hz, over 2 (10 MHz)^2
    assert pnoise.dbc(pnoise.from_tuning(1e-4, 10e6)) == pytest.approx(-183.01, abs=0.01)
    assert pnoise.dbc(pnoise.from_tuning(1e-4, 1e6)) == pytest.approx(-163.01, abs=0.01)


def test_coil_and_thermal():
    # 15.7 ohm in series with 25 nH at 800 MHz
    assert pnoise.coil_conductance(7.85, 12.5e-9, 800e6) == pytest.approx(0.9789e-3, rel=1e-4)
    assert pnoise.thermal(1e-3, 300.0) == pytest.approx(4 * K * 300 * 1e-3)


def test_pair_factor_is_tap_times_gamma():
    # at the mean bias both devices give 2 kT gamma g_m at the tank, and the pair holds G_T with 2 n G_T
    temp, gm, g_tank = 300.0, 20e-3, 1e-3
    for tap, gamma in ((2.0, 1.0), (1.0, 2 / 3), (3.0, 1.3)):
        s_op = 2 * K * temp * gamma * gm
        s = pnoise.pair_density(s_op, gm, tap, g_tank)
        assert s / pnoise.thermal(g_tank, temp) == pytest.approx(tap * gamma)


def test_window_average_phasor():
    t, ph = cycles()
    v = 0.3 + 0.5 * np.cos(ph + 0.4)
    t0, t1, n = pnoise.window(t, v - 0.3, 10e-9)
    assert (t1 - t0) * 800e6 == pytest.approx(n, rel=1e-5)
    assert pnoise.average(t, v, t0, t1) == pytest.approx(0.3, abs=1e-5)
    p = pnoise.phasor(t, v, 800e6, t0, t1)
    assert abs(p) == pytest.approx(0.5, rel=1e-4)
    assert pnoise.phasor(t, v, 800e6, t0, t1, 2) == pytest.approx(0, abs=1e-4)
    with pytest.raises(NoiseError):
        pnoise.average(t, v, t0, t[-1] + 1e-9)


def test_tank_conductance_sign():
    # 1 V differential, 1 mA differential drawn in antiphase: the pair gives 1 mS
    t, ph = cycles()
    c = np.cos(ph)
    g, amp = pnoise.tank_conductance(t, 1.8 + 0.5 * c, 1.8 - 0.5 * c, 1e-3 - 1e-3 * c,
                                     1e-3 + 1e-3 * c, 800e6, 0.0, 40 / 800e6)
    assert amp == pytest.approx(1.0, rel=1e-4)
    assert g == pytest.approx(1e-3, rel=1e-3)
    g, _ = pnoise.tank_conductance(t, 1.8 + 0.5 * c, 1.8 - 0.5 * c, 1e-3 + 1e-3 * c,
                                   1e-3 - 1e-3 * c, 800e6, 0.0, 40 / 800e6)
    assert g == pytest.approx(-1e-3, rel=1e-3)
    s = np.sin(ph)
    g, _ = pnoise.tank_conductance(t, 1.8 + 0.5 * c, 1.8 - 0.5 * c, 1e-3 - 1e-3 * s,
                                   1e-3 + 1e-3 * s, 800e6, 0.0, 40 / 800e6)
    assert g == pytest.approx(0, abs=1e-6)


def test_steering_and_isf():
    t, ph = cycles()
    v = np.cos(ph)
    t1 = 40 / 800e6
    # a switching pair steers a tail step wholly: c2 = (1/2)(4/pi)(2/3)
    hard = pnoise.steering(np.where(v > 0, 0.0, 1.0), np.where(v > 0, 1.0, 0.0))
    assert np.max(hard) == pytest.approx(0.5)
    assert pnoise.isf_harmonic(t, v, hard, 800e6, 0.0, t1, 2) == pytest.approx(4 / (3 * np.pi),
                                                                                rel=0.01)
    # a linear pair, s = 0.2 cos: sin times cos puts half of it at 2 f0
    soft = pnoise.steering(1 - 0.4 * v, 1 + 0.4 * v)
    assert pnoise.isf_harmonic(t, v, soft, 800e6, 0.0, t1, 2) == pytest.approx(0.1, rel=1e-3)
    assert pnoise.isf_harmonic(t, v, np.ones_like(v), 800e6, 0.0, t1, 1) == pytest.approx(1.0,
                                                                                          rel=1e-3)
    with pytest.raises(NoiseError):
        pnoise.steering([1.0, 0.0], [0.0, 0.0])


def test_slopes_separate_cross_moves():
    k = np.array([1.5e10, -60e6, -130e6, -17e6, 200e6])
    moves = np.diag([60e-6, 0.02, 0.008, 0.016, 0.02])
    moves[0, 4] = 0.0037
    moves[1, 0] = 3e-6
    moves[4, 0] = -13e-6
    shifts = moves @ k
    assert pnoise.slopes(moves, shifts) == pytest.approx(k, rel=1e-9)
    with pytest.raises(NoiseError):
        pnoise.slopes(np.ones((2, 2)), [1.0, 1.0])
    with pytest.raises(NoiseError):
        pnoise.slopes(np.diag([1.0, 0.0]), [1.0, 1.0])


def test_read_noise_and_groups():
    values = pnoise.read_noise(CASES / "noise_ok.txt", 800e6)
    totals = pnoise.device_totals(values)
    assert totals["xdut.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5"] == pytest.approx(5e-23)
    assert "rvt" in totals
    assert not any(p.endswith((".id", "_thermal", ".1overf")) for p in totals)
    sums, aside = pnoise.contributions(values, group_of)
    # device totals only, the generators under them are not counted again
    assert sums["pair"] == pytest.approx(8e-23)
    assert sums["buffer"] == pytest.approx(2e-24)
    assert sums["varbias"] == pytest.approx(1.02e-25)
    assert list(aside) == ["xdut.xcore.x35.msky130_fd_pr__nfet_g5v0d10v5"]
    assert sum(sums.values()) + 5e-26 + aside[list(aside)[0]] == pytest.approx(
        values["onoise_spectrum"])
    assert pnoise.silent(values, ["xdut.xcore.x13", "xdut.xcore.x51"]) == ["xdut.xcore.x51"]


def test_negative_pair_or_resistor_fails(tmp_path):
    text = (CASES / "noise_ok.txt").read_text()
    bad = tmp_path / "pair.txt"
    pair = "x9.msky130_fd_pr__nfet_g5v0d10v5 = "
    bad.write_text(text.replace(pair + "5.0", pair + "-5.0"))
    with pytest.raises(NoiseError, match="x9"):
        pnoise.contributions(pnoise.read_noise(bad, 800e6), group_of)
    bad.write_text(text.replace("x13.x0.rbody = 1.0000000000e-25", "x13.x0.rbody = nan"))
    with pytest.raises(NoiseError, match="x13"):
        pnoise.contributions(pnoise.read_noise(bad, 800e6), group_of)


def test_missing_or_garbled_noise_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        pnoise.read_noise(tmp_path / "none.txt", 800e6)
    with pytest.raises(NoiseError, match="line 11"):
        pnoise.read_noise(CASES / "noise_garbled.txt", 800e6)
    with pytest.raises(NoiseError, match="not 1.6e"):
        pnoise.read_noise(CASES / "noise_ok.txt", 1.6e9)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(NoiseError, match="empty"):
        pnoise.read_noise(empty, 800e6)
    short = tmp_path / "short.txt"
    short.write_text("frequency = 8e8\n")
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        pnoise.read_noise(short, 800e6)
    words = tmp_path / "words.txt"
    words.write_text("frequency = 8e8\nonoise_spectrum = n/a\n")
    with pytest.raises(NoiseError, match="not a number"):
        pnoise.read_noise(words, 800e6)
    bare = tmp_path / "bare.txt"
    bare.write_text("frequency = 8e8\nonoise_spectrum = 1e-22\n")
    with pytest.raises(NoiseError, match="no device"):
        pnoise.device_totals(pnoise.read_noise(bare, 800e6))


def test_dbc_refuses_nothing():
    with pytest.raises(NoiseError):
        pnoise.dbc(0.0)
    with pytest.raises(NoiseError):
        pnoise.dbc(float("nan"))


def tail_instances(name):
    from wescgm import stress
    subckts, _ = stress.parse((CASES / name).read_text())
    out = []
    for tok in subckts["vco_tail"].body:
        plain = [t for t in tok if "=" not in t]
        if tok[0].startswith("x"):
            out.append((plain[0], plain[1:-1], plain[-1]))
    return out


def test_tail_legs_of_the_degenerated_mirror():
    groups = pnoise.tail_groups(tail_instances("tail_legs_degenerated.spice"))
    assert {n for n, g in groups.items() if g == "leg_base"} == {"xcb", "xbb", "xrb1", "xrb2"}
    assert {n for n, g in groups.items() if g == "leg_mode"} == {"xcm", "xbm1", "xbm2", "xrm1", "xrm2"}
    assert groups["xbi"] == groups["xri"] == groups["xsgn"] == groups["xcr"] == "tail_in"


def test_tail_legs_of_an_extraction_with_swapped_terminals():
    # x3 carries the tail on its source, as an extraction may write it
    groups = pnoise.tail_groups(tail_instances("tail_legs_extracted.spice"))
    assert {n for n, g in groups.items() if g == "leg_mode"} == {"x0", "x2"}
    assert {n for n, g in groups.items() if g == "leg_base"} == {"x3", "x4"}
    assert groups["x6"] == groups["x13"] == groups["x1"] == groups["x5"] == "tail_in"


def test_tail_legs_in_either_order():
    forward = pnoise.tail_groups(tail_instances("tail_legs_degenerated.spice"))
    backward = pnoise.tail_groups(list(reversed(tail_instances("tail_legs_degenerated.spice"))))
    assert forward == backward


def test_tail_legs_refuse_what_they_cannot_tell():
    inst = tail_instances("tail_legs_degenerated.spice")
    # the mode leg's gate on the base leg's line: no leg has a line of its own
    same = [(n, [("isum" if x == "gm" else x) for x in nodes], m) for n, nodes, m in inst]
    with pytest.raises(NoiseError, match="mode leg"):
        pnoise.tail_groups(same)
    # one leg only
    with pytest.raises(NoiseError, match="1 output legs"):
        pnoise.tail_groups([i for i in inst if not i[0].startswith(("xcm", "xbm", "xrm"))])
    # a cascode with nothing under it
    with pytest.raises(NoiseError, match="nothing|no device"):
        pnoise.tail_groups([i for i in inst if not i[0].startswith("xbb")])


def test_leg_density():
    # 10 MHz/mA and 50 pA/rtHz give 0.5 Hz/rtHz, a frequency noise of 0.25 Hz^2/Hz
    assert pnoise.leg_density(0.25, 10e9) == pytest.approx(50e-12)
    assert pnoise.leg_density(0.25, -10e9) == pytest.approx(50e-12)
    assert pnoise.leg_density(1.0, 10e9) == pytest.approx(2 * pnoise.leg_density(0.25, 10e9))
    for bad in ((0.25, 0.0), (-1.0, 10e9), (float("nan"), 10e9)):
        with pytest.raises(NoiseError):
            pnoise.leg_density(*bad)


def test_tail_legs_when_the_input_cascode_has_its_own_line():
    # both legs then own a cascode line; the mode leg's is touched only by devices that the mode input switches
    inst = tail_instances("tail_legs_own_lines.spice")
    for order in (inst, list(reversed(inst))):
        groups = pnoise.tail_groups(order)
        assert {n for n, g in groups.items() if g == "leg_base"} == {"xcb", "xbb", "xrb1"}
        assert {n for n, g in groups.items() if g == "leg_mode"} == {"xcm", "xbm1", "xrm1"}
        assert groups["xbf"] == groups["xci"] == groups["xca"] == groups["xsm"] == "tail_in"


def test_tail_legs_refuse_two_own_lines_that_the_mode_does_not_tell():
    inst = tail_instances("tail_legs_own_lines.spice")
    # the mode leg's pulldown on enb: neither line is switched from the mode input alone
    enb = [(n, [("enb" if (n == "xpm" and x == "modeb") else x) for x in nodes], m) for n, nodes, m in inst]
    with pytest.raises(NoiseError, match="mode leg"):
        pnoise.tail_groups(enb)
