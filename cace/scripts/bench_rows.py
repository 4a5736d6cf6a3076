# CACE post-processing of one bench run (the `script` of every parameter in cace/*.yaml).
# The benches write the project's results lines (docs/bench-conventions.md) to
# CACE{simpath}/results.txt: "TOPO CORNER TEMP SOURCE ROW VALUE key=val ...". This returns
# {row: [value]} for CACE's spec check. Offset MC: the per-seed offsets of all iterations arrive
# collated in results["offset_run"]; their sample sigma is the offset row (as tb_offset_mc).
# NaN (a failed measurement) becomes +inf for a max row and -inf for a min row: CACE compares
# with < / >, and NaN would pass both. A figure goes back in SI where CACE converts the row's
# unit itself (ns, mV) and in the row's unit where it cannot (pJ), so that it reads as the table.
import math
import os
import re
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


def spec_rows():
    """row -> (kind max|min|equal, unit, SI per unit), read from spec/comparator.spec by spec/spec.tcl."""
    tcl = ("source spec/spec.tcl; dict for {id r} [spec::read] "
           "{puts \"$id [dict get $r kind] [dict get $r unit] [dict get $r scale]\"}")
    out = subprocess.run(["tclsh"], input=tcl, text=True, capture_output=True,
                         cwd=ROOT, check=True).stdout
    rows = {}
    for line in out.splitlines():
        if line.strip():
            row, kind, unit, scale = line.split()
            rows[row] = (kind, unit, float(scale))
    return rows


def cace_converts(unit):
    """Does CACE turn an SI figure into this unit itself (ns, mV, MHz)? Not pJ or um2: CACE
    has no joule and no area, and shows such a figure as it is returned."""
    from cace.common.spiceunits import prefixtypes, unittypes
    return any(re.match("^" + p + u + "$", unit)
               for p in [""] + list(prefixtypes) for u in unittypes if u)


def fail_value(kind):
    return -math.inf if kind == "min" else math.inf


def postprocess(results, conditions):
    spec = spec_rows()
    rows = {}
    path = os.path.join(str(conditions.get("simpath", "")), "results.txt")
    if os.path.isfile(path):
        with open(path) as fh:
            for line in fh:
                f = line.split()
                if len(f) >= 6 and not line.startswith("#"):
                    try:
                        v = float(f[5])
                    except ValueError:
                        v = math.nan
                    rows[f[4]] = v
    if "offset_run" in results:
        offs = results["offset_run"]
        n = len(offs)
        if n > 1 and not any(math.isnan(x) for x in offs):
            mu = sum(offs) / n
            rows["offset"] = math.sqrt(sum((x - mu) ** 2 for x in offs) / (n - 1))
            rows["offset_mean"] = mu
        else:
            rows["offset"] = math.nan
            rows["offset_mean"] = math.nan
        # (no print: CACE routes a script's stdout into its logger, which deadlocked in 2.13)
    out = {}
    for row, v in rows.items():
        if row in spec:
            kind, unit, scale = spec[row]
            if math.isnan(v):
                v = fail_value(kind)
            elif not cace_converts(unit):
                v = v / scale
        out[row] = [v]
    return out
