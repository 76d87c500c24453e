import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'tests', 'cases'))

import make_cases  # noqa: E402


def settles(count, before=2e-3):
    """Planted error: `before` up to conversion `count` after the ramp, 0.1 mV after it."""
    return lambda k: before if k <= count else 0.1e-3


class StartupRecord(unittest.TestCase):
    def run_case(self, errors_f, errors_s, **kw):
        folder = tempfile.mkdtemp(prefix='startup_case_')
        self.addCleanup(shutil.rmtree, folder)
        make_cases.startup_case(folder, errors_f, errors_s, **kw)
        rc, fig, _ = make_cases.run_startup_post(folder)
        return rc, fig, folder

    def test_worse_copy_is_the_figure(self):
        rc, fig, _ = self.run_case(settles(5), settles(9))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_fast_conversions'], 5)
        self.assertEqual(fig['startup_slow_conversions'], 9)
        self.assertEqual(fig['startup_conversions'], 9)
        self.assertAlmostEqual(fig['startup_tail_error_mv'], 0.1, places=6)

    def test_worse_copy_either_order(self):
        rc, fig, _ = self.run_case(settles(11), settles(3))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_conversions'], 11)

    def test_settled_from_the_ramp_end(self):
        rc, fig, _ = self.run_case(settles(0), settles(0))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_conversions'], 0)

    def test_conversions_before_the_ramp_end_do_not_count(self):
        rc, fig, _ = self.run_case(lambda k: 5e-3 if k < 1 else 0.0, settles(2))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_fast_conversions'], 0)

    def test_band_edge(self):
        rc, fig, _ = self.run_case(settles(4, before=0.40e-3), settles(4, before=0.38e-3))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_fast_conversions'], 4)
        self.assertEqual(fig['startup_slow_conversions'], 0)

    def test_a_late_miss_restarts_the_count(self):
        rc, fig, _ = self.run_case(lambda k: 1e-3 if k in (2, 13) else 0.0, settles(1))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_fast_conversions'], 13)

    def test_negative_error_counts(self):
        rc, fig, _ = self.run_case(settles(6, before=-1e-3), settles(2))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['startup_conversions'], 6)

    def test_stuck_output_gives_no_count(self):
        rc, fig, _ = self.run_case(settles(2), settles(2), stuck=(0.6, 0.0, 0.0))
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_stuck_core_at_zero_input_gives_no_count(self):
        # the review's case: Vs = 0, D = 0 and both outputs at one rail read a residue of 0
        rc, fig, _ = self.run_case(settles(2), settles(2), inputs=(0.0,))
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_unsettled_at_the_end_gives_no_count(self):
        rc, fig, _ = self.run_case(settles(2), lambda k: 1e-3 if k > 20 else 0.0)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_missing_wave_fails(self):
        folder = tempfile.mkdtemp(prefix='startup_case_')
        self.addCleanup(shutil.rmtree, folder)
        make_cases.startup_case(folder, settles(2), settles(2))
        os.remove(os.path.join(folder, 'startup_wave_s.txt'))
        env = dict(os.environ, SIGNOFF_DIR=folder)
        p = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'startup_post.py')],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(p.returncode, 0)
        self.assertEqual(p.stdout, '')

    def test_garbled_wave_fails(self):
        rc, fig, folder = self.run_case(settles(2), settles(2))
        path = os.path.join(folder, 'startup_wave_f.txt')
        with open(path) as f:
            lines = f.read().splitlines()
        lines[30] = lines[30] + ' 1.0'
        with open(path, 'w') as f:
            f.write('\n'.join(lines) + '\n')
        env = dict(os.environ, SIGNOFF_DIR=folder)
        p = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'startup_post.py')],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(p.returncode, 0)
        self.assertEqual(p.stdout, '')


if __name__ == '__main__':
    unittest.main()
