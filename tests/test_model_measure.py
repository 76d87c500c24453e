import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
sys.path.insert(0, os.path.join(ROOT, 'model'))

import model_measure  # noqa: E402


class Agreement(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(-0.3, 0.3, 64)
        self.code = np.where(self.t > 0.1, 1, np.where(self.t < -0.1, -1, 0))

    def test_known_difference(self):
        m = self.t + 20e-6
        m[10] = self.t[10] - 0.15e-3
        worst, index, mismatches = model_measure.agreement(m, self.code, self.t, self.code)
        self.assertAlmostEqual(worst, 0.15e-3, delta=1e-12)
        self.assertEqual(index, 10)
        self.assertEqual(mismatches, 0)

    def test_worst_in_both_orders(self):
        m = self.t.copy()
        m[3], m[60] = self.t[3] + 0.1e-3, self.t[60] - 0.2e-3
        self.assertEqual(model_measure.agreement(m, self.code, self.t, self.code)[:2][1], 60)
        m[3], m[60] = self.t[3] + 0.2e-3, self.t[60] - 0.1e-3
        worst, index, _ = model_measure.agreement(m, self.code, self.t, self.code)
        self.assertEqual(index, 3)
        self.assertAlmostEqual(worst, 0.2e-3, delta=1e-12)

    def test_code_mismatch_counted(self):
        code = self.code.copy()
        code[5] = 0
        code[40] = 1
        self.assertEqual(model_measure.agreement(self.t, code, self.t, self.code)[2], 2)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(ValueError):
            model_measure.agreement(self.t[:-1], self.code[:-1], self.t, self.code)

    def test_not_finite_fails(self):
        m = self.t.copy()
        m[7] = np.nan
        with self.assertRaises(ValueError):
            model_measure.agreement(m, self.code, self.t, self.code)

    def test_illegal_code_fails(self):
        code = self.code.copy()
        code[0] = 2
        with self.assertRaises(ValueError):
            model_measure.agreement(self.t, code, self.t, self.code)

    def test_nearest_distance(self):
        levels = [-0.4 + k * 0.8 / 63 for k in range(64)]
        self.assertAlmostEqual(model_measure.nearest_distance(levels, 0.09975), 4.512e-3, delta=1e-6)
        self.assertAlmostEqual(model_measure.nearest_distance(levels, -0.09975), 4.512e-3, delta=1e-6)
        with self.assertRaises(ValueError):
            model_measure.nearest_distance([], 0.1)


class Spectrum(unittest.TestCase):
    N, M = 1024, 101

    def tone(self, bin_, amplitude):
        k = np.arange(self.N)
        return amplitude * np.sin(2 * np.pi * bin_ * k / self.N + 0.3)

    def test_one_spur(self):
        y = self.tone(self.M, 1.0) + self.tone(3 * self.M % self.N, 1e-3)
        sndr, sfdr, enob = model_measure.spectrum(y, self.M)
        self.assertAlmostEqual(sndr, 60.0, places=6)
        self.assertAlmostEqual(sfdr, 60.0, places=6)
        self.assertAlmostEqual(enob, (60.0 - 1.76) / 6.02, places=6)

    def test_two_spurs_either_order(self):
        a = self.tone(self.M, 1.0) + self.tone(200, 1e-3) + self.tone(400, math.sqrt(0.1) * 1e-3)
        b = self.tone(self.M, 1.0) + self.tone(200, math.sqrt(0.1) * 1e-3) + self.tone(400, 1e-3)
        for y in (a, b):
            sndr, sfdr, _ = model_measure.spectrum(y, self.M)
            self.assertAlmostEqual(sfdr, 60.0, places=6)
            self.assertAlmostEqual(sndr, -10 * math.log10(1.1e-6), places=6)

    def test_ideal_ten_bit_quantizer(self):
        y = np.floor(self.tone(self.M, 511.5) + 512)
        sndr, _, enob = model_measure.spectrum(y, self.M)
        self.assertAlmostEqual(sndr, 61.96, delta=0.5)
        self.assertAlmostEqual(enob, 10.0, delta=0.1)

    def test_non_coherent_fails(self):
        with self.assertRaises(ValueError):
            model_measure.spectrum(self.tone(self.M, 1.0), 128)

    def test_garbled_fails(self):
        y = self.tone(self.M, 1.0) + self.tone(5, 1e-3)
        y[17] = np.nan
        with self.assertRaises(ValueError):
            model_measure.spectrum(y, self.M)

    def test_too_short_fails(self):
        with self.assertRaises(ValueError):
            model_measure.spectrum([0.0, 1.0, 0.0, -1.0], 1)



class SpectrumDbfs(unittest.TestCase):
    def test_half_scale_sine_and_its_spur(self):
        n, cycles = 1024, 101
        t = np.arange(n)
        y = 256 * np.sin(2 * math.pi * cycles * t / n) + 0.512 * np.sin(2 * math.pi * 3 * cycles * t / n)
        power = model_measure.spectrum_dbfs(y, 512)
        self.assertEqual(len(power), n // 2 + 1)
        self.assertAlmostEqual(power[cycles], -6.0206, places=3)
        self.assertAlmostEqual(power[3 * cycles], -60.0, places=3)
        self.assertLess(np.max(np.delete(power, [cycles, 3 * cycles])), -200)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            model_measure.spectrum_dbfs([0.0] * 20 + [float('nan')], 512)
        with self.assertRaises(ValueError):
            model_measure.spectrum_dbfs(np.ones(64), 0)

class Linearity(unittest.TestCase):
    def codes(self, hits):
        return np.repeat(np.arange(len(hits)), hits)

    def uniform(self, per_code=8):
        hits = np.full(1024, per_code)
        hits[0] = hits[-1] = 3 * per_code
        return hits

    def test_ideal(self):
        dnl, inl, mean, _, _ = model_measure.linearity(self.codes(self.uniform()))
        self.assertAlmostEqual(dnl, 0.0, places=12)
        self.assertAlmostEqual(inl, 0.0, places=12)
        self.assertEqual(mean, 8.0)

    def test_wide_then_missing(self):
        hits = self.uniform()
        hits[500], hits[501] = 16, 0
        dnl, inl, _, dnl_codes, inl_codes = model_measure.linearity(self.codes(hits))
        self.assertAlmostEqual(dnl, 1.0, places=12)
        self.assertAlmostEqual(inl, 1.0, places=12)
        self.assertAlmostEqual(dnl_codes[499], 1.0, places=12)
        self.assertAlmostEqual(dnl_codes[500], -1.0, places=12)
        self.assertAlmostEqual(inl_codes[500], 1.0, places=12)

    def test_missing_then_wide(self):
        hits = self.uniform()
        hits[500], hits[501] = 0, 16
        _, inl, _, dnl_codes, inl_codes = model_measure.linearity(self.codes(hits))
        self.assertAlmostEqual(dnl_codes[499], -1.0, places=12)
        self.assertAlmostEqual(inl_codes[500], -1.0, places=12)
        self.assertAlmostEqual(inl, 1.0, places=12)

    def test_bow(self):
        hits = self.uniform(10)
        hits[1:512] = 11
        hits[512:1023] = 9
        dnl, inl, _, _, _ = model_measure.linearity(self.codes(hits))
        self.assertAlmostEqual(dnl, 0.1, places=12)
        self.assertAlmostEqual(inl, 51.05, delta=0.06)

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            model_measure.linearity(np.append(self.codes(self.uniform()), 1024))

    def test_not_integer_fails(self):
        with self.assertRaises(ValueError):
            model_measure.linearity(self.codes(self.uniform()) + 0.5)

    def test_too_few_fails(self):
        with self.assertRaises(ValueError):
            model_measure.linearity(np.arange(1024))

    def test_missing_end_code(self):
        hits = self.uniform()
        hits[1], hits[2] = 0, 16
        dnl, _, mean, dnl_codes, _ = model_measure.linearity(self.codes(hits))
        self.assertEqual(mean, 8.0)
        self.assertAlmostEqual(dnl_codes[0], -1.0, places=12)
        self.assertAlmostEqual(dnl, 1.0, places=12)

    def test_no_hits_between_the_ends_fails(self):
        with self.assertRaises(ValueError):
            model_measure.linearity(np.concatenate((np.zeros(3000, int), np.full(3000, 1023))))


if __name__ == '__main__':
    unittest.main()
