import pytest

from wescgm.vco import Point, deck


@pytest.fixture(autouse=True)
def kit_files(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        f = tmp_path / f"{name}.spice"
        f.write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(f))


def source(text, name):
    lines = [ln for ln in text.splitlines() if ln.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def point(**kw):
    return Point(mode="low", band=1, slope=4, vt=0.0, vdd=1.62, **kw)


def test_ramp_raises_supply_reference_and_high_pins():
    text = deck(point(ramp=5e-9))
    assert source(text, "vdd").endswith("pwl(0 0 5e-09 1.62)")
    assert source(text, "iref").endswith("pwl(0 0 5e-09 20u)")
    assert source(text, "ven").endswith("pwl(0 0 5e-09 1.62)")
    assert source(text, "vb0").endswith("pwl(0 0 5e-09 1.62)")
    assert source(text, "vs2").endswith("pwl(0 0 5e-09 1.62)")
    # low pins stay at ground, and no kick is set on a tank that starts at 0 V
    assert source(text, "vb1").endswith(" 0.0")
    assert source(text, "vmode").endswith(" 0.0")
    assert ".ic" not in text


def test_ramp_with_late_enable():
    text = deck(point(ramp=5e-9, enable_at=30e-9))
    assert source(text, "vdd").endswith("pwl(0 0 5e-09 1.62)")
    assert source(text, "ven").endswith("pwl(0 0 3e-08 0 3.02e-08 1.62)")


def test_settled_point_keeps_steady_supply_and_kick():
    text = deck(point())
    assert source(text, "vdd") == "vdd vdd 0 1.62"
    assert ".ic v(xdut.tp)=1.622 v(xdut.tn)=1.618" in text


def test_enable_during_ramp_fails():
    with pytest.raises(ValueError):
        deck(point(ramp=5e-9, enable_at=2e-9))


def test_ramp_with_falling_enable_fails():
    with pytest.raises(ValueError):
        deck(point(ramp=5e-9, disable_at=100e-9))
