#!/usr/bin/env python3
"""Markdown datasheet with plots, one per comparator cell (make datasheet-md; issue 4).

usage: .venv/bin/python scripts/datasheet_md.py [--build build] [CELL ...]
Reads what the benches left under build/sim/CELL/BENCH/CORNER_TEMP/ (results.txt, data.txt;
tagged runs such as tt_27_pex or *_fault_* are not the schematic's figures and are skipped) and
the specification table through spec/spec.tcl (limits and the statement of work's figures are
not retyped here). Writes build/datasheet/CELL.md and PNG plots beside it.
"""
import argparse
import glob
import math
import os
import re
import subprocess

import matplotlib

matplotlib.use("Agg")  # headless
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CELLS = {"comparator_st": "ST", "comparator_dt": "DT", "comparator_dtc": "DTC"}
POINT = re.compile(r"^(tt|ff|ss|fnsp|snfp|tt_mm|ff_mm|ss_mm)_(-?\d+)(_full)?$")
BENCH_OF_ROW = {"supply": "energy", "fclk": "energy", "energy": "energy", "delay": "delay",
                "noise": "noise", "offset": "offset_mc", "cm_low": "cm", "cm_high": "cm",
                "kickback": "kickback"}


def read_spec():
    """Rows of spec/comparator.spec via spec/spec.tcl: id -> dict (limit and SoW, display unit)."""
    tcl = ("source spec/spec.tcl\n"
           "dict for {id r} [spec::read] {\n"
           " set tol [expr {[dict exists $r tol] ? [dict get $r tol] : 0}]\n"
           " puts [join [list $id [dict get $r param] [dict get $r unit] [dict get $r scale]"
           " [dict get $r sow] [dict get $r limit] [dict get $r kind] $tol"
           " [join [dict get $r corners] ,] [join [dict get $r temps] ,]] \\t]\n"
           "}\n")
    out = subprocess.run(["tclsh"], input=tcl, text=True, capture_output=True, cwd=ROOT,
                         check=True).stdout
    rows = {}
    for line in out.splitlines():
        f = line.split("\t")
        rows[f[0]] = dict(param=f[1], unit=f[2], scale=float(f[3]), sow=float(f[4]),
                          limit=float(f[5]), kind=f[6], tol=float(f[7]),
                          corners=f[8].split(","), temps=f[9].split(","))
    return rows


def num(s):
    try:
        return float(s)
    except ValueError:
        return math.nan


def points(build, cell, bench):
    """[(corner, temp, dir)] of the runs of a bench, sorted: CI's (untagged) and make full's
    (tagged _full, the full sweep), the full one where both exist."""
    best = {}
    for d in sorted(glob.glob(os.path.join(build, "sim", cell, bench, "*"))):
        m = POINT.match(os.path.basename(d))
        if m and os.path.isdir(d):
            key = (m.group(1), m.group(2))
            if key not in best or m.group(3):
                best[key] = d
    return [(c, t, d) for (c, t), d in sorted(best.items())]


def results(build, cell):
    """[(row, corner, temp, value, keys)] from every run's results.txt of the cell (points())."""
    out = []
    for bench in sorted(set(BENCH_OF_ROW.values())):
        for corner, temp, d in points(build, cell, bench):
            p = os.path.join(d, "results.txt")
            if not os.path.isfile(p):
                continue
            for line in open(p):
                f = line.split()
                if len(f) >= 6:
                    keys = dict(k.split("=", 1) for k in f[6:] if "=" in k)
                    out.append((f[4], corner, temp, num(f[5]), keys))
    return out


def area(cell_topo):
    """Schematic-stage area: the sizer's device-area estimate (as the Makefile's datasheet)."""
    try:
        out = subprocess.run(["tclsh", "sizer/sizer.tcl", "predict", "--topology", cell_topo,
                              "--corner", "tt", "--temp", "27", "--vcm", "1.65"], cwd=ROOT,
                             text=True, capture_output=True, timeout=120).stdout
    except (OSError, subprocess.TimeoutExpired):
        return None
    m = re.search(r"area=(\S+)", out)
    return num(m.group(1)) if m else None


def judge(row, v):
    """(PASS|FAIL, margin %) as spec::judge: NaN fails."""
    if v is None or math.isnan(v):
        return "FAIL", None
    lim = row["limit"] * row["scale"]
    if row["kind"] == "max":
        m = (lim - v) / abs(lim) * 100
    elif row["kind"] == "min":
        m = (v - lim) / abs(lim) * 100
    else:
        m = (row["tol"] - abs(v - lim) / abs(lim)) * 100
    return ("PASS" if m >= 0 else "FAIL"), m


def worse(row, a, b):
    """The worse of two figures for the row's kind (NaN is worst)."""
    if math.isnan(a[0]):
        return a
    if math.isnan(b[0]):
        return b
    if row["kind"] == "max":
        return a if a[0] >= b[0] else b
    if row["kind"] == "min":
        return a if a[0] <= b[0] else b
    lim = row["limit"] * row["scale"]
    return a if abs(a[0] - lim) >= abs(b[0] - lim) else b


def fmt(row, v):
    if v is None:
        return "—"
    if math.isnan(v):
        return "NaN"
    return f"{v / row['scale']:.4g}"


# ---- plots ------------------------------------------------------------------------------------
def plot_delay(build, cell, out, spec):
    fig, ax = plt.subplots(figsize=(7, 4.5))
    n = 0
    for corner, temp, d in points(build, cell, "delay"):
        pts = {}
        for line in open(os.path.join(d, "data.txt")) if os.path.isfile(os.path.join(d, "data.txt")) else []:
            f = line.split()
            if len(f) == 5 and not line.startswith("#"):
                cm, dv, dl = num(f[0]), num(f[1]), num(f[3])
                # worse polarity per (cm, overdrive)
                k = (cm, dv)
                pts[k] = dl if math.isnan(dl) or k not in pts else max(pts[k], dl)
        dvs = sorted({k[1] for k in pts})
        if len(dvs) < 2:
            continue  # a CI (1 mV only) run: no curve
        for cm in sorted({k[0] for k in pts}):
            xs = [dv * 1e3 for dv in dvs if (cm, dv) in pts]
            ys = [pts[(cm, dv)] * 1e9 for dv in dvs if (cm, dv) in pts]
            ax.plot(xs, ys, marker="o", ms=3, label=f"{corner}/{temp} °C, CM {cm:g} V")
            n += 1
    lim = spec["delay"]["limit"]
    ax.axhline(lim, color="r", ls="--", label=f"limit {lim:g} ns (SoW {spec['delay']['sow']:g} ns)")
    ax.set_xscale("log")
    ax.set_xlabel("overdrive |INP-INN| (mV)")
    ax.set_ylabel("delay CLK 50 % -> output 50 % (ns)")
    ax.set_title(f"{cell}: delay vs overdrive (worse polarity)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return n


def plot_noise(build, cell, out):
    fig, ax = plt.subplots(figsize=(7, 4.5))
    n = 0
    for corner, temp, d in points(build, cell, "noise"):
        dp, rp = os.path.join(d, "data.txt"), os.path.join(d, "results.txt")
        if not (os.path.isfile(dp) and os.path.isfile(rp)):
            continue
        keys = {}
        for line in open(rp):
            f = line.split()
            if len(f) >= 6 and f[4] == "noise":
                keys = dict(k.split("=", 1) for k in f[6:] if "=" in k)
        bycm = {}
        for line in open(dp):
            f = line.split()
            if len(f) == 4 and not line.startswith("#"):
                bycm.setdefault(num(f[3]), []).append((num(f[0]), num(f[1])))
        for cm, pts in sorted(bycm.items()):
            tag = f"{cm:g}".replace(".", "p")
            sg, mu = num(keys.get(f"sigma_cm{tag}", "nan")), num(keys.get(f"mu_cm{tag}", "nan"))
            pts.sort()
            line, = ax.plot([p[0] * 1e6 for p in pts], [p[1] for p in pts], "o", ms=4,
                            label=f"{corner}/{temp} °C, CM {cm:g} V: σ {sg * 1e6:.0f} µV, µ {mu * 1e6:.0f} µV")
            if not (math.isnan(sg) or math.isnan(mu)) and sg > 0:
                lo, hi = pts[0][0], pts[-1][0]
                xs = [lo + (hi - lo) * i / 200 for i in range(201)]
                ax.plot([x * 1e6 for x in xs],
                        [0.5 * (1 + math.erf((x - mu) / (math.sqrt(2) * sg))) for x in xs],
                        "-", color=line.get_color(), lw=1)
            n += 1
    ax.set_xlabel("differential input (µV)")
    ax.set_ylabel("fraction of ones (Q = 1)")
    ax.set_title(f"{cell}: error probability vs input, fitted Gaussian CDF")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return n


def plot_offset(build, cell, out, spec):
    fig, ax = plt.subplots(figsize=(7, 4.5))
    n = 0
    for corner, temp, d in points(build, cell, "offset_mc"):
        dp = os.path.join(d, "data.txt")
        if not os.path.isfile(dp):
            continue
        offs = [num(line.split()[1]) for line in open(dp)
                if not line.startswith("#") and len(line.split()) == 2]
        offs = [o * 1e3 for o in offs if not math.isnan(o)]
        if len(offs) < 2:
            continue
        mu = sum(offs) / len(offs)
        sg = math.sqrt(sum((o - mu) ** 2 for o in offs) / (len(offs) - 1))
        ax.hist(offs, bins=max(8, int(math.sqrt(len(offs)))), alpha=0.5,
                label=f"{corner}/{temp} °C: n {len(offs)}, σ {sg:.2f} mV, µ {mu:.2f} mV")
        n += 1
    lim = spec["offset"]["limit"]
    for s in (-1, 1):
        ax.axvline(s * lim, color="r", ls="--",
                   label=f"±limit σ {lim:g} mV (SoW {spec['offset']['sow']:g})" if s > 0 else None)
    ax.set_xlabel("input offset (mV)")
    ax.set_ylabel("runs")
    ax.set_title(f"{cell}: mismatch Monte Carlo offset (fixed seeds)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return n


def plot_cm(build, cell, out, spec):
    """tb_cm data: 'cm polarity delay_s correct' per point; wrong decisions as crosses at 0."""
    fig, ax = plt.subplots(figsize=(7, 4.5))
    n = 0
    for corner, temp, d in points(build, cell, "cm"):
        dp = os.path.join(d, "data.txt")
        if not os.path.isfile(dp):
            continue
        pts = {}
        bad = []
        for line in open(dp):
            f = line.split()
            if len(f) == 4 and not line.startswith("#"):
                cm, dl, ok = num(f[0]), num(f[2]), f[3] == "1"
                if not ok or math.isnan(dl):
                    bad.append(cm)
                    continue
                pts[cm] = max(pts.get(cm, 0), dl)
        xs = sorted(pts)
        line, = ax.plot(xs, [pts[x] * 1e9 for x in xs], marker="o", ms=3,
                        label=f"{corner}/{temp} °C (worse polarity)")
        if bad:
            ax.plot(sorted(set(bad)), [0] * len(set(bad)), "x", color=line.get_color(),
                    label=f"{corner}/{temp} °C wrong decision")
        n += 1
    ax.axhline(spec["delay"]["limit"], color="r", ls="--", label=f"delay limit {spec['delay']['limit']:g} ns")
    ax.axvline(spec["cm_low"]["limit"], color="k", ls=":",
               label=f"cm_low limit {spec['cm_low']['limit']:g} V (SoW {spec['cm_low']['sow']:g})")
    ax.axvline(spec["cm_high"]["limit"], color="k", ls="-.",
               label=f"cm_high limit {spec['cm_high']['limit']:g} V (SoW {spec['cm_high']['sow']:g})")
    # the slow edge of the range would squash the rest: clip at 3x the delay limit
    ax.set_ylim(bottom=-0.1, top=3 * spec["delay"]["limit"])
    ax.set_xlabel("input common mode (V)")
    ax.set_ylabel("delay at 1 mV overdrive (ns)")
    ax.set_title(f"{cell}: common-mode sweep")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return n


# ---- the Markdown ----------------------------------------------------------------------------
def datasheet(build, cell, spec, outdir):
    topo = CELLS[cell]
    res = results(build, cell)
    lines = [f"# Datasheet: {cell} ({topo})", "",
             "Generated by `make datasheet-md` (scripts/datasheet_md.py) from the bench results under "
             f"`build/sim/{cell}/` and the table `spec/comparator.spec`. Figures at every simulated corner "
             "and temperature the row applies to; *worst* is the worst of those (NaN = a failed "
             "measurement, which fails). Schematic netlist.", "",
             "| row | parameter | typical (tt/27 °C) | worst | at | points | limit | SoW | unit | status | margin |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for rid, row in spec.items():
        if rid == "area":
            a = area(topo)
            typ = a
            w = (a if a is not None else math.nan, "tt", "27")
            npts = 1 if a is not None else 0
            at = "sizer estimate"
        else:
            vals = [(v, c, t) for (r, c, t, v, k) in res
                    if r == rid and c in row["corners"] and t in row["temps"]]
            npts = len(vals)
            tc = "tt_mm" if "tt_mm" in row["corners"] else "tt"
            typ = next((v for v, c, t in vals if c == tc and t == "27"), None)
            w = None
            for x in vals:
                w = x if w is None else worse(row, w, x)
            at = f"{w[1]}/{w[2]} °C" if w else "—"
        if npts == 0:
            st, m = "not run", None
            wv = None
        else:
            wv = w[0]
            st, m = judge(row, wv)
        k = {"max": "≤", "min": "≥", "equal": "="}[row["kind"]]
        lim = f"{k} {row['limit']:g}"
        lines.append(f"| {rid} | {row['param']} | {fmt(row, typ)} | {fmt(row, wv)} | {at} | {npts} | "
                     f"{lim} | {row['sow']:g} | {row['unit']} | {st} | "
                     f"{'—' if m is None else f'{m:+.1f} %'} |")
    lines += [""]
    plots = [("delay", "Delay against overdrive", plot_delay, True),
             ("noise", "Error probability against input, fitted Gaussian CDF", plot_noise, False),
             ("offset", "Mismatch Monte Carlo offset", plot_offset, True),
             ("cm", "Common-mode sweep", plot_cm, True)]
    for key, title, fn, wants_spec in plots:
        png = f"{cell}_{key}.png"
        n = fn(build, cell, os.path.join(outdir, png), spec) if wants_spec else \
            fn(build, cell, os.path.join(outdir, png))
        lines += [f"## {title}", ""]
        lines += [f"![{title}]({png})", ""] if n else ["No data yet (run the bench).", ""]
    lines += ["## CACE", "",
              f"`make cace` runs the CACE datasheet `cace/{cell}.yaml` (generated from the table by "
              "`scripts/gen_cace.tcl`); its reports are under `build/cace/runs/`. See docs/cace.md.", ""]
    with open(os.path.join(outdir, f"{cell}.md"), "w") as fh:
        fh.write("\n".join(lines))
    return os.path.join(outdir, f"{cell}.md")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    ap.add_argument("cells", nargs="*", default=list(CELLS))
    a = ap.parse_args()
    spec = read_spec()
    outdir = os.path.join(a.build, "datasheet")
    os.makedirs(outdir, exist_ok=True)
    for cell in a.cells:
        print("datasheet:", datasheet(a.build, cell, spec, outdir))


if __name__ == "__main__":
    main()
