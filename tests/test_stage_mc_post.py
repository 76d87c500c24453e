import os
import subprocess
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, 'benches'))
import stage_mc_post as post  # noqa: E402

CASES = os.path.join(HERE, 'cases')


def case(name):
    return os.path.join(CASES, 'stage_mc_' + name)


def run_post(name):
    env = dict(os.environ, SIGNOFF_DIR=case(name))
    return subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'stage_mc_post.py')],
                          env=env, capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    def test_fit_residual_per_region(self):
        fig = post.figures(case('known'))
        self.assertAlmostEqual(fig['fit_residual_m1_mv'], 0.1, places=6)
        self.assertAlmostEqual(fig['fit_residual_0_mv'], 0.3, places=6)
        self.assertAlmostEqual(fig['fit_residual_p1_mv'], 0.2, places=6)
        self.assertAlmostEqual(fig['residue_error_fit_mv'], 0.3, places=6)

    def test_fitted_lines(self):
        fig = post.figures(case('known'))
        self.assertAlmostEqual(fig['line_offset_m1_mv'], 3.0, places=5)
        self.assertAlmostEqual(fig['line_offset_0_mv'], -2.0, places=5)
        self.assertAlmostEqual(fig['line_slope_p1_pct'], 0.3, places=5)
        self.assertEqual(fig['levels_0'], 5)

    def test_cm_error_at_read_instant(self):
        self.assertAlmostEqual(post.figures(case('known'))['cm_error_mv'], 2.5, places=6)

    def test_line_alone_leaves_nothing(self):
        vs = np.array([-0.3, -0.25, -0.2, -0.15, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3])
        code = np.array([-1] * 4 + [0] * 4 + [1] * 4)
        err = 0.004 - 0.01 * vs
        fits = post.region_fits(vs, err, code)
        for c in (-1, 0, 1):
            self.assertLess(fits[c][3], 1e-12)
            self.assertAlmostEqual(fits[c][2], -0.01, places=9)

    def test_residue_error_sign(self):
        # output 1 mV above the ideal 2*0.3 - 0.4 = 0.2 V at D = +1
        e = post.residue_error(np.array([0.3]), np.array([0.201]), np.array([1]), 1.0)
        self.assertAlmostEqual(e[0], 1e-3, places=12)
        e = post.residue_error(np.array([-0.3]), np.array([-0.201]), np.array([-1]), 1.0)
        self.assertAlmostEqual(e[0], -1e-3, places=12)


class WorstPick(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(post.worst({-1: 0.1, 0: 0.3}), (0, 0.3))
        self.assertEqual(post.worst({-1: 0.3, 0: 0.1}), (-1, 0.3))

    def test_each_region_can_be_worst(self):
        self.assertAlmostEqual(post.figures(case('worst_p1'))['residue_error_fit_mv'], 0.25, places=6)
        self.assertAlmostEqual(post.figures(case('worst_m1'))['residue_error_fit_mv'], 0.28, places=6)

    def test_empty_fails(self):
        with self.assertRaises(post.PostError):
            post.worst({})


class BadInput(unittest.TestCase):
    def test_swapped_code_fails(self):
        with self.assertRaises(post.PostError):
            post.figures(case('swapped_code'))

    def test_garbled_wave_fails(self):
        r = run_post('garbled')
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn('residue_error_fit_mv', r.stdout)

    def test_missing_wave_fails(self):
        r = run_post('missing_wave')
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, '')

    def test_too_few_levels_fails(self):
        with self.assertRaises(post.PostError):
            post.figures(case('few_levels'))

    def test_known_case_runs(self):
        r = run_post('known')
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn('residue_error_fit_mv = 0.3\n', r.stdout)


if __name__ == '__main__':
    unittest.main()
