# mc3s.py -- CACE's post-processing of a collated Monte Carlo (parameter_ngspice 'script'):
# CACE calls postprocess() once a condition, with the columns of every seed's data file.
# The error of each sample, e = (iz + iz_lo) / iz_ideal - 1 (a fraction: CACE holds it against
# a '%' limit, which it scales by 1/100), is grouped by grid point (the pair Ix1, Ix2 as printed):
#   err_mc3s    the worst over the grid of |mean| + 3 sigma (sample standard deviation)
#   err_mc3s_n  the number of DISTINCT samples it rests on: the smallest number of distinct
#               (iz, iz_lo, iz_ideal) over the grid points (a Monte Carlo that repeats one
#               sample gives 1, whatever the number of runs)
# The Tcl measure proc of block.tcl computes the same two figures for the fallback runner and
# for the .meas files made from CACE's data; tests/t_cace.tcl compares them.
import math


def postprocess(results, conditions):
    for k in ("ix1", "ix2", "iz", "iz_lo", "iz_ideal"):
        if k not in results or not results[k]:
            raise ValueError("mc3s: no column '%s' in the results" % k)
    n = len(results["ix1"])
    if any(len(results[k]) != n for k in ("ix2", "iz", "iz_lo", "iz_ideal")):
        raise ValueError("mc3s: columns of unequal length")
    errs = {}
    keys = {}
    for x1, x2, a, b, c in zip(results["ix1"], results["ix2"], results["iz"], results["iz_lo"], results["iz_ideal"]):
        r = (x1, x2)
        errs.setdefault(r, []).append((a + b) / c - 1.0)
        keys.setdefault(r, set()).add((a, b, c))
    worst = None
    for r, xs in errs.items():
        m = sum(xs) / len(xs)
        s = math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1)) if len(xs) > 1 else 0.0
        w = abs(m) + 3.0 * s
        if not w >= 0.0:
            raise ValueError("mc3s: |mean| + 3 sigma is %r at Ix1, Ix2 = %r" % (w, r))
        if worst is None or w > worst:
            worst = w
    ndist = min(len(v) for v in keys.values())
    return {"err_mc3s": [worst], "err_mc3s_n": [float(ndist)]}
