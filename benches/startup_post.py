#!/usr/bin/env python3
"""Conversions from the end of each supply ramp until every residue stays within 0.39 mV, and
the power-down figures of the run that goes on into the power-down cases.

The count is refused when the conversions after it are too few or miss a code region or a swing
end, so a stuck core can't score.
"""
import os
import re
import sys

import numpy as np

import powerdown_post

from stage_post import VREF, deck_params, drawn_ratio, fail, kit_cap_coeffs, read_deck, read_wave

TAIL_MIN = 6


def conversions(t, vin, vod, d1, d0, T, vddd, ratio, n):
    """(error, code, valid, input) of conversions n: input at the sampling instant, output and
    code at the read instant; valid is False where a code output is between logic levels."""
    ts = n * T + T / 2 - 0.55e-9
    tr = n * T + T - 0.55e-9
    vs = np.interp(ts, t, vin)
    out = np.interp(tr, t, vod)
    b1 = np.interp(tr, t, d1)
    b0 = np.interp(tr, t, d0)
    lo, hi = 0.2 * vddd, 0.8 * vddd
    valid = ((b1 < lo) | (b1 > hi)) & ((b0 < lo) | (b0 > hi)) & ~((b1 > hi) & (b0 > hi))
    code = np.where(b1 > hi, 1, np.where(b0 > hi, 0, -1))
    return out - (vs * (1 + ratio) - ratio * code * VREF), code, valid, vs


def startup_count(t, vin, vod, d1, d0, T, tramp, vddd, ratio, last=None):
    """(count, largest |error| after it) for one copy, or (None, reason); last bounds the
    conversions counted (the first power-down case's start)."""
    n = np.arange(int(np.floor((t[-1] - T + 0.55e-9) / T)) + 1)
    if last is not None:
        n = n[n < last]
    n = n[n * T + T / 2 - 0.55e-9 > tramp]
    if len(n) < TAIL_MIN:
        return None, 'fewer than %d conversions after the ramp' % TAIL_MIN
    err, code, logic, vs = conversions(t, vin, vod, d1, d0, T, vddd, ratio, n)
    return powerdown_post.settled_count(err, code, logic, vs)


def record(rdir, tag):
    """(count, largest |error| after it) of one ramp's record, or (None, reason)."""
    deck = os.path.join(rdir, 'startup_%s.sp' % tag)
    wave = os.path.join(rdir, 'startup_wave_%s.txt' % tag)
    if not os.path.exists(deck) or not os.path.exists(wave):
        fail('startup_%s.sp or startup_wave_%s.txt missing in %s' % (tag, tag, rdir))
    lines = []
    for ln in read_deck(deck):
        m = re.match(r'\.include\s+"?([^"\s]+)"?', ln, re.I)
        if m and os.path.basename(m.group(1)) == 'header.spice' and os.path.exists(m.group(1)):
            lines += read_deck(m.group(1))
        lines.append(ln)
    par = deck_params(lines)
    try:
        fclk, vddd, tramp = par['fclk'], par['vddd'], par['tramp']
        pdon = int(par.get('pdon', 0))
    except KeyError as e:
        fail('parameter %s missing in %s' % (e, deck))
    carea, cjsw, _ = kit_cap_coeffs(lines)
    csp, cfp, csn, cfn = drawn_ratio(lines, carea, cjsw)
    ratio = 0.5 * (csp / cfp + csn / cfn)
    T = 1.0 / fclk

    d, col = read_wave(wave, ['time', 'v(vs)', 'vod', 'voc', 'v(d1)', 'v(d0)'])
    t = d[:, col['time']]
    keep = np.concatenate(([True], np.diff(t) > 0))
    d, t = d[keep], t[keep]
    signals = [d[:, col[n]] for n in ('v(vs)', 'vod', 'v(d1)', 'v(d0)')]
    k0 = None
    if pdon:
        try:
            k0 = int(np.floor(tramp / T + 0.5)) + int(par['tail'])
            recovery = int(par['recovery'])
        except KeyError as e:
            fail('parameter %s missing in %s' % (e, deck))
    count, extra = startup_count(t, signals[0], signals[1], signals[2], signals[3], T, tramp, vddd,
                                 ratio, last=k0)
    pd = None
    if pdon:
        def convert(n):
            return conversions(t, signals[0], signals[1], signals[2], signals[3], T, vddd, ratio, n)
        pd = powerdown_post.figures(wave, T, k0, recovery, convert)
    return count, extra, tramp, pd


def main():
    rdir = os.environ.get('SIGNOFF_DIR', '.')
    fig, why, pd = {}, [], []
    for tag in ('f', 's'):
        count, extra, tramp, pdfig = record(rdir, tag)
        if count is None:
            why.append('%.0f ns ramp: %s' % (tramp * 1e9, extra))
        else:
            fig[tag] = (count, extra)
        if pdfig is not None:
            pd.append(pdfig)
    if why:
        fail('no count: ' + '; '.join(why))
    if len(pd) != 1:
        fail('%d runs with power-down cases, one expected' % len(pd))
    print('startup_conversions = %d' % max(fig['f'][0], fig['s'][0]))
    print('startup_fast_conversions = %d' % fig['f'][0])
    print('startup_slow_conversions = %d' % fig['s'][0])
    print('startup_tail_error_mv = %.4g' % (max(fig['f'][1], fig['s'][1]) * 1e3))
    for line in powerdown_post.lines(pd[0]):
        print(line)
    return 0


if __name__ == '__main__':
    sys.exit(main())
