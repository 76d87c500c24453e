import os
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
import switches_post  # noqa: E402

# node waveforms of make_cases.SWITCHES_NET, four instants
WAVES = {
    'time': [0.0, 1e-9, 2e-9, 3e-9],
    'na': [0.75, 0.75, 0.75, 0.35],
    'ng': [0.0, 2.0, 1.0, 0.0],
    'nb': [0.75, 0.75, 0.75, 0.35],
    'npw': [0.0, 0.0, 0.0, 0.0],
    'vddd': [1.2, 1.2, 1.2, 1.2],
    'xdut.g2': [0.0, 0.0, 0.0, 0.0],
    'xdut.xk.wl': [1.2, 1.9, 1.2, 1.2],
    'xdut.xk.gc': [0.5, 0.5, 0.5, 0.5],
    'big': [5.0, 5.0, 5.0, 5.0],
}
# by hand: Ms gate-source 2.0 - 0.75; keeper NMOS drain-source 1.9 - 0.5; keeper PMOS
# drain-bulk 1.9 - 0; gate-bulk while off: keeper PMOS (|Vsg| 0.45) 1.9 - 0.75 and Ms at
# 2 ns (Vgs 0.25) 1.0; cap 1.9 - 0.75; the bench NMOS outside `switches` is left out
EXPECT = {'gate_vmax_v': 1.25, 'ds_vmax_v': 1.4, 'junction_vmax_v': 1.9,
          'gate_bulk_off_vmax_v': 1.15, 'cap_vmax_v': 1.15, 'gate_bulk_on_vmax_v': 2.0,
          'well_vmax_v': 1.9, 'terminal_vmax_v': 1.9}


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    p = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'switches_post.py')],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    fig = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(' = ')
        fig[name] = float(value)
    return p.returncode, fig


class SwitchesRecord(unittest.TestCase):
    def folder(self):
        f = tempfile.mkdtemp(prefix='switches_case_')
        self.addCleanup(shutil.rmtree, f)
        return f

    def test_known_pairs_ascii(self):
        f = self.folder()
        make_cases.switches_case(f, WAVES)
        rc, fig = run_post(f)
        self.assertEqual(rc, 0)
        for k, v in EXPECT.items():
            self.assertAlmostEqual(fig[k], v, places=6, msg=k)

    def test_known_pairs_binary(self):
        f = self.folder()
        make_cases.switches_case(f, WAVES, fmt='binary')
        rc, fig = run_post(f)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['terminal_vmax_v'], 1.9, places=6)
        self.assertAlmostEqual(fig['gate_bulk_off_vmax_v'], 1.15, places=6)

    def test_gate_bulk_while_on_is_not_held(self):
        waves = dict(WAVES, **{'xdut.xk.wl': [1.2, 1.2, 1.2, 1.2]})
        f = self.folder()
        make_cases.switches_case(f, waves)
        rc, fig = run_post(f)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig['gate_bulk_on_vmax_v'], 2.0, places=6)
        self.assertAlmostEqual(fig['terminal_vmax_v'], 1.25, places=6)

    def test_missing_net_fails(self):
        waves = dict(WAVES)
        del waves['xdut.xk.gc']
        f = self.folder()
        make_cases.switches_case(f, waves)
        rc, fig = run_post(f)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_missing_raw_fails(self):
        f = self.folder()
        make_cases.switches_case(f, WAVES)
        os.remove(os.path.join(f, 'switches.raw'))
        rc, fig = run_post(f)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})

    def test_short_raw_fails(self):
        f = self.folder()
        make_cases.switches_case(f, WAVES, fmt='binary')
        path = os.path.join(f, 'switches.raw')
        with open(path, 'rb') as fh:
            blob = fh.read()
        with open(path, 'wb') as fh:
            fh.write(blob[:-16])
        rc, fig = run_post(f)
        self.assertNotEqual(rc, 0)
        self.assertEqual(fig, {})


class Stress(unittest.TestCase):
    def test_largest_of_two_devices_either_order(self):
        col = {'time': 0, 'a': 1, 'b': 2, 'c': 3}
        data = np.array([[0.0, 1.4, 0.0, 1.2], [1.0, 1.4, 0.0, 1.2]])
        one = ('x1', 'n', ['b', 'a', 'b', 'b'])      # gate-source 1.4
        two = ('x2', 'n', ['b', 'c', 'b', 'b'])      # gate-source 1.2
        for devs in ([one, two], [two, one]):
            fig = switches_post.stress(devs, col, data)
            self.assertAlmostEqual(fig['gate_vmax_v'][0], 1.4)
            self.assertTrue(fig['gate_vmax_v'][1].startswith('x1'))

    def test_pmos_on_is_judged_from_the_higher_terminal(self):
        col = {'time': 0, 'd': 1, 'g': 2, 's': 3, 'w': 4}
        # |Vgs| 0.6 from the source side: on, so its 1.7 V gate-to-well is not held
        data = np.array([[0.0, 0.5, 0.6, 1.2, 2.3]])
        fig = switches_post.stress([('m', 'p', ['d', 'g', 's', 'w'])], col, data)
        self.assertAlmostEqual(fig['gate_bulk_off_vmax_v'][0], 0.0)
        self.assertAlmostEqual(fig['gate_bulk_on_vmax_v'][0], 1.7)


if __name__ == '__main__':
    unittest.main()
