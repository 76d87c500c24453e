import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import bench_record  # noqa: E402
import rate_run  # noqa: E402

CASES = os.path.join(ROOT, 'tests', 'cases', 'bench_record')


class Record(unittest.TestCase):
    def record(self, case):
        folder = tempfile.mkdtemp(prefix='bench_record_')
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, 'record.md')
        rc = bench_record.main([os.path.join(CASES, case), 'rates', '--made-by', 'make rates-all',
                                '--out', path])
        if not os.path.exists(path):
            return rc, None
        with open(path) as f:
            return rc, f.read()

    def row(self, text, name):
        for line in text.splitlines():
            cells = [c.strip() for c in line.strip('|').split('|')]
            if cells[0] == name:
                return cells[1:]
        self.fail('no row %s' % name)

    def test_known_figures_points_and_views(self):
        rc, text = self.record('known')
        self.assertEqual(rc, 0)
        self.assertEqual(self.row(text, 'Figure'), ['slow', 'fast'])
        self.assertEqual(self.row(text, 'view'), ['extracted', 'extracted'])
        self.assertEqual(self.row(text, 'extracted leaves'), ['mdac ota_core', 'mdac'])
        self.assertEqual(self.row(text, 'time points'), ['1900', '1500'])
        self.assertEqual(self.row(text, 'residue_error_mv'), ['0.2', '0.1'])
        self.assertEqual(self.row(text, 'energy_spread_pct'), ['6.25', '4.5'])
        self.assertIn('make rates-all', text)
        self.assertIn('| rate row | at most 0.39', text)

    def test_failed_condition_is_recorded_and_fails(self):
        rc, text = self.record('one_failed')
        self.assertEqual(rc, 1)
        self.assertEqual(self.row(text, 'residue_error_mv'), ['failed', '0.1'])

    def test_garbled_count_fails(self):
        rc, text = self.record('garbled_count')
        self.assertEqual(rc, 1)
        self.assertEqual(self.row(text, 'time points'), ['1900', 'unknown'])

    def test_missing_values_fail(self):
        rc, text = self.record('no_values')
        self.assertEqual(rc, 1)
        self.assertIsNone(text)

    def test_missing_bench_fails(self):
        folder = tempfile.mkdtemp(prefix='bench_record_')
        self.addCleanup(shutil.rmtree, folder)
        rc = bench_record.main([os.path.join(CASES, 'known'), 'stage', '--made-by', 'x',
                                '--out', os.path.join(folder, 'record.md')])
        self.assertEqual(rc, 1)

    def test_corner_order(self):
        names = ['fast', 'typical_fclk_25_rref_200.0', 'slow_cold', 'typical_fclk_25_rref_25.0', 'slow']
        self.assertEqual(sorted(names, key=bench_record.condition_key),
                         ['typical_fclk_25_rref_25.0', 'typical_fclk_25_rref_200.0', 'slow', 'slow_cold', 'fast'])


class EnergySpread(unittest.TestCase):
    def test_known_spread_of_the_smallest(self):
        self.assertAlmostEqual(rate_run.energy_spread([25.0, 27.5, 26.0]), 10.0)

    def test_either_order(self):
        self.assertAlmostEqual(rate_run.energy_spread([20.0, 22.0]), 10.0)
        self.assertAlmostEqual(rate_run.energy_spread([22.0, 20.0]), 10.0)

    def test_missing_or_bad_energy_fails(self):
        for values in ([25.0], [], [0.0, 25.0], [-1.0, 25.0]):
            with self.assertRaises(ValueError):
                rate_run.energy_spread(values)


if __name__ == '__main__':
    unittest.main()
