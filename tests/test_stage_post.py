import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
sys.path.insert(0, os.path.join(ROOT, 'tests', 'cases'))

import make_cases  # noqa: E402
import stage_post  # noqa: E402


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    p = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'stage_post.py')],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    fig = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(' = ')
        fig[name] = float(value)
    return p.returncode, fig


def tone(n, cycles, amp, phase=0.3):
    return amp * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


class SineFigures(unittest.TestCase):
    def test_one_spur_sets_both(self):
        y = tone(32, 13, 0.4) + tone(32, 39, 0.4e-3, 1.1)
        sndr, sfdr = stage_post.sine_figures(y, 13)
        self.assertAlmostEqual(sfdr, 60.0, places=6)
        self.assertAlmostEqual(sndr, 60.0, places=6)

    def test_spurs_add_in_power_for_sndr_and_largest_sets_sfdr(self):
        y = tone(32, 13, 0.4) + tone(32, 39, 0.4e-3, 1.1) + tone(32, 65, 0.4 * 10 ** -3.5, 0.2)
        sndr, sfdr = stage_post.sine_figures(y, 13)
        self.assertAlmostEqual(sfdr, 60.0, places=6)
        self.assertAlmostEqual(sndr, -10 * math.log10(1e-6 + 1e-7), places=6)

    def test_unequal_spurs_either_order(self):
        a = tone(32, 13, 0.4) + tone(32, 6, 0.4e-3) + tone(32, 7, 0.4e-4)
        b = tone(32, 13, 0.4) + tone(32, 6, 0.4e-4) + tone(32, 7, 0.4e-3)
        for y in (a, b):
            self.assertAlmostEqual(stage_post.sine_figures(y, 13)[1], 60.0, places=6)

    def test_dc_is_left_out(self):
        y = tone(32, 13, 0.4) + 0.1 + tone(32, 7, 0.4e-3)
        self.assertAlmostEqual(stage_post.sine_figures(y, 13)[1], 60.0, places=6)

    def test_nyquist_bin_counts_once(self):
        y = tone(32, 13, 0.4) + 0.4e-3 * np.cos(np.pi * np.arange(32))
        self.assertAlmostEqual(stage_post.sine_figures(y, 13)[1], 60.0 - 10 * math.log10(2), places=6)

    def test_not_coherent_fails(self):
        with self.assertRaises(SystemExit):
            stage_post.sine_figures(tone(32, 12, 0.4), 12)

    def test_garbled_fails(self):
        y = tone(32, 13, 0.4)
        y[5] = np.nan
        with self.assertRaises(SystemExit):
            stage_post.sine_figures(y, 13)

    def test_spur_above_signal_fails(self):
        with self.assertRaises(SystemExit):
            stage_post.sine_figures(tone(32, 13, 0.1) + tone(32, 7, 0.2), 13)


class RegionWorst(unittest.TestCase):
    def test_each_region_its_own_worst(self):
        err = np.array([1e-4, -3e-4, 2e-4, 0.5e-4, -1e-4, 9e-4])
        code = np.array([-1, -1, 0, 0, 1, 1])
        scored = np.array([True, True, True, True, True, False])
        self.assertEqual(stage_post.region_worst(err, code, scored), {-1: 3e-4, 0: 2e-4, 1: 1e-4})

    def test_either_order(self):
        code = np.array([-1, 0, 1, -1, 0, 1])
        scored = np.ones(6, bool)
        a = stage_post.region_worst(np.array([1e-4, 2e-4, 3e-4, 4e-4, 5e-4, 6e-4]), code, scored)
        b = stage_post.region_worst(np.array([4e-4, 5e-4, 6e-4, 1e-4, 2e-4, 3e-4]), code, scored)
        self.assertEqual(a, b)
        self.assertEqual(a[1], 6e-4)

    def test_empty_region_fails(self):
        with self.assertRaises(SystemExit):
            stage_post.region_worst(np.zeros(3), np.array([-1, 0, 0]), np.ones(3, bool))


class SelectChecks(unittest.TestCase):
    def test_known_conflict_and_overlap(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0]) * 1e-9
        nsel = np.array([1, 1, 1, 2, 1, 0], dtype=float)
        dov = np.array([0, 1, 0, 0, 0, 0], dtype=float)
        fig = stage_post.select_checks(t, nsel, dov)
        self.assertEqual(fig['sel_max_high'], 2)
        self.assertAlmostEqual(fig['sel_overlap_ns'], 2.0)
        self.assertAlmostEqual(fig['dac_conflict_ns'], 2.0)
        fig = stage_post.select_checks(t, nsel, np.zeros(6))
        self.assertEqual(fig['dac_conflict_ns'], 0.0)

    def test_unequal_records_fail(self):
        with self.assertRaises(SystemExit):
            stage_post.select_checks(np.arange(4.0), np.zeros(4), np.zeros(3))


class StageRecord(unittest.TestCase):
    def case(self, **kw):
        folder = tempfile.mkdtemp(prefix='stage_case_')
        self.addCleanup(shutil.rmtree, folder)
        plan = make_cases.stage_case(folder, **kw)
        return folder, plan

    def index(self, plan, tag, code):
        return [i for i, (v, t) in enumerate(plan) if t == tag and make_cases.code_of(v) == code]

    def test_planted_errors_per_region(self):
        folder, plan = self.case()
        errors = {self.index(plan, 'B', -1)[0]: 0.10e-3, self.index(plan, 'B', 0)[1]: -0.25e-3,
                  self.index(plan, 'B', 1)[0]: 0.05e-3}
        make_cases.stage_case(folder, errors=errors)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['residue_err_m1_mv'], 0.10, places=4)
        self.assertAlmostEqual(fig['residue_err_0_mv'], 0.25, places=4)
        self.assertAlmostEqual(fig['residue_err_p1_mv'], 0.05, places=4)
        self.assertAlmostEqual(fig['residue_error_mv'], 0.25, places=4)
        self.assertAlmostEqual(fig['cs_cf_drawn'], 1.0, places=6)

    def test_worst_region_swapped(self):
        folder, plan = self.case()
        errors = {self.index(plan, 'B', -1)[0]: -0.30e-3, self.index(plan, 'B', 0)[0]: 0.05e-3,
                  self.index(plan, 'B', 1)[1]: 0.12e-3}
        make_cases.stage_case(folder, errors=errors)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['residue_error_mv'], 0.30, places=4)
        self.assertAlmostEqual(fig['residue_err_m1_mv'], 0.30, places=4)

    def test_full_scale_levels_are_scored(self):
        folder, plan = self.case()
        first, second = plan.index((-0.4, 'B')), plan.index((0.4, 'B'))
        self.assertEqual(second, first + 1)
        for a, b in ((0.33e-3, -0.12e-3), (-0.12e-3, 0.33e-3)):
            make_cases.stage_case(folder, errors={first: a, second: b})
            rc, fig = run_post(folder)
            self.assertEqual(rc, 0)
            self.assertAlmostEqual(fig['residue_error_mv'], 0.33, places=4)
            self.assertAlmostEqual(fig['residue_err_m1_mv'], abs(a) * 1e3, places=4)
            self.assertAlmostEqual(fig['residue_err_p1_mv'], abs(b) * 1e3, places=4)

    def test_levels_swapped_fail(self):
        for levels in ((0.08, -0.24, -0.08, 0.24, -0.4, 0.4), (-0.24, 0.08, -0.08, -0.4, 0.24, 0.4)):
            folder, _ = self.case(levels=levels)
            rc, fig = run_post(folder)
            self.assertNotEqual(rc, 0)
            self.assertEqual(fig, {})

    def test_no_full_scale_ending_fails(self):
        folder, _ = self.case(levels=(-0.24, 0.08, -0.4, 0.4, -0.08, 0.24))
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        folder, _ = self.case(levels=(0.24, -0.08, 0.08, -0.24, 0.4, -0.4))
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)

    def test_missing_level_fails(self):
        folder, _ = self.case(levels=(-0.4, 0.4, -0.24, 0.08, -0.08, 0.2))
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_plain_ramp_deck_fails(self):
        folder, _ = self.case(far=0)
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_input_from_the_source_not_the_pins(self):
        folder, plan = self.case(pin_kick=3e-3)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['residue_error_mv'], 0.0, places=4)

    def test_warm_up_is_not_scored(self):
        folder, plan = self.case()
        make_cases.stage_case(folder, errors={0: 5e-3, 1: 4e-3})
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertLess(fig['residue_error_mv'], 1e-6)

    def test_sine_from_the_reconstructed_output(self):
        folder, _ = self.case()
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['sine_sfdr_db'], 60.0, places=3)
        self.assertAlmostEqual(fig['sine_sndr_db'], -10 * math.log10(1e-6 + 1e-7), places=3)
        self.assertGreater(fig['sine_input_sndr_db'], 150)

    def test_capacitors_from_the_cells_beside_the_deck(self):
        folder, plan = self.case(caps_beside=True)
        make_cases.stage_case(folder, caps_beside=True, errors={self.index(plan, 'B', 1)[0]: 0.15e-3})
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['cs_cf_drawn'], 1.0, places=6)
        self.assertAlmostEqual(fig['residue_error_mv'], 0.15, places=4)
        os.remove(os.path.join(folder, 'cells.spice'))
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertNotIn('residue_error_mv', fig)

    def test_no_sine_above_its_rate(self):
        folder, plan = self.case(fclk=40e6, sine=False)
        make_cases.stage_case(folder, fclk=40e6, sine=False, errors={self.index(plan, 'B', 0)[0]: 0.2e-3})
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['residue_error_mv'], 0.2, places=4)
        self.assertNotIn('sine_sfdr_db', fig)

    def test_sine_missing_at_its_rate_fails(self):
        folder, _ = self.case(sine=False)
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertNotIn('residue_error_mv', fig)

    def test_power_and_latency(self):
        folder, _ = self.case()
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['power_mw'], 0.8, places=6)
        self.assertAlmostEqual(fig['sel_latency_ns'], 0.55, places=6)
        self.assertAlmostEqual(fig['dac_conflict_ns'], 0.0, places=9)
        self.assertAlmostEqual(fig['cm_error_mv'], 1.0, places=6)
        self.assertEqual(fig['warmup_conversions'], 1)

    def test_missing_wave_fails(self):
        folder, _ = self.case()
        os.remove(os.path.join(folder, 'stage_wave.txt'))
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_missing_column_fails(self):
        folder, _ = self.case(drop='vod')
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_garbled_wave_fails(self):
        folder, _ = self.case()
        path = os.path.join(folder, 'stage_wave.txt')
        with open(path) as f:
            lines = f.read().splitlines()
        lines[40] = lines[40].replace('e', 'x', 3)
        with open(path, 'w') as f:
            f.write('\n'.join(lines) + '\n')
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_short_record_fails(self):
        folder, _ = self.case()
        path = os.path.join(folder, 'stage_wave.txt')
        with open(path) as f:
            lines = f.read().splitlines()
        with open(path, 'w') as f:
            f.write('\n'.join(lines[:-60]) + '\n')
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})


class ReferencePins(unittest.TestCase):
    def case(self, **reference):
        folder = tempfile.mkdtemp(prefix='stage_ref_case_')
        self.addCleanup(shutil.rmtree, folder)
        base = dict(vrefd=0.4, dc_p=17e-6, dc_n=-17e-6)
        base.update(reference)
        plan = make_cases.stage_case(folder, sine=False, fclk=40e6, reference=base)
        return folder, plan

    def scored(self, plan, code):
        return [i for i, (v, t) in enumerate(plan) if t == 'B' and make_cases.code_of(v) == code]

    def test_residue_against_the_pins(self):
        # a steady 2 mV drop at the pins, the output made with it: no error
        folder, _ = self.case(vrefd=0.398, vref_out=0.398)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['vref_pins_v'], 0.398, places=9)
        self.assertLess(fig['residue_error_mv'], 1e-6)

    def test_reference_error_counts_for_codes_one(self):
        # output made with 0.4 V, pins at 0.399 V: 1 mV at codes -1 and +1, none at code 0
        folder, _ = self.case(vrefd=0.399)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['residue_err_m1_mv'], 1.0, places=4)
        self.assertAlmostEqual(fig['residue_err_p1_mv'], 1.0, places=4)
        self.assertLess(fig['residue_err_0_mv'], 1e-6)

    def test_dip_made_up_by_the_read_instant_is_no_error(self):
        folder, _ = self.case(dip=5e-3)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['vref_pins_v'], 0.4, places=9)
        self.assertLess(fig['vref_pins_mean_v'], 0.4 - 1e-5)
        self.assertLess(fig['residue_error_mv'], 1e-6)

    def test_code_dependent_reference_counts(self):
        # the stage settles to 0.3995 V at code +1 and 0.4 V elsewhere; with the pins' mean taken
        # over the six levels (two at code +1), code +1 reads 1/3 mV low and code -1 1/6 mV high
        for code, other in ((1, -1), (-1, 1)):
            folder, plan = self.case(vrefd_code={code: 0.3995})
            rc, fig = run_post(folder)
            self.assertEqual(rc, 0)
            name = {1: 'residue_err_p1_mv', -1: 'residue_err_m1_mv'}
            self.assertAlmostEqual(fig[name[code]], 1 / 3, places=4)
            self.assertAlmostEqual(fig[name[other]], 1 / 6, places=4)
            self.assertLess(fig['residue_err_0_mv'], 1e-6)

    def test_ladder_current_and_charge_per_code(self):
        _, plan = self.case()
        m1, zero, p1 = self.scored(plan, -1), self.scored(plan, 0), self.scored(plan, 1)
        for a, b in ((0.10e-12, 0.04e-12), (0.04e-12, 0.10e-12)):
            charges = {m1[0]: (a, -0.02e-12), m1[1]: (b, -0.03e-12), zero[0]: (0.07e-12, -0.07e-12),
                       zero[1]: (0.05e-12, -0.06e-12), p1[0]: (0.01e-12, -b), p1[1]: (0.02e-12, -a)}
            folder, _ = self.case(charges=charges)
            rc, fig = run_post(folder)
            self.assertEqual(rc, 0)
            self.assertAlmostEqual(fig['ref_dc_p_ua'], 17.0, places=6)
            self.assertAlmostEqual(fig['ref_dc_n_ua'], -17.0, places=6)
            self.assertAlmostEqual(fig['ref_charge_p_m1_min_pc'], 0.04, places=6)
            self.assertAlmostEqual(fig['ref_charge_p_m1_max_pc'], 0.10, places=6)
            self.assertAlmostEqual(fig['ref_charge_p_0_min_pc'], 0.05, places=6)
            self.assertAlmostEqual(fig['ref_charge_p_0_max_pc'], 0.07, places=6)
            self.assertAlmostEqual(fig['ref_charge_p_p1_max_pc'], 0.02, places=6)
            self.assertAlmostEqual(fig['ref_charge_n_p1_min_pc'], -0.10, places=6)
            self.assertAlmostEqual(fig['ref_charge_n_p1_max_pc'], -0.04, places=6)
            self.assertAlmostEqual(fig['ref_charge_n_m1_min_pc'], -0.03, places=6)

    def test_no_reference_figures_with_ideal_sources(self):
        folder = tempfile.mkdtemp(prefix='stage_ref_case_')
        self.addCleanup(shutil.rmtree, folder)
        make_cases.stage_case(folder, sine=False, fclk=40e6)
        rc, fig = run_post(folder)
        self.assertEqual(rc, 0)
        self.assertNotIn('vref_pins_v', fig)
        self.assertNotIn('ref_dc_p_ua', fig)

    def test_missing_pin_column_fails(self):
        folder, _ = self.case()
        path = os.path.join(folder, 'stage_wave.txt')
        rows = np.loadtxt(path, skiprows=1)
        with open(path) as f:
            names = f.readline().split()
        keep = [i for i, n in enumerate(names) if n != 'irefn']
        make_cases.write_table(path, [names[i] for i in keep], rows[:, keep])
        rc, fig = run_post(folder)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_record_ending_before_the_last_idle_instant_fails(self):
        t = np.linspace(0, 10e-9 * 40, 400)
        with self.assertRaises(SystemExit):
            stage_post.reference_load(t, np.full(400, 17e-6), 25e6, 2, 8)

    def test_unequal_current_record_fails(self):
        t = np.linspace(0, 40e-9 * 12, 400)
        with self.assertRaises(SystemExit):
            stage_post.reference_load(t, np.full(399, 17e-6), 25e6, 2, 8)


class CommittedDeck(unittest.TestCase):
    def levels(self, deck='stage.sp'):
        """The ramp level each scored conversion of a committed stage deck samples, from its PWL."""
        with open(os.path.join(ROOT, 'benches', deck)) as f:
            text = f.read()
        par = stage_post.deck_params(text.splitlines())
        nw, nb = int(par['seq_nw']), int(par['seq_nb'])
        moves = {int(n): float(v) for n, v in
                 re.findall(r'\{\((\d+)-0\.25\)\*tc\} \S+ \{\(\d+-0\.25\)\*tc\+1n\} (\S+)', text)}
        level, out = 0.0, []
        for n in range(nw + nb):
            level = moves.get(n, level)
            out.append(level)
        return np.array(out[nw:])

    def test_ramp_in_far_order(self):
        levels = self.levels()
        self.assertEqual(len(levels), 64)
        stage_post.ramp_checks(levels)

    def test_reference_deck_ramp_in_far_order(self):
        levels = self.levels('stage_reference.sp')
        self.assertEqual(len(levels), 32)
        stage_post.ramp_checks(levels)

    def test_swapped_pair_caught(self):
        levels = self.levels()
        levels[[10, 11]] = levels[[11, 10]]
        with self.assertRaises(SystemExit):
            stage_post.ramp_checks(levels)


if __name__ == '__main__':
    unittest.main()
