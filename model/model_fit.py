#!/usr/bin/env python3
"""Fit of the stage model from one corner's block decks, shared by the model and pipeline benches."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import stage_post  # noqa: E402
from corner_deck import DeckError, check, figures, finish, rewrite, start  # noqa: E402

BLOCKS = ('ota_gain', 'ota_loop', 'comparator', 'noise')
NEEDED = {
    'ota_gain': ('gain_db', 'gain_pos_db', 'gain_neg_db', 'cpi_ff', 'beta', 'ugf_mhz'),
    'ota_loop': ('pm_deg', 'ugf_mhz'),
    'comparator': ('th_hi_mv', 'th_lo_mv', 'bracket_high_mv', 'bracket_low_mv'),
    'noise': ('input_noise_uv', 'noise_amp_uv', 'noise_ktc_uv', 'temp_c'),
}
RESOLUTION_MV = 0.5


# a deck, a run or a fit that gives no figure
FitError = DeckError


# The Monte-Carlo search stops at 0.8 mV; the model's nominal thresholds take one step more.
SEARCH_STEPS = 8


def finer_search(deck, steps=SEARCH_STEPS):
    """The comparator deck with its binary search run for the given number of steps."""
    found = re.findall(r'(?m)^repeat \d+$', deck)
    if len(found) != 1:
        raise FitError('the comparator deck has %d search loops, not one' % len(found))
    return re.sub(r'(?m)^repeat \d+$', 'repeat %d' % steps, deck)


COMPARATOR_EXTRA = [
    'let bracket_high = 1000*($hih - $loh)',
    'let bracket_low = 1000*($hil - $lol)',
    'echo "bracket_high_mv = $&bracket_high"',
    'echo "bracket_low_mv = $&bracket_low"',
]


# The model has one pole and no booster, so the fit runs the main loop's part of ota_loop and
# leaves the booster loops' margins to that bench.
LOOP_CUT = '* boost_n loop'
LOOP_EXTRA = ['echo "pm_deg = $pm_deg"', 'echo "ugf_mhz = $ugf_mhz"']


def run_blocks(folder, header, netlist):
    """Runs the four block decks one after the other; returns {bench: figures}."""
    found = {}
    for bench in BLOCKS:
        extra = {'comparator': COMPARATOR_EXTRA, 'ota_loop': LOOP_EXTRA}.get(bench, ())
        cut = LOOP_CUT if bench == 'ota_loop' else None
        deck = rewrite(os.path.join(ROOT, 'benches', bench + '.sp'), header, netlist, extra, cut)
        if bench == 'comparator':
            deck = finer_search(deck)
        process, log = start(deck, folder, 'block_' + bench)
        found[bench] = finish(process, log, NEEDED[bench])
    return found


def drawn_capacitors(lines, header_lines):
    """Cs halves and Cf of each side of `.subckt mdac` with the corner's area and edge terms:
    {name: (farads, area in um2)}."""
    carea, cjsw, _ = stage_post.kit_cap_coeffs(header_lines)
    try:
        caps = stage_post.stage_capacitors(lines, carea, cjsw)
    except ValueError as e:
        raise FitError(str(e))
    names = {'cs_a_p': ('xp', 'bsap'), 'cs_b_p': ('xp', 'bsbp'), 'cf_p': ('xp', 'bfp'),
             'cs_a_n': ('xn', 'bsan'), 'cs_b_n': ('xn', 'bsbn'), 'cf_n': ('xn', 'bfn')}
    drawn = {}
    for name, key in names.items():
        if key not in caps:
            raise FitError('no cap_cmim from %s to %s in the mdac netlist' % key)
        drawn[name] = caps[key]
    return drawn


def fit(found, drawn):
    """Model parameters from the block figures and the drawn capacitors."""
    for bench in BLOCKS:
        missing = [n for n in NEEDED[bench] if n not in found.get(bench, {})]
        if missing:
            raise FitError('%s gave no %s' % (bench, ', '.join(missing)))
    gain, loop, comparator, noise = (found[b] for b in BLOCKS)
    halves = [drawn[n] for n in ('cs_a_p', 'cs_b_p', 'cs_a_n', 'cs_b_n')]
    feedback = [drawn[n] for n in ('cf_p', 'cf_n')]
    if len({round(a, 6) for _, a in halves}) != 1 or len({round(a, 6) for _, a in feedback}) != 1:
        raise FitError('the Cs halves or the Cf of the two sides differ in drawn area')
    if abs(feedback[0][1] - 2 * halves[0][1]) > 1e-6 * halves[0][1]:
        raise FitError('Cf is not two Cs halves in area; the model draws Cf as two units')
    if min(gain['gain_db'], gain['gain_pos_db'], gain['gain_neg_db']) <= 0:
        raise FitError('open-loop gain at or under 0 dB')
    if gain['cpi_ff'] < 0 or loop['ugf_mhz'] <= 0:
        raise FitError('negative input capacitance or no loop crossover')
    if comparator['th_hi_mv'] <= comparator['th_lo_mv']:
        raise FitError('comparator thresholds in the wrong order')
    resolution = max(comparator['bracket_high_mv'], comparator['bracket_low_mv'])
    if not 0 < resolution <= RESOLUTION_MV + 1e-9:
        raise FitError('thresholds resolved to %.3g mV, not %.1f mV' % (resolution, RESOLUTION_MV))
    if noise['input_noise_uv'] <= 0:
        raise FitError('no input-referred noise')
    p = {
        'gain_mid': 10 ** (gain['gain_db'] / 20),
        'gain_positive': 10 ** (gain['gain_pos_db'] / 20),
        'gain_negative': 10 ** (gain['gain_neg_db'] / 20),
        'cpi': gain['cpi_ff'] * 1e-15,
        'tau_ns': 1e3 / (2 * math.pi * loop['ugf_mhz']),
        'threshold_high': comparator['th_hi_mv'] * 1e-3,
        'threshold_low': comparator['th_lo_mv'] * 1e-3,
        'threshold_fit_error_mv': resolution / 2,
        'noise_rms': noise['input_noise_uv'] * 1e-6,
        'cs_half': sum(c for c, _ in halves) / 4,
        'cf': sum(c for c, _ in feedback) / 2,
        'unit_area_um2': halves[0][1],
    }
    p['cs_cf'] = 2 * p['cs_half'] / p['cf']
    # cross-check of tau: open-loop unity-gain frequency times the drawn feedback factor
    p['tau_check_ns'] = 1e3 / (2 * math.pi * gain['ugf_mhz'] * gain['beta'])
    return p


def printed(p, found):
    """The fitted parameters as `name = number` lines, with the block figure each came from."""
    g, lp, c, nz = (found[b] for b in BLOCKS)
    rows = [
        ('fit_gain_db', 20 * math.log10(p['gain_mid'])), ('ota_gain_gain_db', g['gain_db']),
        ('fit_gain_pos_db', 20 * math.log10(p['gain_positive'])), ('fit_gain_neg_db', 20 * math.log10(p['gain_negative'])),
        ('fit_cpi_ff', p['cpi'] * 1e15), ('fit_tau_ns', p['tau_ns']), ('loop_ugf_mhz', lp['ugf_mhz']),
        ('loop_pm_deg', lp['pm_deg']), ('tau_check_ns', p['tau_check_ns']), ('ota_gain_beta', g['beta']),
        ('fit_threshold_high_mv', p['threshold_high'] * 1e3), ('fit_threshold_low_mv', p['threshold_low'] * 1e3),
        ('threshold_fit_error_mv', p['threshold_fit_error_mv']),
        ('fit_noise_input_uv', p['noise_rms'] * 1e6), ('noise_temp_c', nz['temp_c']),
        ('fit_cs_half_ff', p['cs_half'] * 1e15), ('fit_cf_ff', p['cf'] * 1e15), ('fit_cs_cf', p['cs_cf']),
        ('fit_unit_area_um2', p['unit_area_um2']),
    ]
    return ['%s = %.6g' % row for row in rows]


def corner_fit(folder, header, netlist):
    """Runs the block decks and fits: (parameters, block figures). The capacitors are the
    mdac's in the corner's netlist, its extraction where it is drawn."""
    with open(header) as f:
        header_lines = f.read().splitlines()
    drawn = drawn_capacitors(stage_post.read_deck(netlist), header_lines)
    found = run_blocks(folder, header, netlist)
    return fit(found, drawn), found


def verilog_parameters(p, noise_on, draws_on, seed):
    """The stage_model (and pipeline) parameter list for the fitted values."""
    return ('.CS_HALF(%.9e), .CF(%.9e), .UNIT_AREA_UM2(%.6f), .CPI(%.9e), .GAIN_MID(%.6f), '
            '.GAIN_POSITIVE(%.6f), .GAIN_NEGATIVE(%.6f), .TAU_NS(%.6f), .THRESHOLD_HIGH(%.6f), '
            '.THRESHOLD_LOW(%.6f), .NOISE_RMS(%.9e), .NOISE_ON(%d), .DRAWS_ON(%d), .SEED(%d)'
            % (p['cs_half'], p['cf'], p['unit_area_um2'], p['cpi'], p['gain_mid'], p['gain_positive'],
               p['gain_negative'], p['tau_ns'], p['threshold_high'], p['threshold_low'],
               p['noise_rms'], noise_on, draws_on, seed))


def run_icarus(folder, name, bench_text, sources, marker='bench done'):
    """Compiles a bench with the project's sources and runs it; its output lines."""
    folder = os.path.abspath(folder)
    path = os.path.join(folder, name + '.sv')
    with open(path, 'w') as f:
        f.write(bench_text)
    binary = os.path.join(folder, name + '.vvp')
    log = os.path.join(folder, name + '.log')
    with open(log, 'w') as f:
        rc = subprocess.run(['iverilog', '-g2012', '-o', binary, path] + [os.path.join(ROOT, s) for s in sources],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise FitError('iverilog failed on %s (see %s)' % (path, log))
    done = subprocess.run(['vvp', '-n', binary], cwd=folder, capture_output=True, text=True)
    with open(log, 'a') as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or marker not in done.stdout:
        raise FitError('vvp failed on %s (exit %d, see %s)' % (binary, done.returncode, log))
    return done.stdout.splitlines()
