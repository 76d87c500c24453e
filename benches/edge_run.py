#!/usr/bin/env python3
"""Stage run with levels on and within a few millivolts of each comparator threshold.


The thresholds are found first at the corner, with the comparator deck, so the levels sit where
this corner's comparators decide late. The figures are the DAC select checks over the whole run,
how late the latest decision came after p2 rose, and the residue error with the codes the stage
chose.
"""
import os
import subprocess
import sys

import numpy as np

import stage_mc_post
import stage_post
from corner_deck import DeckError, finish, rewrite, start

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WARMUP = 2
# In the stage the thresholds sit up to about 1.5 mV inward of the comparator deck's (seen at
# slow), so the levels step 0.25 mV from 2.5 mV inward to 1 mV outward of each.
INWARD_MV = [2.5 - 0.25 * k for k in range(15)]


def levels_about(th_lo_mv, th_hi_mv):
    """Levels about each threshold, from inward (toward zero) to outward, low threshold first."""
    return [1e-3 * (th_lo_mv + d) for d in INWARD_MV] + [1e-3 * (th_hi_mv - d) for d in INWARD_MV]


def latest_decision(wave, fclk, vddd, first, count):
    """Largest delay (s) from the p2 pin's rise to a comparator output's rise, over the
    conversions first .. first + count - 1; negative when every decision came before p2."""
    T = 1.0 / fclk
    t = wave['time']
    latest = None
    for n in range(first, first + count):
        strobe, p2_rise, end = n * T + T / 2 - 0.55e-9, n * T + T / 2 + 0.25e-9, (n + 1) * T - 0.3e-9
        for name in ('v(xdut.outh)', 'v(xdut.outl)'):
            if name not in wave:
                raise stage_mc_post.PostError('column %s missing' % name)
            y = wave[name]
            i = np.nonzero((y[:-1] < vddd / 2) & (y[1:] >= vddd / 2) & (t[:-1] >= strobe) & (t[1:] <= end))[0]
            if len(i) == 0:
                continue
            k = i[0]
            when = t[k] + (vddd / 2 - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])
            latest = when - p2_rise if latest is None else max(latest, when - p2_rise)
    if latest is None:
        raise stage_mc_post.PostError('no comparator output rose in the scored conversions')
    return latest


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    fclk = float(os.environ.get('SIGNOFF_FCLK', '25e6'))
    vddd = float(os.environ['SIGNOFF_VDDD'])
    try:
        process, log = start(rewrite(os.path.join(ROOT, 'benches', 'comparator.sp'), header, netlist),
                             folder, 'thresholds')
        found = finish(process, log, ('th_hi_mv', 'th_lo_mv'))
        levels = levels_about(found['th_lo_mv'], found['th_hi_mv'])
        source = os.path.join(folder, 'stage_edges_source.sp')
        subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'stage_deck.py'), '--warmup', str(WARMUP),
                        '--levels=' + ','.join('%.7f' % v for v in levels), '--decisions', '--out', source],
                       check=True, stdout=subprocess.DEVNULL)
        process, log = start(rewrite(source, header, netlist), folder, 'stage_edges')
        finish(process, log, marker='stage deck done')
        wave = stage_mc_post.load_wave(os.path.join(folder, 'stage_wave.txt'))
        vs, vod, _, code = stage_mc_post.read_conversions(wave, fclk, vddd, WARMUP, len(levels), source='v(vs)')
        lines = stage_post.read_deck(netlist)
        carea, cjsw, _ = stage_post.kit_cap_coeffs(stage_post.read_deck(header))
        csp, cfp, csn, cfn = stage_post.drawn_ratio(lines, carea, cjsw)
        ratio = 0.5 * (csp / cfp + csn / cfn)
        err = stage_mc_post.residue_error(vs, vod, code, ratio)
        late = latest_decision(wave, fclk, vddd, WARMUP, len(levels))
        selects = stage_post.select_checks(wave['time'], wave['v(nsel)'], wave['v(dov)'])
    except (DeckError, stage_mc_post.PostError, subprocess.CalledProcessError, KeyError) as e:
        print('edge_run: %s' % e, file=sys.stderr)
        return 1
    print('th_hi_mv = %.6g' % found['th_hi_mv'])
    print('th_lo_mv = %.6g' % found['th_lo_mv'])
    print('latest_decision_ns = %.6g' % (late * 1e9))
    print('edge_residue_error_mv = %.6g' % (np.max(np.abs(err)) * 1e3))
    print('edge_codes = %s' % ''.join('-0+'[c + 1] for c in code), file=sys.stderr)
    for k in ('sel_max_high', 'sel_overlap_ns', 'dac_conflict_ns'):
        v = selects[k]
        print('%s = %s' % (k, v if isinstance(v, int) else '%.6g' % v))
    return 0


if __name__ == '__main__':
    sys.exit(main())
