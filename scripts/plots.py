import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from wescgm import measure  # noqa: E402

BAND = (740e6, 830e6)


def run_folder(build, bench, config="wescgm", corner="tt"):
    path = os.path.join(build, f"{config}.sim.{bench}", "spec", bench, corner)
    if not os.path.isdir(path):
        sys.exit(f"no run of {bench} at tt in {path}")
    return path


def cv_cgm(build, out):
    rows = []
    with open(os.path.join(run_folder(build, "cv"), "run.log")) as f:
        for line in f:
            parts = line.split()
            if len(parts) == 4 and parts[0] == "cv":
                rows.append([float(x) for x in parts[1:]])
    if not rows:
        sys.exit("the cv run printed no points")
    rows = np.array(rows)
    cgm = measure.read_wrdata(os.path.join(run_folder(build, "cgm_dc"), "cgm_dc.txt"),
                              ["isum_s0_ua", "isum_s4_ua", "isum_s7_ua"])
    vdd = 1.8
    fig, left = plt.subplots(figsize=(6, 3.6), dpi=100)
    for amp, label in ((0.3, "0.3 V a side (low mode)"), (1.0, "1.0 V a side (high mode)")):
        sel = rows[:, 0] == amp
        left.plot(rows[sel, 1] * vdd, rows[sel, 2], "o-", label=label)
    left.set_xlabel("VT (V)")
    left.set_ylabel("tank capacitance a side (pF)")
    right = left.twinx()
    for col, style in (("isum_s4_ua", "--"), ("isum_s7_ua", ":")):
        right.plot(cgm["v-sweep"], cgm[col], "k" + style, label=f"C-gm, S = {col[6]}")
    right.set_ylabel("C-gm current into the sum node (uA)")
    lines = left.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    left.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center left")
    left.set_title("Core C-V and C-gm transfer at tt (runs cv and cgm_dc)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "cv_cgm.png"))


def first_pass(build, out):
    folder = run_folder(build, "sweep")
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for name, label in (("waves_off.txt", "C-gm off (S = 0)"), ("waves_on.txt", "C-gm on (S = 4)")):
        w = measure.read_wrdata(os.path.join(folder, name), ["v(xdut.tp)", "v(xdut.tn)", "v(vt)"])
        t = w["time"]
        tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
        mids, amps = measure.envelope(t, tank)
        edges = measure.crossings(t, tank, 0.0, "rise")
        freq = 1.0 / np.diff(edges)
        vt = np.interp(mids, t, w["v(vt)"])
        keep = mids > 30e-9
        axes[0].plot(vt[keep], freq[keep] / 1e6, label=label)
        axes[1].plot(vt[keep], amps[keep], label=label)
    for ax in axes:
        ax.grid(alpha=0.3)
    axes[0].axhspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.9")
    axes[0].set_ylabel("frequency (MHz)")
    axes[1].set_ylabel("tank amplitude, diff. peak (V)")
    axes[1].set_xlabel("VT during a 1 us ramp (V)")
    axes[0].legend(fontsize=7)
    axes[0].set_title("First pass at tt, low mode, B = 1 (run sweep)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "first_pass.png"))


def curves(build, out):
    path = os.path.join(run_folder(build, "curves", "plots"), "curves.csv")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.exit(f"no points in {path}")
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.4), dpi=100, sharey=True)
    for ax, mode in zip(axes, ("low", "high")):
        for band in range(4):
            pts = [(float(r["vt"]), float(r["f_mhz"])) for r in rows
                   if r["mode"] == mode and int(r["band"]) == band and r["f_mhz"]]
            pts.sort()
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=f"B = {band}")
        ax.axhspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.9")
        ax.set_title(f"{mode} mode", fontsize=9)
        ax.set_xlabel("VT (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].legend(fontsize=7)
    fig.suptitle("Frequency against VT at tt, S = 4 (run curves)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "curves.png"))


def startup(build, out):
    folder = run_folder(build, "startup", corner="ss_cold_sample_1")
    runs = [d for d in os.listdir(folder) if d.startswith("startup_")]
    if len(runs) != 1:
        sys.exit(f"expected one start-up run in {folder}, found {len(runs)}")
    w = measure.read_wrdata(os.path.join(folder, runs[0], "waves.txt"),
                            ["v(xdut.tp)", "v(xdut.tn)", "v(lop)", "v(lon)", "i(vdd)"])
    t = w["time"] * 1e9
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    axes[0].plot(t, w["v(xdut.tp)"] - w["v(xdut.tn)"], lw=0.4, label="tank")
    axes[0].plot(t, w["v(lop)"] - w["v(lon)"], lw=0.4, label="LO")
    axes[0].set_ylabel("differential (V)")
    axes[0].legend(fontsize=7, loc="upper left")
    # supply current averaged over 5 ns, about four cycles
    grid = np.arange(t[0], t[-1], 0.01)
    idd = np.interp(grid, t, -w["i(vdd)"] * 1e3)
    span = 500
    axes[1].plot(grid[span - 1:], np.convolve(idd, np.ones(span) / span, mode="valid"))
    axes[1].set_ylabel("IDD, 5 ns mean (mA)")
    axes[1].set_xlabel("time (ns), EN rises at 10 ns")
    for ax in axes:
        ax.grid(alpha=0.3)
    axes[0].set_title("Start-up at ss_cold, VT = 0, low mode, sample 1 (run startup)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "startup.png"))


PN_PARTS = ("coil", "loss", "pair", "buffer", "tail_2f0", "leg_base", "leg_mode", "tail_in", "ref",
            "cgm", "varbias", "gatebias", "other")


def pn_figures(build, corner):
    path = os.path.join(run_folder(build, "pnoise", corner=corner), "command.log")
    figures = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and parts[0].startswith(("pn_", "ki_")):
                figures[parts[0]] = float(parts[2])
    return figures


def pn_parts(build, out, corners=("ss_cold", "ss_hot")):
    fig, axes = plt.subplots(1, len(corners), figsize=(8.4, 3.6), dpi=100, sharey=True)
    x = np.arange(len(PN_PARTS))
    for ax, corner in zip(axes, corners):
        figures = pn_figures(build, corner)
        for k, mode in enumerate(("low", "high")):
            names = [f"pn_{mode}_{part}_dbc" for part in PN_PARTS]
            missing = [n for n in names + [f"pn_{mode}_dbc", f"ki_{mode}_mhz_per_ma"] if n not in figures]
            if missing:
                sys.exit(f"the pnoise run at {corner} printed no {', '.join(missing)}")
            ax.bar(x + (k - 0.5) * 0.4, [figures[n] + 200 for n in names], 0.4, bottom=-200,
                   label=f"{mode}, total {figures[f'pn_{mode}_dbc']:.1f}, "
                         f"K_I {figures[f'ki_{mode}_mhz_per_ma']:.1f} MHz/mA")
        ax.set_xticks(x, [p.replace("_", " ") for p in PN_PARTS], rotation=45, fontsize=7)
        ax.set_ylim(-190, -135)
        ax.grid(alpha=0.3, axis="y")
        ax.legend(fontsize=6, loc="upper right")
        ax.set_title(corner, fontsize=9)
    axes[0].set_ylabel("dBc/Hz at 10 MHz")
    fig.suptitle("Phase-noise estimate by contributor at the slow corners (run pnoise)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "pn_parts.png"))


def tuning_slope(build, out):
    path = os.path.join(run_folder(build, "curves", "plots"), "curves.csv")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.4), dpi=100, sharey=True)
    for ax, mode in zip(axes, ("low", "high")):
        for band in range(4):
            pts = sorted((float(r["vt"]), float(r["f_mhz"])) for r in rows
                         if r["mode"] == mode and int(r["band"]) == band and r["f_mhz"])
            if len(pts) < 2:
                sys.exit(f"fewer than two points for {mode} mode, band code {band} in {path}")
            vt = np.array([p[0] for p in pts])
            f = np.array([p[1] for p in pts])
            ax.plot(0.5 * (f[1:] + f[:-1]), np.diff(f) / np.diff(vt), "o-", ms=3, label=f"B = {band}")
        ax.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.9")
        ax.set_title(f"{mode} mode", fontsize=9)
        ax.set_xlabel("frequency (MHz)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("tuning slope (MHz/V)")
    axes[0].legend(fontsize=7)
    fig.suptitle("Tuning slope against frequency at tt, S = 4, between adjacent VT points (run curves)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "slope.png"))


def main():
    build, out = sys.argv[1], sys.argv[2]
    cv_cgm(build, out)
    first_pass(build, out)
    curves(build, out)
    startup(build, out)
    pn_parts(build, out)
    tuning_slope(build, out)


if __name__ == "__main__":
    main()
