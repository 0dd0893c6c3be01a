import os
from dataclasses import dataclass, field, replace

import numpy as np

from wescgm import measure, report, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["spice/vco_wires.spice", "spice/vco_analog.spice"]
COIL_R = 7.85
MODES = ("low", "high")
# the kick is small, as a larger one leaves a charge on the varactor bias nodes that takes microseconds to relax
KICK_V = 0.002
TSTOP = 150e-9
WINDOW = 40e-9
# 125 points a cycle at 800 MHz, where the trapezoidal rule reads the frequency 0.021% low, (wh)^2/12
STEP = 10e-12
# time from an en edge out of standby to the first count, as the datasheet states it
ENABLE_WAIT = 400e-9
# the loop filter's output resistance in every whole-circuit deck
R_VT = 1e3

PROBES = ["v(xdut.tp)", "v(xdut.tn)", "v(lop)", "v(lon)", "v(xdut.tail)",
          "v(xdut.xcoil.mid_p)", "v(xdut.xcoil.mid_n)", "i(vdd)"]


@dataclass(frozen=True)
class Point:
    mode: str
    band: int
    slope: int
    vt: float
    vdd: float
    tstop: float = TSTOP
    window: float = WINDOW
    enable_at: float | None = None
    # en high from the start, falling here
    disable_at: float | None = None
    # supply, iref and every high pin rise from 0 over this time, en too unless enable_at is later
    ramp: float | None = None
    saves: tuple = field(default_factory=tuple)
    extra: tuple = field(default_factory=tuple)
    step: float = STEP

    def name(self):
        en = "" if self.enable_at is None else "_en"
        en += "" if self.disable_at is None else "_dis"
        en += "" if self.ramp is None else "_ramp"
        return (f"{self.mode}_b{self.band}_s{self.slope}_vt{self.vt:.4f}"
                f"_vdd{self.vdd:.3f}{en}").replace(".", "p")


@dataclass
class Reading:
    point: Point
    f_hz: float
    tank_v: float
    lo_v: float
    idd_a: float
    tail_a: float
    tail_min_v: float
    oscillates: bool
    waves: dict | None = None


def circuit(p):
    if p.mode not in MODES:
        raise ValueError(f"mode {p.mode!r} is not one of {MODES}")
    if p.band not in range(4) or p.slope not in range(8):
        raise ValueError(f"codes B={p.band} S={p.slope} are out of range")
    v = p.vdd
    if p.enable_at is not None and p.disable_at is not None:
        raise ValueError("a point has one en edge")
    if p.ramp is not None and p.disable_at is not None:
        raise ValueError("a point with a supply ramp has no falling en edge")
    if p.ramp is not None and p.enable_at is not None and p.enable_at < p.ramp:
        raise ValueError("en rises before the supply ramp ends")

    def high(level):
        return f"pwl(0 0 {p.ramp:.4g} {level})" if p.ramp is not None else f"{level}"

    lines = [f"wescgm whole circuit {p.name()}",
             f".include {spice.header()}",
             f".include {spice.netlist()}"]
    lines += [f".include {os.path.join(ROOT, lvl)}" for lvl in LEVELS]
    lines += [
        f"vdd vdd 0 {high(v)}",
        "* loop filter and pin drive impedances",
        f"vvt vt_src 0 {p.vt}",
        f"rvt vt_src vt {R_VT:g}",
        f"iref vdd iref {high('20u')}",
        "rref vdd iref 10meg",
    ]
    if p.enable_at is not None:
        t = p.enable_at
        lines.append(f"ven en_src 0 pwl(0 0 {t:.4g} 0 {t + 0.2e-9:.4g} {v})")
    elif p.disable_at is not None:
        t = p.disable_at
        lines.append(f"ven en_src 0 pwl(0 {v} {t:.4g} {v} {t + 0.2e-9:.4g} 0)")
    else:
        lines.append(f"ven en_src 0 {high(v)}")
    pins = {"mode": p.mode == "high", "b0": p.band & 1, "b1": p.band & 2,
            "s0": p.slope & 1, "s1": p.slope & 2, "s2": p.slope & 4}
    lines.append("ren en_src en 1k")
    for pin, bit in pins.items():
        lines.append(f"v{pin} {pin}_src 0 {high(v) if bit else 0.0}")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    lines += [
        "xdut vdd 0 vt iref en mode b0 b1 s0 s1 s2 lop lon vco_analog",
        "* mixer gate load",
        "cload_p lop 0 200f",
        "cload_n lon 0 200f",
    ]
    return lines + list(p.extra)


def deck(p):
    v = p.vdd
    lines = circuit(p)
    if p.enable_at is None and p.ramp is None:
        lines.append(f".ic v(xdut.tp)={v + KICK_V} v(xdut.tn)={v - KICK_V}")
    saves = list(dict.fromkeys(PROBES + list(p.saves)))
    lines += [
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        f"tran {p.step:.4g} {p.tstop:.4g} 0 {p.step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def coil_current(waves, vdd):
    """Tail current as the coil's centre tap carries it, from the drops across its two halves."""
    return ((vdd - waves["v(xdut.xcoil.mid_p)"]) + (vdd - waves["v(xdut.xcoil.mid_n)"])) / COIL_R


def vt_pin_current(waves, start, stop):
    """Average current out of the VT pin into its driver, over whole tank cycles from start to stop."""
    need = ("time", "v(vt)", "v(vt_src)", "v(xdut.tp)", "v(xdut.tn)")
    missing = [k for k in need if k not in waves]
    if missing:
        raise measure.MeasureError(f"no waveform for {', '.join(missing)}")
    t = np.asarray(waves["time"], dtype=float)
    inside = t <= stop
    out = (np.asarray(waves["v(vt)"]) - np.asarray(waves["v(vt_src)"])) / R_VT
    tank = np.asarray(waves["v(xdut.tp)"]) - np.asarray(waves["v(xdut.tn)"])
    return measure.cycle_mean(t[inside], out[inside], tank[inside], start)


def read(p, folder, keep=False):
    saves = list(dict.fromkeys(PROBES + list(p.saves)))
    w = measure.read_wrdata(os.path.join(folder, "waves.txt"), saves)
    t = w["time"]
    tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
    lo = w["v(lop)"] - w["v(lon)"]
    start = p.tstop - p.window
    last = t >= start
    coil = coil_current(w, p.vdd)
    r = Reading(point=p, f_hz=0.0, tank_v=0.0, lo_v=0.0,
                idd_a=float(-np.mean(w["i(vdd)"][last])),
                tail_a=float(np.mean(coil[last])),
                tail_min_v=float(np.min(w["v(xdut.tail)"][last])),
                oscillates=False, waves=w if keep else None)
    try:
        r.f_hz = measure.frequency(t, tank, start)
        r.tank_v = measure.amplitude(t, tank, start)
        r.lo_v = measure.amplitude(t, lo, start)
        r.oscillates = True
    except measure.NoOscillation:
        pass
    return r


def run(points, tag, keep=False, workers=None):
    base = spice.workdir()
    jobs, folders = [], []
    for i, p in enumerate(points):
        folder = os.path.join(base, f"{tag}_{i:02d}_{p.name()}")
        os.makedirs(folder, exist_ok=True)
        jobs.append((deck(p), "run", folder))
        folders.append(folder)
    # benches at one corner trim alike, so each point runs once in a signoff run
    spice.run_many(jobs, workers, outputs=["waves.txt"], store=spice.shared_store())
    return [read(p, f, keep) for p, f in zip(points, folders)]


class Runner:
    def __init__(self, vdd, tag="sim"):
        self.vdd = vdd
        self.tag = tag
        self.cache = {}
        self.count = 0

    def key(self, mode, band, slope, vt):
        return (mode, band, slope, round(vt, 4))

    def point(self, mode, band, slope, vt):
        return Point(mode=mode, band=band, slope=slope, vt=round(vt, 4), vdd=self.vdd)

    def batch(self, wanted):
        todo = []
        for w in wanted:
            k = self.key(*w)
            if k not in self.cache and k not in [self.key(*x) for x in todo]:
                todo.append(w)
        if todo:
            self.count += len(todo)
            readings = run([self.point(*w) for w in todo], f"{self.tag}{self.count:03d}")
            for w, r in zip(todo, readings):
                self.cache[self.key(*w)] = r
        return [self.cache[self.key(*w)] for w in wanted]

    def one(self, mode, band, slope, vt):
        return self.batch([(mode, band, slope, vt)])[0]

    def readings(self, band, slope, mode=None):
        return [r for k, r in self.cache.items()
                if k[1] == band and k[2] == slope and (mode is None or k[0] == mode)]


# figures of the lo decks, on the failing side of their rows when the tank does not oscillate
LO_FAILED = {"f_mhz": 0, "lo_mv": 0, "tank_v": 0}


def report_lo(t, tank, lo, start):
    try:
        f = measure.frequency(t, tank, start)
        a = measure.amplitude(t, tank, start)
        lo_peak = measure.amplitude(t, lo, start)
    except measure.NoOscillation as e:
        report.fail(LO_FAILED, str(e))
        return
    report.figure("f_mhz", f / 1e6)
    report.figure("lo_mv", lo_peak * 1e3)
    report.figure("tank_v", a)
