"""Synthetic run folders for the tests of the bench posts: a deck (run.sp) with the parameters
and cells the post reads, and a waveform file whose figures are known by construction.

Each writer takes a folder and the errors to plant, and returns what the post must print.
"""
import math
import os
import subprocess
import sys

import numpy as np

PDK_ROOT = os.environ.get('PDK_ROOT', '/opt/pdk')
CAPLIB = os.path.join(PDK_ROOT, 'ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib')
VREF = 0.4
STAGE_CAPS = """.subckt mdac vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b vdda vddd vss
XCsap xp bsap cap_cmim w=14.09u l=14.09u
XCsbp xp bsbp cap_cmim w=14.09u l=14.09u
XCf1p xp bfp  cap_cmim w=14.09u l=14.09u
XCf2p xp bfp  cap_cmim w=14.09u l=14.09u
XCsan xn bsan cap_cmim w=14.09u l=14.09u
XCsbn xn bsbn cap_cmim w=14.09u l=14.09u
XCf1n xn bfn  cap_cmim w=14.09u l=14.09u
XCf2n xn bfn  cap_cmim w=14.09u l=14.09u
.ends mdac
"""


def code_of(vs):
    return 1 if vs > VREF / 4 else (-1 if vs < -VREF / 4 else 0)


def write_table(path, names, rows):
    with open(path, 'w') as f:
        f.write(' '.join(names) + '\n')
        for r in rows:
            f.write(' '.join('%.12e' % x for x in r) + '\n')


def stage_case(folder, errors=None, spurs=((3, -60.0), (5, -70.0)), fclk=25e6, vddd=1.2,
               power_w=0.8e-3, levels=(-0.24, 0.08, -0.08, 0.24, -0.4, 0.4), drop=None,
               pin_kick=0.0, sine=True, caps_beside=False, far=1, reference=None):
    """A stage bench record: two warm-up conversions, a six-level ramp from -0.4 to 0.4 V in far
    order (residues -0.08, 0.16, -0.16, 0.08, -0.4, 0.4), a sine lead-in and 32 sine conversions
    of 13 cycles.

    errors: {conversion index: residue error in V}, planted on top of the ideal residue.
    spurs: (harmonic, dBc) tones added to the reconstructed sine output.
    drop: a column name left out of the wave file.
    pin_kick: a disturbance of the input pins (vid) 40 ps after each sampling instant, in V.
    sine: False ends the record with the ramp, as the deck does above seq_sine_fmax.
    caps_beside: the capacitors in cells.spice beside run.sp, as signoff writes a listed cell.
    reference: the references through a source resistance, a dict of the pins' difference
    (vrefd, V), the reference the output is made with (vref_out, V), each pin's DC current
    (dc_p, dc_n, A), the charge each conversion draws in its p2 ({n: (qp, qn)}, C), a dip of
    the pins' difference early in p2 (dip, V) and a pins' difference for each code
    ({code: V}, vrefd_code) that the output is made with."""
    errors = errors or {}
    os.makedirs(folder, exist_ok=True)
    T = 1 / fclk
    nw, ns, cycles, amp, phase = 2, 32, 13, 0.4 * 10 ** (-0.1 / 20), 0.3
    plan = [(0.0, 'W')] * nw
    plan += [(v, 'B') for v in levels]
    theta = [2 * math.pi * cycles * (m - 1) / ns + phase for m in range(ns + 1)]
    for m, th in enumerate(theta if sine else []):
        plan.append((amp * math.sin(th), 'L' if m == 0 else 'S'))
    nb = sum(1 for _, tag in plan if tag == 'B')
    with open(os.path.join(folder, 'run.sp'), 'w') as f:
        f.write('* synthetic stage record\n.lib %s cap_typ\n' % CAPLIB)
        f.write('.param fclk=25e6\n.param vdd=1.2 vddd=1.2\n')
        f.write('.param seq_nw=%d seq_nb=%d seq_nl=1 seq_ns=%d seq_sine_cycles=%d\n'
                % (nw, nb, ns, cycles))
        f.write('.param seq_sine_fmax=30e6 seq_far=%d\n' % far)
        if reference:
            f.write('.param rref=50 cref=100p\n.param seq_ref_pins=1\n')
        if caps_beside:
            f.write('.include cells.spice\n')
            with open(os.path.join(folder, 'cells.spice'), 'w') as cells:
                cells.write(STAGE_CAPS)
        else:
            f.write(STAGE_CAPS)
        f.write('.param fclk=%g\n.param vddd=%g\n.end\n' % (fclk, vddd))
    names = ['time', 'v(vs)', 'vid', 'vod', 'voc', 'v(d1)', 'v(d0)', 'v(ptot)', 'v(nsel)',
             'v(dov)', 'v(don)', 'v(p2)']
    if reference:
        names += ['vrefd', 'irefp', 'irefn']
        vref_out = reference.get('vref_out', VREF)
        charges = reference.get('charges', {})
    else:
        vref_out = VREF
    rows = []
    for n, (vs, tag) in enumerate(plan):
        D = code_of(vs)
        if tag in 'LS':
            th = theta[n - (len(plan) - ns - 1)]
            y = vs + sum(amp * 10 ** (dbc / 20) * math.sin(h * th + 0.7) for h, dbc in spurs)
            out = 2 * y - D * vref_out
        else:
            out = 2 * vs - D * (reference['vrefd_code'].get(D, vref_out) if reference and 'vrefd_code' in reference
                                else vref_out)
        out += errors.get(n, 0.0)
        d1, d0 = (vddd, 0) if D == 1 else ((0, vddd) if D == 0 else (0, 0))
        t0 = n * T
        for dt, p2, don, sel in ((1e-12, 0, 0, 0), (T / 2 - 0.57e-9, 0, 0, 0),
                                 (T / 2 - 0.51e-9, 0, 0, 0),
                                 (T / 2 + 0.15e-9, 0, 0, 0), (T / 2 + 0.35e-9, vddd, 0, 0),
                                 (T / 2 + 0.7e-9, vddd, 0, 1), (T / 2 + 0.9e-9, vddd, vddd, 1),
                                 (T - 0.55e-9, vddd, vddd, 1), (T - 0.2e-9, vddd, vddd, 1),
                                 (T - 0.05e-9, 0, 0, 0)):
            pins = vs + (pin_kick if abs(dt - (T / 2 - 0.51e-9)) < 1e-13 else 0.0)
            row = [t0 + dt, vs, pins, out, 0.55 + 0.001, d1, d0, power_w, sel, 0, don, p2]
            if reference:
                # a flat pulse from T/2 + 0.9 ns to T - 0.55 ns with 0.2 and 0.35 ns edges
                qp, qn = charges.get(n, (0.0, 0.0))
                pulse = 1.0 if T / 2 + 0.8e-9 < dt < T - 0.5e-9 else 0.0
                width = T / 2 - 1.175e-9
                pins_ref = reference.get('vrefd_code', {}).get(D, reference['vrefd'])
                if abs(dt - (T / 2 + 0.7e-9)) < 1e-13 or abs(dt - (T / 2 + 0.9e-9)) < 1e-13:
                    pins_ref -= reference.get('dip', 0.0)
                row += [pins_ref, reference['dc_p'] + pulse * qp / width,
                        reference['dc_n'] + pulse * qn / width]
            rows.append(row)
    rows.append([len(plan) * T + 1e-12] + rows[-1][1:])
    if reference:
        # the reference deck runs half a conversion on, to the last one's next idle instant
        rows.append([(len(plan) + 0.5) * T] + rows[-1][1:])
    if drop:
        i = names.index(drop)
        names = names[:i] + names[i + 1:]
        rows = [r[:i] + r[i + 1:] for r in rows]
    write_table(os.path.join(folder, 'stage_wave.txt'), names, rows)
    return plan


LEVELS = (0.39, -0.05, -0.39, 0.25, 0.05, -0.25)


def run_startup_post(folder):
    """benches/startup_post.py on a record folder: (exit code, {figure: value}, stderr)."""
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    p = subprocess.run([sys.executable, os.path.join(root, 'benches', 'startup_post.py')], cwd=root,
                       env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
    fig = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(' = ')
        fig[name] = float(value)
    return p.returncode, fig, p.stderr


# power-down columns of the fast record, in powerdown_post's order
PD_SUPPLIES = ('i(vdda)', 'i(vddd)', 'i(vrefp)', 'i(vrefn)', 'i(vvcm)')
PD_CLOCKS = ('i(vmp1)', 'i(vmp1e)', 'i(vmp2)', 'i(vmpd)', 'i(vmrstb)')
PD_PROBES = ('v(pd)', 'v(ibias)', 'i(vmib)', 'v(dov)', 'v(selp1)', 'v(ovl)', 'v(nsel)')
PD_CASES = ((0.25, 7.25), (0.75, 7.75), (0.5, 6.75), (1.0, 7.0))
PD_WINDOWS = ((5.2, 7.2), (5.7, 7.7), (5.5, 6.5), (5.9, 6.9))
PD_EXIT = 8
PD_RECOVERY = 14
# each case's start and length: recovery counted in the second and fourth
PD_STARTS = ((0, 11), (11, 22), (33, 11), (44, 22))
PD_LEN = 66


def startup_case(folder, errors_f, errors_s, nconv=(30, 49), fclk=25e6, vddd=1.2,
                 ramps=(200e-9, 1e-6), stuck=None, inputs=LEVELS, pd=None):
    """Records of the fast (f) and the slow (s) ramp. errors_c(k) gives the planted residue
    error of the conversion numbered k after that ramp's end (k < 1 before it); stuck = (vod,
    d1, d0) holds the slow record at one output and code throughout. The fast record goes on
    into the four power-down cases (pd_section's arguments in pd)."""
    os.makedirs(folder, exist_ok=True)
    T = 1 / fclk
    firsts = []
    pd = {} if pd is None else pd
    for tag, fn, tramp, count in (('f', errors_f, ramps[0], nconv[0]), ('s', errors_s, ramps[1], nconv[1])):
        pdon = tag == 'f'
        k0 = int(math.floor(tramp / T + 0.5)) + 24
        with open(os.path.join(folder, 'header.spice'), 'w') as f:
            f.write('* header\n.lib %s cap_typ\n.param vdd=1.2\n.param vddd=%g\n.param fclk=%g\n'
                    % (CAPLIB, vddd, fclk))
        with open(os.path.join(folder, 'startup_%s.sp' % tag), 'w') as f:
            f.write('* synthetic startup record\n.include "%s"\n' % os.path.join(folder, 'header.spice'))
            f.write(STAGE_CAPS)
            f.write('.param tc={1/fclk}\n.param tramp=%g tail=24 pdon=%d\n.param recovery=%d pdlen=%d\n.end\n'
                    % (tramp, pdon, PD_RECOVERY, PD_LEN))
        first = int(math.floor((tramp - T / 2 + 0.55e-9) / T)) + 1
        firsts.append(first)
        if pdon:
            count = max(count, k0 + PD_LEN)
        rows = []
        for n in range(count):
            vs = inputs[n % len(inputs)]
            D = code_of(vs)
            code = (vddd, 0) if D == 1 else ((0, vddd) if D == 0 else (0, 0))
            k = n - k0
            if pdon and k >= 0:
                out = 2 * vs - D * VREF + pd_error(k, pd.get('recovery', (0, 0, 0, 0)))
            else:
                out = 2 * vs - D * VREF + fn(n - first + 1)
            if stuck and tag == 's':
                out, code = stuck[0], stuck[1:]
            for dt in (1e-12, T / 2 - 0.55e-9, T - 0.55e-9, T - 0.1e-9):
                rows.append([n * T + dt, vs, out, 0.55, code[0], code[1]])
        names = ['time', 'v(vs)', 'vod', 'voc', 'v(d1)', 'v(d0)']
        if pdon:
            names += list(PD_PROBES + PD_SUPPLIES + PD_CLOCKS)
            rows = pd_section(rows, T, k0, vddd, **pd)
            for drop in pd.get('drop', ()):
                i = names.index(drop)
                names.pop(i)
                rows = [r[:i] + r[i + 1:] for r in rows]
        write_table(os.path.join(folder, 'startup_wave_%s.txt' % tag), names, rows)
    return firsts


def pd_error(k, recovery):
    """Planted residue error of conversion k of the power-down section: 2 mV in a case until
    its recovery count (from its exit, PD_EXIT conversions into the case), 0.1 mV after it."""
    for case, (start, length) in enumerate(PD_STARTS):
        if start <= k < start + length:
            j = k - start
            if j < PD_EXIT:
                return 2e-3
            return 2e-3 if j - PD_EXIT < recovery[case] else 0.1e-3
    return 0.1e-3


def pd_section(rows, T, k0, vddd, standby=None, clock_ua=0.0, ibias=(10.0, 3.0), pulses=(),
               recovery=None, drop=(), late_pd=None):
    """The power-down columns of the fast record: pd high in each case's planned span, each
    supply delivering standby[case][name] uA there (500 uA elsewhere), each clock source
    alternating between delivering and taking back clock_ua uA (ammeters towards the pin,
    supplies from their node to ground, as in the deck), the host bias delivering
    ibias[0] uA at ibias[1] mV in the stopped_high case, and each (probe, start, width) pulse
    of pulses at 1."""
    standby = standby or {}
    edges = set()
    spans = []
    for i, (up, down) in enumerate(PD_CASES):
        base = (k0 + PD_STARTS[i][0]) * T
        if late_pd == i:
            up += 5.5
        spans.append((base + up * T, base + down * T))
        edges.update([base + up * T - 1e-13, base + up * T + 1e-13, base + down * T - 1e-13,
                      base + down * T + 1e-13])
        for w in PD_WINDOWS[i]:
            edges.add(base + w * T)
    for probe, start, width in pulses:
        edges.update([start - 1e-13, start, start + width, start + width + 1e-13])
    times = sorted(set(r[0] for r in rows) | edges)
    base_rows = np.array(rows)
    out = []
    for j, t in enumerate(times):
        row = [t] + [float(np.interp(t, base_rows[:, 0], base_rows[:, c])) for c in range(1, 6)]
        case = next((i for i, (a, b) in enumerate(spans) if a <= t <= b), None)
        pdv = vddd if case is not None else 0.0
        supplies = [-(standby.get(case, {}).get(n, 0.0) if case is not None else 500.0) * 1e-6
                    for n in PD_SUPPLIES]
        sign = 1 if j % 2 else -1
        clocks = [sign * clock_ua * 1e-6] * len(PD_CLOCKS)
        host = case == 2
        probes = {'v(pd)': pdv, 'v(ibias)': ibias[1] * 1e-3 if host else 0.3,
                  'i(vmib)': ibias[0] * 1e-6 if host else 0.0,
                  'v(dov)': 0.0, 'v(selp1)': 0.0, 'v(ovl)': 0.0, 'v(nsel)': 0.0}
        for probe, start, width in pulses:
            if start <= t <= start + width:
                probes[probe] = 1.0
        out.append(row + [probes[p] for p in PD_PROBES] + supplies + clocks)
    return out


SWITCHES_NET = """* synthetic switches record
.subckt switches a g b pw vddd vss
XMs a g b vss sg13_lv_nmos w=1u l=0.13u
Xk a g2 vddd vss keeper
.ends switches
.subckt keeper s g2 vddd vss
XMp g2 s vddd wl sg13_lv_pmos w=1u l=0.13u
XCb wl s cap_cmim w=5u l=5u
XI gc vddd vss isolbox w=6u l=4u
XMn wl vddd gc gc sg13_lv_nmos w=1u l=0.13u
.ends keeper
XDUT na ng nb npw vddd 0 switches
XMbench na ng big 0 sg13_lv_nmos w=1u l=0.13u
.end
"""


def switches_case(folder, waves, fmt='ascii'):
    """A switches record: the netlist above and an ngspice raw file of the given node
    waveforms ({name: list}, 'time' first)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, 'run.sp'), 'w') as f:
        f.write(SWITCHES_NET)
    names = list(waves)
    npts = len(waves['time'])
    head = ['Title: synthetic', 'Date: none', 'Plotname: Transient Analysis', 'Flags: real',
            'No. Variables: %d' % len(names), 'No. Points: %d' % npts, 'Variables:']
    head += ['\t%d\t%s\t%s' % (i, n, 'time' if n == 'time' else 'voltage') for i, n in enumerate(names)]
    path = os.path.join(folder, 'switches.raw')
    if fmt == 'ascii':
        body = ['Values:']
        for p in range(npts):
            body.append('%d\t%.12e' % (p, waves[names[0]][p]))
            body += ['\t%.12e' % waves[n][p] for n in names[1:]]
        with open(path, 'w') as f:
            f.write('\n'.join(head + body) + '\n')
    else:
        with open(path, 'wb') as f:
            f.write(('\n'.join(head + ['Binary:']) + '\n').encode())
            f.write(np.array([[waves[n][p] for n in names] for p in range(npts)], dtype='<f8').tobytes())
