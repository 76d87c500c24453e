import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
sys.path.insert(0, os.path.join(ROOT, 'model'))
sys.path.insert(0, os.path.join(ROOT, 'tests', 'cases', 'model'))

import make_waves  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402

LEVELS = [0.0, -0.3, 0.05, 0.3]
RESIDUES = [0.0, -0.2003, 0.1001, 0.1998]
CODES = [0, -1, 0, 1]


class TransistorRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix='model_wave_')
        self.addCleanup(shutil.rmtree, self.folder)

    def read(self, count=4):
        return model_run.transistor_record(self.folder, 25e6, 1.2, count)

    def test_known_record(self):
        make_waves.stage_wave(self.folder, LEVELS, RESIDUES, CODES)
        vs, vod, code = self.read()
        np.testing.assert_allclose(vs, LEVELS, atol=1e-9)
        np.testing.assert_allclose(vod, RESIDUES, atol=1e-9)
        np.testing.assert_array_equal(code, CODES)

    def test_transient_too_short_fails(self):
        make_waves.stage_wave(self.folder, LEVELS[:3], RESIDUES[:3], CODES[:3])
        with self.assertRaises(model_fit.FitError):
            self.read()

    def test_garbled_fails(self):
        make_waves.stage_wave(self.folder, LEVELS, RESIDUES, CODES, garble=3)
        with self.assertRaises(model_fit.FitError):
            self.read()

    def test_code_eleven_fails(self):
        make_waves.stage_wave(self.folder, LEVELS, RESIDUES, CODES, bits={2: (1.2, 1.2)})
        with self.assertRaises(model_fit.FitError):
            self.read()

    def test_code_between_levels_fails(self):
        make_waves.stage_wave(self.folder, LEVELS, RESIDUES, CODES, bits={1: (0.6, 0.0)})
        with self.assertRaises(model_fit.FitError):
            self.read()

    def test_missing_file_fails(self):
        with self.assertRaises(model_fit.FitError):
            self.read()


if __name__ == '__main__':
    unittest.main()
