from pathlib import Path

import pytest

from wescgm import spice
from wescgm.spice import SimError

CASES = Path(__file__).parent / "cases"
DIVIDER = (CASES / "divider.sp").read_text()
BROKEN = (CASES / "broken.sp").read_text()


def test_divider_runs(tmp_path):
    r = spice.run(DIVIDER, "divider", tmp_path)
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert Path(r.log) == tmp_path / "divider.log"
    line = next(x for x in r.text.splitlines() if x.startswith("v(out)"))
    assert float(line.split("=")[1]) == pytest.approx(0.6)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimError, match="broken"):
        spice.run(BROKEN, "broken", tmp_path)
    assert (tmp_path / "broken.log").exists()


def test_error_in_log_fails_with_exit_zero(tmp_path):
    deck = DIVIDER.replace("print v(out)", "print v(out)\nmeas op vx find v(nowhere)")
    with pytest.raises(SimError, match="failures"):
        spice.run(deck, "nomeas", tmp_path)


def test_failure_patterns():
    bad = spice.failures(
        "No. of Data Rows : 59\n"
        "Relative error tolerence 0.001\n"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
        "Error: measure  foo  when(WHEN) : out of interval\n"
        "Warning from checkvalid: vector zz is not available or has zero length.\n"
        "f_err_pct = 0.4\n"
        "    Simulation interrupted due to error!\n")
    assert len(bad) == 4
    assert bad[0].startswith("doAnalyses")
    assert spice.failures("No. of Data Rows : 1\nv(out) = 6.0e-01\n") == []


def test_run_many_keeps_order_and_lists_failures(tmp_path):
    jobs = [(DIVIDER.replace("2k", f"{k}k"), f"div{k}", tmp_path) for k in (1, 2, 3)]
    res = spice.run_many(jobs, workers=2)
    assert [r.name for r in res] == ["div1", "div2", "div3"]
    assert "6.000000e-01" in res[1].text
    jobs.insert(1, (BROKEN, "broken", tmp_path))
    jobs.append((BROKEN, "broken2", tmp_path))
    with pytest.raises(SimError) as e:
        spice.run_many(jobs, workers=2)
    assert "2 of 5" in str(e.value)
    assert "broken:" in str(e.value) and "broken2:" in str(e.value)
    assert (tmp_path / "div3.log").exists()


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("WESCGM_JOBS", "0")
    assert spice.default_workers() == 1
    monkeypatch.setenv("WESCGM_JOBS", "3")
    assert spice.default_workers() == 3
    monkeypatch.setenv("WESCGM_JOBS", "many")
    with pytest.raises(SimError):
        spice.default_workers()


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="ngspice"):
        spice.run(DIVIDER, "divider", tmp_path)


def test_header_and_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimError, match="SIGNOFF_HEADER"):
        spice.header()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(SimError, match="missing"):
        spice.header()
    h = tmp_path / "header.spice"
    h.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    assert spice.header() == str(h)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimError, match="SIGNOFF_NETLIST"):
        spice.netlist()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimError, match="SIGNOFF_DIR"):
        spice.workdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.workdir() == str(tmp_path)


def test_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    c = spice.corner()
    assert (c.name, c.vdd, c.temp, c.seed) == ("ss_cold", 1.62, -20.0, "")
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(SimError, match="SIGNOFF_VDD"):
        spice.corner()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SimError, match="SIGNOFF_VDD"):
        spice.corner()
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SimError, match="SIGNOFF_CORNER"):
        spice.corner()


def included_divider(path, top):
    path.write_text(f"* {top}\nr2 out 0 1k\n")
    return (f"included divider\n.include {path}\nv1 in 0 1.8\nr1 in out 2k\n"
            ".control\nset num_threads=1\nop\nprint v(out)\n"
            "echo 'out' > out.txt\nwrite out.raw v(out)\n.endc\n.end\n")


def test_shared_deck_runs_once(tmp_path, monkeypatch):
    store = tmp_path / "store"
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir()
    b.mkdir()
    deck_a = included_divider(tmp_path / "cells_a.spice", "cells of bench a")
    deck_b = included_divider(tmp_path / "cells_b.spice", "cells of bench b")
    spice.run_many([(deck_a, "run", a)], outputs=["out.raw"], store=store)
    assert not (a / "shared.txt").exists()
    # a second run would have to find ngspice
    monkeypatch.setenv("PATH", str(tmp_path))
    r, = spice.run_many([(deck_b, "run", b)], outputs=["out.raw"], store=store)
    assert (b / "shared.txt").read_text() == f"simulated in {a}\n"
    assert (b / "out.raw").read_bytes() == (a / "out.raw").read_bytes()
    assert (b / "run.sp").read_text() == deck_b
    line = next(x for x in r.text.splitlines() if x.startswith("v(out)"))
    assert float(line.split("=")[1]) == pytest.approx(0.6)


def test_shared_deck_differs_by_included_text(tmp_path):
    store = tmp_path / "store"
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir()
    b.mkdir()
    deck_a = included_divider(tmp_path / "cells_a.spice", "cells")
    (tmp_path / "cells_b.spice").write_text("* cells\nr2 out 0 2k\n")
    deck_b = deck_a.replace("cells_a", "cells_b")
    spice.run_many([(deck_a, "run", a), (deck_b, "run", b)], workers=2, outputs=["out.raw"], store=store)
    assert not (a / "shared.txt").exists() and not (b / "shared.txt").exists()
    assert "9.000000e-01" in (b / "run.log").read_text()
    assert len(list(store.glob("*.lock"))) == 2


def test_shared_deck_at_once_runs_once(tmp_path):
    store = tmp_path / "store"
    folders = [tmp_path / f"f{i}" for i in range(4)]
    for f in folders:
        f.mkdir()
    deck = included_divider(tmp_path / "cells.spice", "cells")
    spice.run_many([(deck, "run", f) for f in folders], workers=4, outputs=["out.raw"], store=store)
    shared = [f for f in folders if (f / "shared.txt").exists()]
    assert len(shared) == 3
    assert {(f / "shared.txt").read_text() for f in shared} == {
        f"simulated in {next(f for f in folders if f not in shared)}\n"}


def test_shared_failure_leaves_nothing(tmp_path):
    store = tmp_path / "store"
    for name in ("x", "y"):
        (tmp_path / name).mkdir()
        with pytest.raises(SimError, match="broken"):
            spice.run_many([(BROKEN, "broken", tmp_path / name)], outputs=["out.raw"], store=store)
        assert not (tmp_path / name / "shared.txt").exists()
    assert [p.name for p in store.iterdir() if not p.name.endswith(".lock")] == []


def test_shared_missing_output_fails(tmp_path):
    (tmp_path / "a").mkdir()
    deck = included_divider(tmp_path / "cells.spice", "cells")
    with pytest.raises(SimError, match="wrote no nothing.raw"):
        spice.run_many([(deck, "run", tmp_path / "a")], outputs=["nothing.raw"], store=tmp_path / "s")


def test_shared_missing_include_fails(tmp_path):
    (tmp_path / "a").mkdir()
    deck = ".title x\n.include nowhere.spice\n.end\n"
    with pytest.raises(SimError, match="can't be read"):
        spice.run_many([(deck, "run", tmp_path / "a")], outputs=["out.raw"], store=tmp_path / "s")
