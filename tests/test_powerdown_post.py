import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
sys.path.insert(0, os.path.join(ROOT, 'tests', 'cases'))

import make_cases  # noqa: E402
import powerdown_post  # noqa: E402

T = 40e-9
K0 = 29


def settled(k):
    return 0.1e-3


class PowerdownRecord(unittest.TestCase):
    def run_case(self, **pd):
        folder = tempfile.mkdtemp(prefix='powerdown_case_')
        self.addCleanup(shutil.rmtree, folder)
        make_cases.startup_case(folder, settled, settled, pd=pd)
        rc, fig, err = make_cases.run_startup_post(folder)
        return rc, fig, err

    def test_standby_sums_the_sources_of_the_worst_case(self):
        rc, fig, _ = self.run_case(standby={0: {'i(vdda)': 0.3, 'i(vddd)': 0.2}, 3: {'i(vrefp)': 1.1}})
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['standby_p1_ua'], 0.5, places=6)
        self.assertAlmostEqual(fig['standby_stopped_low_ua'], 1.1, places=6)
        self.assertAlmostEqual(fig['standby_running_ua'], 0.5, places=6)
        self.assertAlmostEqual(fig['standby_stopped_ua'], 1.1, places=6)
        self.assertAlmostEqual(fig['standby_ua'], 1.1, places=6)

    def test_standby_worst_either_order(self):
        rc, fig, _ = self.run_case(standby={0: {'i(vdda)': 1.4}, 3: {'i(vrefp)': 0.6}})
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['standby_ua'], 1.4, places=6)
        self.assertAlmostEqual(fig['standby_vdda_ua'], 1.4, places=6)
        self.assertAlmostEqual(fig['standby_stopped_ua'], 0.6, places=6)

    def test_outside_the_windows_does_not_count(self):
        # every supply delivers 500 uA outside power-down
        rc, fig, _ = self.run_case()
        self.assertEqual(rc, 0)
        self.assertLess(fig['standby_ua'], 1e-6)

    def test_ibias_pin_printed_apart(self):
        rc, fig, _ = self.run_case(ibias=(10.0, 3.0))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['ibias_pin_ua'], 10.0, places=6)
        self.assertAlmostEqual(fig['ibias_pin_mv'], 3.0, places=6)
        self.assertLess(fig['standby_ua'], 1e-6)

    def test_recovery_worst_case_either_order(self):
        rc, fig, _ = self.run_case(recovery=(0, 8, 0, 5))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['recovery_conversions'], 8)
        self.assertEqual(fig['recovery_p2'], 8)
        self.assertEqual(fig['recovery_stopped_low'], 5)
        rc, fig, _ = self.run_case(recovery=(0, 5, 0, 8))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['recovery_conversions'], 8)
        self.assertEqual(fig['recovery_p2'], 5)

    def test_recovery_too_late_to_show_fails(self):
        rc, _, err = self.run_case(recovery=(0, 0, 0, 9))
        self.assertNotEqual(rc, 0)
        self.assertIn('stopped_low', err)

    def test_short_cases_count_no_recovery(self):
        # the first and third cases run three conversions past their exit, all unsettled here
        rc, fig, _ = self.run_case(recovery=(3, 0, 3, 0))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['recovery_conversions'], 0)

    def test_conflict_and_select_pulses(self):
        start = (K0 + 25) * T
        rc, fig, _ = self.run_case(pulses=(('v(dov)', start, 0.2e-9), ('v(selp1)', start + 5e-9, 0.5e-9),
                                           ('v(ovl)', start + 10e-9, 0.1e-9)))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['pd_dac_conflict_ns'], 0.2, places=3)
        self.assertAlmostEqual(fig['pd_select_p1_ns'], 0.5, places=3)
        self.assertAlmostEqual(fig['pd_phase_overlap_ns'], 0.1, places=3)

    def test_a_conflict_before_the_cases_does_not_count(self):
        rc, fig, _ = self.run_case(pulses=(('v(dov)', (K0 - 3) * T, 0.2e-9),))
        self.assertEqual(rc, 0)
        self.assertEqual(fig['pd_dac_conflict_ns'], 0)

    def test_missing_column_fails(self):
        rc, _, err = self.run_case(drop=('i(vddd)',))
        self.assertNotEqual(rc, 0)
        self.assertIn('i(vddd)', err)

    def test_pd_off_plan_fails(self):
        rc, _, err = self.run_case(late_pd=1)
        self.assertNotEqual(rc, 0)
        self.assertIn('pd does not rise', err)


class Standby(unittest.TestCase):
    def test_clock_counts_what_it_delivers(self):
        # 2 uA delivered for half of each period, 2 uA taken back for the other half
        t = np.arange(0, 401) * 0.25e-9
        i = np.where((t // 5e-9) % 2 == 0, -2e-6, 2e-6)
        cur = {n: np.zeros_like(t) for n in powerdown_post.SUPPLIES + powerdown_post.CLOCKS}
        cur['i(vmp1)'] = -i
        cur['i(vdda)'] = i
        got = powerdown_post.standby(t, cur, 0.0, 80e-9)
        self.assertAlmostEqual(got['i(vmp1)'] * 1e6, 1.0, delta=0.06)
        self.assertLess(abs(got['i(vdda)']) * 1e6, 0.06)

    def test_supply_sign(self):
        t = np.linspace(0, 10e-9, 11)
        cur = {n: np.zeros_like(t) for n in powerdown_post.SUPPLIES + powerdown_post.CLOCKS}
        cur['i(vdda)'] = np.full_like(t, -0.7e-6)
        cur['i(vvcm)'] = np.full_like(t, 0.4e-6)
        got = powerdown_post.standby(t, cur, 1e-9, 9e-9)
        self.assertAlmostEqual(got['i(vdda)'] * 1e6, 0.7, places=9)
        self.assertAlmostEqual(got['i(vvcm)'] * 1e6, 0.4, places=9)

    def test_window_outside_the_record_fails(self):
        t = np.linspace(0, 10e-9, 11)
        with self.assertRaises(SystemExit):
            powerdown_post.window_mean(t, np.zeros_like(t), 5e-9, 12e-9)


if __name__ == '__main__':
    unittest.main()
