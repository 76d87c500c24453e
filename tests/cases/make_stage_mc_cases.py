#!/usr/bin/env python3
"""Generator of the stage_mc post's test inputs in tests/cases/stage_mc_* (committed; run it from
the project root to write them again). Each case is a run folder: run.sp with the plan's
parameters and a stage of equal cap_cmim units (Cs/Cf = 1), and stage_mc_wave.txt.

Each code region holds five levels spaced 0.05 V apart. The residue error in a region is a line
plus c*[2, -1, -2, -1, 2], which is orthogonal to any line over those levels, so the fitted
residual's largest magnitude is exactly 2c.
"""
import os

import numpy as np

FCLK = 25e6
T = 1 / FCLK
VDDD = 1.2
ROOT = os.path.dirname(os.path.abspath(__file__))

RUN_SP = """* stage_mc test case, written by tests/cases/make_stage_mc_cases.py
.param fclk=25e6
.param vddd=1.2
.param mc_warmup=1 mc_levels=%(levels)d
.subckt mdac vinp vinn xp xn voutp voutn
XCsap xp bsap cap_cmim w=15.22u l=15.22u
XCsbp xp bsbp cap_cmim w=15.22u l=15.22u
XCf1p xp bfp  cap_cmim w=15.22u l=15.22u
XCf2p xp bfp  cap_cmim w=15.22u l=15.22u
XCsan xn bsan cap_cmim w=15.22u l=15.22u
XCsbn xn bsbn cap_cmim w=15.22u l=15.22u
XCf1n xn bfn  cap_cmim w=15.22u l=15.22u
XCf2n xn bfn  cap_cmim w=15.22u l=15.22u
.ends mdac
"""

REGION_LEVELS = {-1: [-0.38, -0.33, -0.28, -0.23, -0.18],
                 0: [-0.08, -0.04, 0.0, 0.04, 0.08],
                 1: [0.18, 0.23, 0.28, 0.33, 0.38]}
SHAPE = np.array([2, -1, -2, -1, 2])
# line of each region: offset (V), slope
LINES = {-1: (3e-3, 0.002), 0: (-2e-3, -0.001), 1: (1e-3, 0.003)}


def write_case(name, bow, cm_peak=2.5e-3, swap_code=False, drop=None, garble=False,
               wave=True):
    """bow: c of each region (V); drop: (region, count) levels left out."""
    conv = [(0.0, 0, 0.0)]
    for code in (-1, 0, 1):
        a, b = LINES[code]
        errs = a + b * np.array(REGION_LEVELS[code]) + bow[code] * SHAPE
        levels = list(zip(REGION_LEVELS[code], [code] * 5, errs))
        if drop and drop[0] == code:
            levels = levels[drop[1]:]
        conv += levels
    folder = os.path.join(ROOT, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, 'run.sp'), 'w') as f:
        f.write(RUN_SP % dict(levels=len(conv) - 1))
    path = os.path.join(folder, 'stage_mc_wave.txt')
    if not wave:
        if os.path.exists(path):
            os.remove(path)
        return
    rows = [(0.0, 0.0, 0.0, 0.55, 0.0, VDDD)]
    for n, (vs, code, err) in enumerate(conv):
        vout = 2 * vs - 0.4 * code + err
        # the CM error peaks once, at the middle conversion
        voc = 0.55 + (cm_peak if n == len(conv) // 2 else -0.3e-3)
        shown = -code if swap_code else code
        d1, d0 = (VDDD, 0.0) if shown == 1 else ((0.0, VDDD) if shown == 0 else (0.0, 0.0))
        ts, tr = n * T + T / 2 - 0.55e-9, n * T + T - 0.55e-9
        for t in (ts - 0.1e-9, ts + 0.1e-9):
            rows.append((t, vs, 0.0, 0.55, d1, d0))
        for t in (tr - 0.1e-9, tr + 0.1e-9):
            rows.append((t, vs, vout, voc, d1, d0))
        rows.append(((n + 1) * T, vs, vout, voc, d1, d0))
    with open(path, 'w') as f:
        f.write(' time vid vod voc v(d1) v(d0)\n')
        for k, r in enumerate(rows):
            if garble and k == len(rows) // 2:
                f.write(' %.9e %.9e garbled %.9e %.9e %.9e\n' % (r[0], r[1], r[3], r[4], r[5]))
                continue
            f.write(' ' + ' '.join('%.12e' % x for x in r) + '\n')


# worst region 0 (0.3 mV), then worst region +1 (0.25 mV) with region 0 below it
write_case('stage_mc_known', {-1: 0.05e-3, 0: 0.15e-3, 1: 0.1e-3})
write_case('stage_mc_worst_p1', {-1: 0.05e-3, 0: 0.1e-3, 1: 0.125e-3})
write_case('stage_mc_worst_m1', {-1: 0.14e-3, 0: 0.1e-3, 1: 0.02e-3})
# the code read with its sign swapped: the ideal moves 0.8 V in the outer regions
write_case('stage_mc_swapped_code', {-1: 0.05e-3, 0: 0.15e-3, 1: 0.1e-3}, swap_code=True)
write_case('stage_mc_garbled', {-1: 0.05e-3, 0: 0.15e-3, 1: 0.1e-3}, garble=True)
write_case('stage_mc_missing_wave', {-1: 0.05e-3, 0: 0.15e-3, 1: 0.1e-3}, wave=False)
# region 0 left with two levels
write_case('stage_mc_few_levels', {-1: 0.05e-3, 0: 0.15e-3, 1: 0.1e-3}, drop=(0, 3))
