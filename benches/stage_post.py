#!/usr/bin/env python3
"""Figures of the stage bench from run.sp and stage_wave.txt in $SIGNOFF_DIR.

The drawn Cs/Cf comes from the run's cap_cmim instances and the kit's area and perimeter terms
at the run's cap corner. The sine is judged on the reconstructed input (Vout + D Vref Cs/Cf) /
(1 + Cs/Cf), one sample a conversion over whole cycles, with no window.
"""
import os
import re
import sys

import numpy as np

VREF = 0.4          # differential reference, vrefp - vrefn (bench sources 0.75 V, 0.35 V)
VCM = 0.55          # bench vcm source
THR = VREF / 4      # ideal comparator thresholds +-Vref/4


def fail(msg):
    print('stage_post: ' + msg, file=sys.stderr)
    sys.exit(1)


SUFFIX = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9,
          'p': 1e-12, 'f': 1e-15}


def spice_num(s):
    m = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*', s.strip().lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or '', 1.0)


def read_deck(path):
    """Lines of a deck with continuations joined and the run folder's own includes (the
    listed cells signoff writes beside the deck) written in."""
    lines = []
    with open(path) as f:
        text = f.read().splitlines()
    for raw in text:
        line = raw.rstrip('\n')
        m = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        folder = os.path.dirname(os.path.abspath(path))
        beside = m and os.path.normpath(os.path.join(folder, m.group(1)))
        if beside and os.path.dirname(beside) == folder and os.path.isfile(beside):
            lines.extend(read_deck(beside))
        elif line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    return lines


def deck_params(lines):
    """Numeric .param values of the deck; the last definition wins, as in ngspice."""
    par = {}
    for ln in lines:
        if not ln.lower().startswith('.param'):
            continue
        for name, val in re.findall(r'(\w+)\s*=\s*([^\s{}]+|\{[^}]*\})', ln[6:]):
            try:
                par[name.lower()] = spice_num(val)
            except ValueError:
                pass
    return par


def kit_cap_coeffs(lines):
    """cap_carea of the run's cornerCAP.lib section and CJSW of cmim_core (capacitors_mod.lib)."""
    section, libdir = 'cap_typ', None
    for ln in lines:
        m = re.match(r'\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)', ln, re.I)
        if m:
            libdir, section = os.path.dirname(m.group(1)), m.group(2).lower()
    if libdir is None:
        libdir = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                              'ihp-sg13g2/libs.tech/ngspice/models')
    with open(os.path.join(libdir, 'cornerCAP.lib')) as f:
        corner = f.read()
    m = re.search(r'\.LIB\s+%s\s*\n(.*?)\.ENDL' % re.escape(section), corner, re.I | re.S)
    if not m:
        fail('no section %s in cornerCAP.lib' % section)
    # the wcs/bcs sections write 'factor*1.5E-15'
    txt = re.search(r'cap_carea\s*=\s*(\S+)', m.group(1)).group(1)
    carea = 1.0
    for f in txt.split('*'):
        carea *= float(f)
    with open(os.path.join(libdir, 'capacitors_mod.lib')) as f:
        mod = f.read()
    cjsw = float(re.search(r'model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)', mod,
                           re.I | re.S).group(1))
    return carea, cjsw, section


def stage_capacitors(lines, carea, cjsw):
    """The cap_cmim instances of `.subckt mdac` as run (w, l in metres), summed per plate pair:
    {(top, bottom): (farads, area in um2)}. ValueError when there is no mdac."""
    inside, found, caps = False, False, {}
    for line in lines:
        if re.match(r'\s*\.subckt\s+mdac\s', line, re.I):
            inside = found = True
            continue
        if inside and re.match(r'\s*\.ends', line, re.I):
            break
        text = line.split(';')[0]
        tok = text.split()
        if not inside or not tok or not tok[0].lower().startswith('x') or 'cap_cmim' not in [t.lower() for t in tok]:
            continue
        kv = dict(re.findall(r'(\w+)\s*=\s*(\S+)', text.lower()))
        w, l = spice_num(kv['w']) * 1e6, spice_num(kv['l']) * 1e6   # in um, as the kit's sf
        key = (tok[1].lower(), tok[2].lower())
        c, area = caps.get(key, (0.0, 0.0))
        caps[key] = (c + carea * w * l + cjsw * 2 * (w + l), area + w * l)
    if not found:
        raise ValueError('no .subckt mdac in the netlist')
    return caps


def drawn_ratio(lines, carea, cjsw):
    """Cs and Cf per side from the mdac's cap_cmim instances as run."""
    try:
        caps = stage_capacitors(lines, carea, cjsw)
    except ValueError as e:
        fail(str(e))
    def total(top, bottoms):
        return sum(caps.get((top, b), (0.0, 0.0))[0] for b in bottoms)
    csp, cfp = total('xp', ['bsap', 'bsbp']), total('xp', ['bfp'])
    csn, cfn = total('xn', ['bsan', 'bsbn']), total('xn', ['bfn'])
    if min(csp, cfp, csn, cfn) <= 0:
        fail('could not find Cs and Cf (bsap/bsbp/bfp, bsan/bsbn/bfn) in the mdac')
    return csp, cfp, csn, cfn


def read_wave(path, need):
    """The columns of a wrdata record with a header line, as (data, {name: column})."""
    name = os.path.basename(path)
    with open(path) as f:
        head = f.readline().split()
    try:
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        fail('%s garbled: %s' % (name, e))
    if d.shape[1] != len(head) or not np.all(np.isfinite(d)):
        fail('%s garbled' % name)
    col = {n: i for i, n in enumerate(head)}
    for n in need:
        if n not in col:
            fail('column %s missing in %s' % (n, name))
    return d, col


def region_worst(err, code, scored):
    """Largest |err| within each code region (-1, 0, +1) over the scored conversions."""
    worst = {}
    for c in (-1, 0, 1):
        sel = scored & (code == c)
        if not np.any(sel):
            fail('no scored conversion in code region %d' % c)
        worst[c] = float(np.max(np.abs(err[sel])))
    return worst


def ideal_code(vs):
    return np.where(vs > THR, 1, np.where(vs < -THR, -1, 0))


def ramp_checks(levels):
    """The scored ramp as applied: every level of the full-scale ramp once, each level's ideal
    residue of opposite sign to the one before it, and a full-scale step into the last level."""
    n = len(levels)
    planned = -VREF + np.arange(n) * 2 * VREF / (n - 1)
    order = np.argsort(levels)
    if np.max(np.abs(levels[order] - planned)) > 0.1e-3:
        k = int(np.argmax(np.abs(levels[order] - planned)))
        fail('the ramp missed its level %.6f V (nearest applied %.6f V)' % (planned[k], levels[order][k]))
    residue = 2 * levels - ideal_code(levels) * VREF
    near = np.nonzero(residue[1:] * residue[:-1] >= 0)[0]
    if len(near):
        fail('ramp level %d (%.6f V) follows one of the same residue sign' % (near[0] + 1, levels[near[0] + 1]))
    if abs(levels[-1] - levels[-2]) < 2 * VREF - 0.1e-3:
        fail('the ramp does not end with a full-scale step')


def sine_figures(y, cycles):
    """SNDR and SFDR (dB) of a coherent record y of whole cycles, one-sided power, DC left out."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n < 8 or not np.all(np.isfinite(y)):
        fail('sine record too short or not finite')
    k = cycles % n
    k = min(k, n - k)
    if k == 0 or k == n / 2 or np.gcd(cycles, n) != 1:
        fail('sine of %d cycles in %d samples is not coherent with distinct codes' % (cycles, n))
    spec = np.abs(np.fft.rfft(y)) ** 2
    spec[1:(n + 1) // 2] *= 2
    spec[0] = 0.0
    sig = spec[k]
    rest = np.delete(spec[1:], k - 1)
    if sig <= 0 or sig < np.max(rest):
        fail('the sine is not the largest tone of the record')
    if np.sum(rest) <= 0:
        return float('inf'), float('inf')
    return 10 * np.log10(sig / np.sum(rest)), 10 * np.log10(sig / max(np.max(rest), 1e-300))


def select_checks(t, nsel, dov):
    """DAC select checks over a whole transient: the most selects high at once, and the time
    (ns) with two selects high or with a DAC switch in conflict (a half's two switches on, or
    any DAC switch on in p1), each counted over every step that touches it."""
    if len(t) < 2 or len(nsel) != len(t) or len(dov) != len(t):
        fail('select records missing or of unequal length')
    dt = np.diff(t)
    return {'sel_max_high': int(round(np.max(nsel))),
            'sel_overlap_ns': np.sum(dt[(nsel[:-1] > 1.5) | (nsel[1:] > 1.5)]) * 1e9,
            'dac_conflict_ns': np.sum(dt[(dov[:-1] > 0.5) | (dov[1:] > 0.5)]) * 1e9}


def time_mean(t, y, t0, t1):
    """Mean of y over t0 .. t1 by the trapezoid rule, the ends interpolated."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return np.trapezoid(yy, tt) / (t1 - t0)


def reference_load(t, current, fclk, first, count):
    """The DC current of a reference pin and the charge a conversion draws on top of it, for
    conversions first .. first + count - 1. The DAC switches are open in p1, so the current 2 ns
    before the sampling instant is the ladder's; conversion n's charge is taken from that
    instant of conversion n to the same instant of n + 1, which holds its amplify phase, less
    the DC current over the period. Returns (DC current in A, charges in C)."""
    T = 1.0 / fclk
    if len(t) < 2 or len(current) != len(t):
        fail('reference current record missing or of unequal length')
    idle = (first + np.arange(count + 1)) * T + T / 2 - 2.55e-9
    if idle[-1] > t[-1]:
        fail('reference current record ends before the last conversion\'s next idle instant')
    dc = np.interp(idle, t, current)
    charge = np.array([time_mean(t, current, idle[k], idle[k + 1]) * T - 0.5 * (dc[k] + dc[k + 1]) * T
                       for k in range(count)])
    return float(np.mean(dc)), charge


def figures(deck, wave, table=None):
    """Figures of one stage run (its deck as run and its waveform record); table names the
    per-conversion file to write."""
    if not os.path.exists(deck) or not os.path.exists(wave):
        fail('%s or %s missing' % (os.path.basename(deck), os.path.basename(wave)))
    lines = read_deck(deck)
    par = deck_params(lines)
    try:
        fclk, vddd = par['fclk'], par['vddd']
        nw, nb, nl, ns, cycles, far = (int(par[k]) for k in ('seq_nw', 'seq_nb', 'seq_nl', 'seq_ns',
                                                              'seq_sine_cycles', 'seq_far'))
        if fclk > par['seq_sine_fmax']:
            nl = ns = 0
    except KeyError as e:
        fail('parameter %s missing in %s' % (e, os.path.basename(deck)))
    pins = int(par.get('seq_ref_pins', 0)) == 1
    T = 1.0 / fclk
    carea, cjsw, capsec = kit_cap_coeffs(lines)
    csp, cfp, csn, cfn = drawn_ratio(lines, carea, cjsw)
    ratio = 0.5 * (csp / cfp + csn / cfn)

    d, col = read_wave(wave, ['time', 'v(vs)', 'vid', 'vod', 'voc', 'v(d1)', 'v(d0)', 'v(ptot)', 'v(nsel)',
                              'v(dov)', 'v(don)', 'v(p2)'] + (['vrefd', 'irefp', 'irefn'] if pins else []))
    t = d[:, col['time']]
    ntot = nw + nb + nl + ns
    if t[-1] < ntot * T - 1e-12:
        fail('transient ended at %.4g s, before the %d conversions (%.4g s)' % (t[-1], ntot, ntot * T))
    keep = np.concatenate(([True], np.diff(t) > 0))
    d, t = d[keep], t[keep]
    def at(name, when):
        return np.interp(when, t, d[:, col[name]])

    if far != 1 or nb < 2:
        fail('run.sp is not a ramp in far order (seq_far=1)')
    tags = ['W'] * nw + ['B'] * nb + ['L'] * nl + ['S'] * ns
    n = np.arange(ntot)
    ts = n * T + T / 2 - 0.55e-9           # sampling instant (p1e falls)
    tr = n * T + T - 0.55e-9               # read instant (0.3 ns before p2 falls)
    # the applied input: the source behind the 50 ohm, since the pins carry the p1e edge's
    # feedthrough and the strobe's kickback from 40 ps after the instant on
    vs = at('v(vs)', ts)
    vod = at('vod', tr)
    voc = at('voc', tr)
    d1, d0 = at('v(d1)', tr), at('v(d0)', tr)
    lo, hi = 0.2 * vddd, 0.8 * vddd
    if np.any((d1 > lo) & (d1 < hi)) or np.any((d0 > lo) & (d0 < hi)):
        fail('code outputs d1/d0 not at a logic level at a read instant')
    b1, b0 = d1 > vddd / 2, d0 > vddd / 2
    if np.any(b1 & b0):
        fail('code 11 (invalid) at a read instant')
    D = np.where(b1, 1, np.where(b0, 0, -1))
    Dideal = ideal_code(vs)
    # With a source resistance the reference is the pins' difference at the read instants,
    # averaged over the scored conversions: a steady drop is not an error, and a code- or
    # signal-dependent one is. The time average would also hold each amplify phase's dip, which
    # the decoupling has made up by the read instant, and count it as a gain error.
    vref = VREF
    if pins:
        vref = float(np.mean(at('vrefd', tr)[nw:nw + nb]))
    ideal = vs * (1 + ratio) - ratio * D * vref
    err = vod - ideal
    cm = voc - VCM

    # per-conversion table for reading
    if table:
        with open(table, 'w') as f:
            f.write('n,tag,vs_v,d,d_ideal,vout_v,ideal_v,err_mv,cm_mv\n')
            for i in range(ntot):
                f.write('%d,%s,%.6f,%d,%d,%.6f,%.6f,%.4f,%.3f\n' % (i, tags[i], vs[i], D[i], Dideal[i],
                                                                 vod[i], ideal[i], err[i] * 1e3, cm[i] * 1e3))

    tg = np.array(tags)
    scored = tg == 'B'
    ramp_checks(vs[scored])
    fig = {}
    worst = region_worst(err, D, scored)
    fig['residue_err_m1_mv'] = worst[-1] * 1e3
    fig['residue_err_0_mv'] = worst[0] * 1e3
    fig['residue_err_p1_mv'] = worst[1] * 1e3
    fig['residue_error_mv'] = max(worst.values()) * 1e3
    fig['cm_error_mv'] = np.max(np.abs(cm[scored])) * 1e3
    fig['code_errors'] = int(np.sum(D[scored] != Dideal[scored]))

    # warm-up: conversions from zero charge until the output CM is within 5 mV of vcm at the
    # read instant and stays there through the rest of the warm-up (Vs = 0); when the warm-up
    # ends unsettled, the count runs on over the following conversions (then all of them must
    # stay within 5 mV), so a count above seq_nw says the figures were taken unsettled
    ok = np.abs(cm) <= 5e-3
    count = None
    for i in range(nw):
        if np.all(ok[i:nw]):
            count = i + 1
            break
    if count is None:
        for i in range(nw, ntot):
            if np.all(ok[i:]):
                count = i + 1
                break
    if count is not None:
        fig['warmup_conversions'] = count
    else:
        print('stage_post: output CM never settled within 5 mV of vcm; warmup_conversions not printed',
              file=sys.stderr)

    # power over whole conversion cycles of the ramp
    t0, t1 = nw * T, (nw + nb) * T
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    pp = np.concatenate(([at('v(ptot)', t0)], d[m, col['v(ptot)']], [at('v(ptot)', t1)]))
    fig['power_mw'] = np.trapezoid(pp, tt) / (t1 - t0) * 1e3

    fig.update(select_checks(t, d[:, col['v(nsel)']], d[:, col['v(dov)']]))

    # select latency: bench p2 rise (vddd/2) to the last Cs half connected to a reference
    p2, don = d[:, col['v(p2)']], d[:, col['v(don)']]
    def crossings(y, level, tlo, thi):
        i = np.nonzero((y[:-1] < level) & (y[1:] >= level) & (t[:-1] >= tlo) & (t[1:] <= thi))[0]
        return t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])
    lat = []
    for i in range(nw, ntot):
        c0 = crossings(p2, vddd / 2, i * T + T / 2, i * T + T / 2 + 1e-9)
        c1 = crossings(don, vddd / 2, i * T + T / 2, i * T + T - 1e-9)
        if len(c0) != 1 or len(c1) < 1:
            fail('no p2 rise or DAC turn-on found in conversion %d' % i)
        lat.append(c1[0] - c0[0])
    fig['sel_latency_ns'] = max(lat) * 1e9

    # sine: reconstructed output against the sampled input
    sine = tg == 'S'
    if np.any(sine):
        y = (vod[sine] + D[sine] * VREF * ratio) / (1 + ratio)
        fig['sine_sndr_db'], fig['sine_sfdr_db'] = sine_figures(y, cycles)
        fig['sine_input_sndr_db'], _ = sine_figures(vs[sine], cycles)
        fig['sine_residue_err_mv'] = np.max(np.abs(err[sine])) * 1e3
        fig['sine_code_errors'] = int(np.sum(D[sine] != Dideal[sine]))
        fig['sine_cm_error_mv'] = np.max(np.abs(cm[sine])) * 1e3
    fig['cs_cf_drawn'] = ratio

    # reference load: the ladder's DC current and each code's charge a conversion, as drawn
    # into the stage's pins (vrefn's are negative: charge returned to it)
    if pins:
        fig['vref_pins_v'] = vref
        fig['vref_pins_mean_v'] = time_mean(t, d[:, col['vrefd']], nw * T, (nw + nb) * T)
        for side in ('p', 'n'):
            dc, charge = reference_load(t, d[:, col['iref' + side]], fclk, nw, nb)
            fig['ref_dc_%s_ua' % side] = dc * 1e6
            for c, name in ((-1, 'm1'), (0, '0'), (1, 'p1')):
                sel = D[nw:nw + nb] == c
                if not np.any(sel):
                    fail('no scored conversion of code %d for the reference charge' % c)
                fig['ref_charge_%s_%s_min_pc' % (side, name)] = np.min(charge[sel]) * 1e12
                fig['ref_charge_%s_%s_max_pc' % (side, name)] = np.max(charge[sel]) * 1e12
    return fig


ORDER = [
    'residue_error_mv', 'residue_err_m1_mv', 'residue_err_0_mv', 'residue_err_p1_mv',
    'power_mw', 'cm_error_mv',
    'warmup_conversions', 'code_errors', 'sel_latency_ns', 'sel_max_high',
    'sel_overlap_ns', 'dac_conflict_ns', 'sine_sndr_db', 'sine_sfdr_db', 'sine_input_sndr_db',
    'sine_residue_err_mv', 'sine_code_errors',
    'sine_cm_error_mv', 'cs_cf_drawn', 'vref_pins_v', 'vref_pins_mean_v', 'ref_dc_p_ua', 'ref_dc_n_ua'] + [
    'ref_charge_%s_%s_%s_pc' % (side, code, end) for side in 'pn' for code in ('m1', '0', 'p1')
    for end in ('min', 'max')]


def show(fig, prefix=''):
    for k in ORDER:
        if k in fig:
            v = fig[k]
            print('%s%s = %s' % (prefix, k, v if isinstance(v, int) else '%.6g' % v))


def main():
    rdir = os.environ.get('SIGNOFF_DIR', '.')
    show(figures(os.path.join(rdir, 'run.sp'), os.path.join(rdir, 'stage_wave.txt'),
                 os.path.join(rdir, 'stage_conversions.csv')))


if __name__ == '__main__':
    main()
