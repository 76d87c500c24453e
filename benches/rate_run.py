#!/usr/bin/env python3
"""The stage over its clock range: the 64-level ramp at 10 MS/s, and the energy a conversion at
10, 25 and 40 MS/s, the last two from short runs on a 16-level ramp.

Every run is a stage deck from benches/stage_deck.py (far order, no sine) judged by
benches/stage_post.py. The 10 MS/s ramp's figures are printed under the stage post's names;
dac_conflict_ns sums the conflict time over the three runs. The 16-level ramp has the 64-level
one's share of each code, and at slow_cold, 10 MS/s, the two gave the same energy a conversion
within 0.002 %, so the 10 MS/s energy is taken from the long run.
"""
import os
import subprocess
import sys

import stage_post
from corner_deck import DeckError, finish, rewrite, start

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAMP_RATE = 10e6
SHORT_RATES = (25e6, 40e6)
ENERGY_LEVELS = 16
ENERGY_WARMUP = 2
SHOWN = ('residue_error_mv', 'residue_err_m1_mv', 'residue_err_0_mv', 'residue_err_p1_mv', 'cm_error_mv',
         'code_errors', 'sel_max_high', 'sel_overlap_ns', 'sel_latency_ns', 'power_mw')


def energy_spread(energies):
    """Spread of the energies, (largest - smallest) in % of the smallest."""
    values = list(energies)
    if len(values) < 2 or min(values) <= 0:
        raise ValueError('energy spread needs two or more positive energies')
    return (max(values) - min(values)) / min(values) * 100


def stage_run(folder, header, netlist, name, fclk, options):
    """One stage deck written, run and judged; its figures."""
    source = os.path.join(folder, name + '_source.sp')
    wave = name + '_wave.txt'
    subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'stage_deck.py'), '--no-sine',
                    '--fclk', '%g' % fclk, '--wave', wave, '--out', source] + options,
                   check=True, stdout=subprocess.DEVNULL)
    deck = rewrite(source, header, netlist)
    process, log = start(deck, folder, name)
    finish(process, log, marker='stage deck done')
    return stage_post.figures(os.path.join(folder, name + '.sp'), os.path.join(folder, wave),
                              os.path.join(folder, name + '_conversions.csv'))


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    try:
        ramp = stage_run(folder, header, netlist, 'ramp_10ms', RAMP_RATE, [])
        energy = {RAMP_RATE: ramp['power_mw'] * 1e-3 / RAMP_RATE}
        conflict = ramp['dac_conflict_ns']
        for fclk in SHORT_RATES:
            short = stage_run(folder, header, netlist, 'energy_%dms' % round(fclk / 1e6), fclk,
                              ['--ramp-levels', str(ENERGY_LEVELS), '--warmup', str(ENERGY_WARMUP)])
            energy[fclk] = short['power_mw'] * 1e-3 / fclk
            conflict += short['dac_conflict_ns']
        spread = energy_spread(energy.values())
    except (DeckError, subprocess.CalledProcessError, KeyError, ValueError) as e:
        print('rate_run: %s' % e, file=sys.stderr)
        return 1
    for name in SHOWN:
        if name in ramp:
            print('%s = %.6g' % (name, ramp[name]))
    if 'warmup_conversions' in ramp:
        print('warmup_conversions = %d' % ramp['warmup_conversions'])
    print('dac_conflict_ns = %.6g' % conflict)
    for fclk in sorted(energy):
        print('energy_%dms_pj = %.6g' % (round(fclk / 1e6), energy[fclk] * 1e12))
    print('energy_spread_pct = %.6g' % spread)
    return 0


if __name__ == '__main__':
    sys.exit(main())
