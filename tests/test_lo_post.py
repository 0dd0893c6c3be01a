import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "lo_post.py"
VDD = 1.8
NAMES = ["v(xdut.xanalog.tp)", "v(xdut.xanalog.tn)", "v(lop)", "v(lon)", "v(xdut.mode_r)",
         "v(xdut.b1_r)", "v(xdut.b0_r)", "v(xdut.s2_r)", "v(xdut.s1_r)", "v(xdut.s0_r)"]


def waves(vdd=VDD):
    t = np.arange(0.0, 360e-9, 10e-12)
    tank = 0.5 * np.sin(2 * np.pi * 800e6 * t)
    ripple = np.where(t > 150e-9, 0.04 * np.sin(2 * np.pi * 1.6e9 * t), 0.0)
    # a kick before the load ends, which the reading leaves out
    kick = np.where((t > 10e-9) & (t < 10.5e-9), 0.7, 0.0)
    cols = {
        "v(xdut.xanalog.tp)": vdd + tank, "v(xdut.xanalog.tn)": vdd - tank,
        "v(lop)": 0.9 + 0.25 * tank, "v(lon)": 0.9 - 0.25 * tank,
        "v(xdut.mode_r)": 0 * t, "v(xdut.b1_r)": -0.5 * ripple, "v(xdut.b0_r)": vdd + ripple + kick,
        "v(xdut.s2_r)": vdd + 0 * t, "v(xdut.s1_r)": 0 * t, "v(xdut.s0_r)": 0 * t,
    }
    return t, cols


def write(folder, t, cols, bad=None):
    names = list(cols)
    lines = [" ".join(["time"] + names)]
    for i in range(t.size):
        row = [f"{t[i]:.8e}"] + [f"{cols[n][i]:.8e}" for n in names]
        if bad is not None and i == bad:
            row[-1] = "x1.0"
        lines.append(" ".join(row))
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")


def run(folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(text, name):
    found = [line.partition(" = ")[2] for line in text.splitlines() if line.startswith(name + " = ")]
    assert len(found) == 1, text
    return found[0]


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_code_stress_of_known_ripple(tmp_path):
    write(tmp_path, *waves())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["code_stress_v"] == pytest.approx(VDD + 0.04, abs=2e-4)
    assert got["f_mhz"] == pytest.approx(800, rel=1e-3)
    assert "v(xdut.b0_r), above VSS" in done.stderr


def test_code_stress_low_side(tmp_path):
    t, cols = waves()
    cols["v(xdut.b1_r)"] = cols["v(xdut.b1_r)"] * 3
    write(tmp_path, t, cols)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code_stress_v"] == pytest.approx(VDD + 0.06, abs=3e-4)
    assert "v(xdut.b1_r), below VDD" in done.stderr


def rated(bumps):
    """Flat codes at the 1.98 V rating, with each (net, volts, time) a 1 ns bump on its net."""
    t, cols = waves(RATED)
    cols["v(xdut.b1_r)"] = 0 * t
    cols["v(xdut.b0_r)"] = RATED + 0 * t
    for net, volts, at in bumps:
        cols[net] = cols[net] + np.where((t >= at) & (t < at + 1e-9), volts, 0.0)
    return t, cols


RATED = 1.98


@pytest.mark.parametrize("bumps, shown, where", [
    ([("v(xdut.b0_r)", 5e-6, 169e-9)], "1.980005", "v(xdut.b0_r), above VSS, at 169.000 ns"),
    ([("v(xdut.b0_r)", 1e-6, 169e-9)], "1.980001", "v(xdut.b0_r), above VSS"),
    ([("v(xdut.mode_r)", -2e-6, 24.4e-9)], "1.980002", "v(xdut.mode_r), below VDD, at 24.400 ns"),
    # a bump into the rails is no stress
    ([("v(xdut.b0_r)", -5e-6, 169e-9), ("v(xdut.s1_r)", 5e-6, 149e-9)], "1.98", None),
    # a bump before the load ends is left out
    ([("v(xdut.s2_r)", 9e-6, 21e-9), ("v(xdut.s2_r)", 3e-6, 24e-9)], "1.980003", "at 24.000 ns"),
])
def test_code_stress_to_a_microvolt(tmp_path, bumps, shown, where):
    write(tmp_path, *rated(bumps))
    done = run(tmp_path, RATED)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "code_stress_v") == shown
    if where is not None:
        assert where in done.stderr


@pytest.mark.parametrize("high, low, shown, net", [
    (3e-6, -2e-6, "1.980003", "v(xdut.b0_r), above VSS"),
    (2e-6, -3e-6, "1.980003", "v(xdut.b1_r), below VDD"),
])
def test_code_stress_worst_of_both_sides(tmp_path, high, low, shown, net):
    for order in (1, -1):
        bumps = [("v(xdut.b0_r)", high, 169e-9), ("v(xdut.b1_r)", low, 170e-9)][::order]
        write(tmp_path, *rated(bumps))
        done = run(tmp_path, RATED)
        assert done.returncode == 0, done.stderr
        assert printed(done.stdout, "code_stress_v") == shown
        assert net in done.stderr


def test_missing_register_output_fails(tmp_path):
    t, cols = waves()
    del cols["v(xdut.s0_r)"]
    write(tmp_path, t, cols)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "code_stress_v" not in done.stdout


def test_garbled_waves_fail(tmp_path):
    write(tmp_path, *waves(), bad=20000)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "code_stress_v" not in done.stdout
