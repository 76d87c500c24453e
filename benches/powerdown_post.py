#!/usr/bin/env python3
"""Power-down figures of the startup bench's fast-ramp run: standby current, recovery, and the
DAC and select checks through entry and exit."""
import sys

import numpy as np

from stage_post import read_wave, time_mean

# name, pd rise, pd fall, clocks stop, clocks restart (-1: running), held level (1: p1, 0: p2),
# host bias kept on, standby window, recovery counted; times in conversions from the case's
# start, exit at +8. The window opens 5 conversions after entry: the ladder's tap capacitors
# charge to vrefp with a time constant of about 25 ns once it is disconnected from vrefn. Every
# exit is p1's first rise after pd falls, so the recovery is counted after two exits, one with
# the clocks running and one with them stopped, both with the host's bias off; the other two
# cases run SHORT_AFTER conversions past their exit for the DAC and select checks.
CASES = (('p1', 0.25, 7.25, -1, -1, 1, 0, (5.2, 7.2), False),
         ('p2', 0.75, 7.75, -1, -1, 0, 0, (5.7, 7.7), True),
         ('stopped_high', 0.5, 6.75, 0.25, 7.25, 1, 1, (5.5, 6.5), False),
         ('stopped_low', 1.0, 7.0, 0.75, 7.75, 0, 0, (5.9, 6.9), True))
EXIT = 8
SHORT_AFTER = 3


def case_starts(recovery):
    """(start, length) of each case in conversions from the first, recovery conversions after a
    counted case's exit."""
    out, start = [], 0
    for case in CASES:
        length = EXIT + (recovery if case[8] else SHORT_AFTER)
        out.append((start, length))
        start += length
    return out


SUPPLIES = ('i(vdda)', 'i(vddd)', 'i(vrefp)', 'i(vrefn)', 'i(vvcm)')
CLOCKS = ('i(vmp1)', 'i(vmp1e)', 'i(vmp2)', 'i(vmpd)', 'i(vmrstb)')
TOL = 0.39e-3
TAIL_MIN = 6
END = 0.3


def fail(msg):
    print('powerdown_post: ' + msg, file=sys.stderr)
    sys.exit(1)


def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1] (stage_post.time_mean), the window inside the record."""
    if not t[0] <= t0 < t1 <= t[-1]:
        fail('window %.4g to %.4g s outside the record' % (t0, t1))
    return float(time_mean(t, y, t0, t1))


def standby(t, cur, t0, t1):
    """Current each source delivers over the window, A: the magnitude of the mean for a supply
    or reference (a source from its node to ground), the mean of the delivered part for a clock
    or logic input (an ammeter from the source to the pin), as its own supply gets back nothing
    of what a falling edge returns."""
    out = {}
    for name in SUPPLIES:
        out[name] = abs(window_mean(t, -cur[name], t0, t1))
    for name in CLOCKS:
        out[name] = window_mean(t, np.maximum(cur[name], 0.0), t0, t1)
    return out


def time_high(t, x, level=0.5):
    """Time (s) during which x is above level, counting each step that touches it."""
    if len(t) < 2 or len(x) != len(t):
        fail('probe record and time differ in length')
    dt = np.diff(t)
    return float(np.sum(dt[(x[:-1] > level) | (x[1:] > level)]))


def settled_count(err, code, valid, vs):
    """Conversions from the first one given until every residue stays within 0.39 mV, with the
    largest |error| after them; refused (None, reason) when too few conversions follow the
    count or they miss a code region or a swing end, so a stuck core can't score."""
    bad = ~valid | ~(np.abs(err) <= TOL)
    if bad[-1]:
        return None, 'the last conversion is outside the band (%.3g mV)' % (abs(err[-1]) * 1e3)
    count = int(np.nonzero(bad)[0][-1] + 1) if np.any(bad) else 0
    tail = slice(count, None)
    if len(err[tail]) < TAIL_MIN:
        return None, 'only %d conversions after the count' % len(err[tail])
    if set(code[tail]) != {-1, 0, 1}:
        return None, 'the conversions after the count miss a code region'
    if not (np.any(vs[tail] > END) and np.any(vs[tail] < -END)):
        return None, 'the conversions after the count miss a swing end'
    return count, float(np.max(np.abs(err[tail])))


def figures(wave, T, k0, recovery, convert):
    """Power-down figures of one record; convert(n) gives (err, code, valid, vs) of the
    conversions n, from the same record."""
    need = ['time', 'v(pd)', 'v(ibias)', 'i(vmib)', 'v(dov)', 'v(selp1)', 'v(ovl)', 'v(nsel)']
    d, col = read_wave(wave, need + list(SUPPLIES) + list(CLOCKS))
    t = d[:, col['time']]
    keep = np.concatenate(([True], np.diff(t) > 0))
    d, t = d[keep], t[keep]
    starts = case_starts(recovery)
    end = (k0 + starts[-1][0] + starts[-1][1]) * T - 0.55e-9
    if t[-1] < end - 1e-12:
        fail('transient ended at %.4g s, before the power-down cases end (%.4g s)' % (t[-1], end))
    cur = {n: d[:, col[n]] for n in SUPPLIES + CLOCKS}
    pd = d[:, col['v(pd)']]

    fig, why = {}, []
    running, stopped, counts = [], [], []
    for (name, up, down, stop, start, held, host, (w0, w1), counted), (first, length) in zip(CASES, starts):
        base = (k0 + first) * T
        if np.interp(base + (up - 0.05) * T, t, pd) > 0.1 or np.interp(base + w0 * T, t, pd) < 0.5:
            fail('pd does not rise as case %s plans' % name)
        src = standby(t, cur, base + w0 * T, base + w1 * T)
        total = sum(src.values()) * 1e6
        fig['standby_%s_ua' % name] = total
        (stopped if stop >= 0 else running).append(total)
        for n, v in src.items():
            key = 'standby_%s_ua' % n[2:-1]
            fig[key] = max(fig.get(key, 0.0), v * 1e6)
        if host:
            fig['ibias_pin_ua'] = window_mean(t, d[:, col['i(vmib)']], base + w0 * T, base + w1 * T) * 1e6
            fig['ibias_pin_mv'] = window_mean(t, d[:, col['v(ibias)']], base + w0 * T, base + w1 * T) * 1e3
        if not counted:
            continue
        n = k0 + first + np.arange(EXIT, length)
        count, extra = settled_count(*convert(n))
        if count is None:
            why.append('%s: %s' % (name, extra))
        else:
            fig['recovery_%s' % name] = count
            counts.append(count)
    if why:
        fail('no recovery count: ' + '; '.join(why))
    if 'ibias_pin_ua' not in fig:
        fail('no case keeps the host bias on')

    sec = t >= k0 * T
    ts = t[sec]
    fig['standby_ua'] = max(running + stopped)
    fig['standby_running_ua'] = max(running)
    fig['standby_stopped_ua'] = max(stopped)
    fig['recovery_conversions'] = max(counts)
    fig['pd_dac_conflict_ns'] = time_high(ts, d[sec, col['v(dov)']]) * 1e9
    fig['pd_select_p1_ns'] = time_high(ts, d[sec, col['v(selp1)']]) * 1e9
    fig['pd_phase_overlap_ns'] = time_high(ts, d[sec, col['v(ovl)']]) * 1e9
    fig['pd_sel_max_high'] = int(round(np.max(d[sec, col['v(nsel)']])))
    return fig


ORDER = ('standby_ua', 'standby_running_ua', 'standby_stopped_ua', 'standby_p1_ua', 'standby_p2_ua',
         'standby_stopped_high_ua', 'standby_stopped_low_ua', 'standby_vdda_ua', 'standby_vddd_ua',
         'standby_vrefp_ua', 'standby_vrefn_ua', 'standby_vvcm_ua', 'standby_vmp1_ua',
         'standby_vmp1e_ua', 'standby_vmp2_ua', 'standby_vmpd_ua', 'standby_vmrstb_ua',
         'ibias_pin_ua', 'ibias_pin_mv', 'recovery_conversions', 'recovery_p2',
         'recovery_stopped_low', 'pd_dac_conflict_ns', 'pd_select_p1_ns',
         'pd_phase_overlap_ns', 'pd_sel_max_high')


def lines(fig):
    return ['%s = %s' % (k, fig[k] if isinstance(fig[k], int) else '%.6g' % fig[k])
            for k in ORDER if k in fig]
