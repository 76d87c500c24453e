import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
sys.path.insert(0, os.path.join(ROOT, 'model'))

import model_fit  # noqa: E402
import model_run  # noqa: E402
import pipeline_run  # noqa: E402

CODE = {'10': 1, '01': 0, '00': -1}
UNIT = 349.9e-15


def parameters(**change):
    p = dict(cs_half=UNIT, cf=2 * UNIT, unit_area_um2=231.65, cpi=0.35e-12, gain_mid=1000.0,
             gain_positive=1000.0, gain_negative=1000.0, tau_ns=0.1, threshold_high=0.1,
             threshold_low=-0.1, noise_rms=160e-6, cs_cf=1.0)
    p.update(change)
    return p


class StageModel(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix='stage_model_')
        self.addCleanup(shutil.rmtree, self.folder)

    def run_model(self, p, levels, noise=0, draws=0, seed=1):
        text = model_run.clocked_bench('model_case', model_fit.verilog_parameters(p, noise, draws, seed), 40.0,
                                       levels, '$display("conversion %b%b %.12e", d1, d0, vout)')
        rows = [line.split() for line in model_fit.run_icarus(self.folder, 'model_case', text, model_run.SOURCES)
                if line.startswith('conversion ')]
        self.assertEqual(len(rows), len(levels))
        return [CODE[r[1]] for r in rows], np.array([float(r[2]) for r in rows])

    def test_residue_equation(self):
        code, vout = self.run_model(parameters(), [0.3, -0.05, -0.3])
        self.assertEqual(code, [1, 0, -1])
        k = 2 + 0.35e-12 / (2 * UNIT)
        expected = np.array([0.2, -0.1, -0.2]) / (1 + k / 1000)
        np.testing.assert_allclose(vout, expected, atol=1e-9)

    def test_gain_follows_the_output(self):
        p = parameters(gain_positive=500.0)
        _, vout = self.run_model(p, [0.3, -0.3])
        inverse = lambda v: 1e-3 + 5e-4 * (v / 0.4) + 5e-4 * (v / 0.4) ** 2
        k = 2 + 0.35e-12 / (2 * UNIT)
        for ideal, got in zip((0.2, -0.2), vout):
            v = ideal
            for _ in range(5):
                v = ideal / (1 + k * inverse(v))
            self.assertAlmostEqual(got, v, delta=2e-8)

    def test_single_pole_settling(self):
        _, vout = self.run_model(parameters(tau_ns=5.0, gain_mid=1e9, gain_positive=1e9, gain_negative=1e9), [0.3])
        # the output is updated every 0.1 ns, so the read instant may see the previous step
        self.assertGreater(vout[0], 0.2 * (1 - math.exp(-19.1 / 5.0)) - 1e-9)
        self.assertLess(vout[0], 0.2 * (1 - math.exp(-19.2 / 5.0)) + 1e-9)

    def test_thresholds(self):
        p = parameters(threshold_high=0.1045, threshold_low=-0.0955)
        code, _ = self.run_model(p, [0.1044, 0.1046, -0.0954, -0.0956])
        self.assertEqual(code, [0, 1, 0, -1])

    def test_draws(self):
        levels = [0.3, -0.05, -0.3]
        _, exact = self.run_model(parameters(), levels)
        _, drawn = self.run_model(parameters(), levels, draws=1, seed=5)
        _, again = self.run_model(parameters(), levels, draws=1, seed=5)
        _, other = self.run_model(parameters(), levels, draws=1, seed=6)
        np.testing.assert_array_equal(drawn, again)
        self.assertTrue(np.all(np.abs(drawn - exact) > 1e-9))
        self.assertTrue(np.all(np.abs(drawn - exact) < 5e-3 * 0.4))
        self.assertFalse(np.array_equal(drawn, other))

    def test_noise(self):
        _, vout = self.run_model(parameters(gain_mid=1e9, gain_positive=1e9, gain_negative=1e9),
                                 [0.05] * 3000, noise=1, seed=3)
        self.assertAlmostEqual(np.std(vout) / (2 * 160e-6), 1.0, delta=0.08)
        self.assertAlmostEqual(np.mean(vout), 0.1, delta=30e-6)


class Pipeline(unittest.TestCase):
    def test_ideal_stages_give_the_ideal_code(self):
        self.check_ideal('')

    def test_threshold_offsets_within_the_redundancy(self):
        self.check_ideal(', .OFFSET_MAX(0.09), .OFFSET_SEED(4)')

    def check_ideal(self, more):
        folder = tempfile.mkdtemp(prefix='pipeline_')
        self.addCleanup(shutil.rmtree, folder)
        big = 1e12
        p = parameters(gain_mid=big, gain_positive=big, gain_negative=big, cpi=0.0, tau_ns=0.05)
        text = pipeline_run.pipeline_bench(p, 40.0, 64, 13, 512).replace('.NOISE_ON(1), .DRAWS_ON(1)',
                                                                         '.NOISE_ON(0), .DRAWS_ON(0)' + more)
        codes = {}
        for line in model_fit.run_icarus(folder, 'pipeline_case', text, pipeline_run.SOURCES):
            tok = line.split()
            if len(tok) == 3 and tok[0] == 'code':
                codes[int(tok[1])] = int(tok[2])
        lag = pipeline_run.latency()
        got = np.array([codes[pipeline_run.LEAD + n + lag] for n in range(64 + 512)])
        amplitude = 0.4 * 10 ** (pipeline_run.AMPLITUDE_DBFS / 20)
        vin = np.concatenate((amplitude * np.sin(2 * np.pi * 13 * np.arange(64) / 64 + 0.3),
                              -0.41 + 0.82 * np.arange(512) / 511))
        exact = (vin / 0.4 + 1) * 512
        ideal = np.clip(np.floor(exact), 0, 1023)
        clear = np.abs(exact - np.round(exact)) > 1e-3
        np.testing.assert_array_equal(got[clear], ideal[clear])


if __name__ == '__main__':
    unittest.main()
