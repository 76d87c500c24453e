import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'layout'))

import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, 'tests', 'cases', 'merge_fingers', 'core.spice')


def devices(lines):
    out = {}
    for line in lines:
        tok = line.split()
        if tok and tok[0].startswith('X'):
            out[tuple(tok[1:6])] = dict(p.split('=') for p in tok[6:])
    return out


class MergeFingers(unittest.TestCase):
    def merged(self):
        text, count = merge_fingers.merge(open(CASE).read().splitlines())
        return text, count, devices(text)

    def test_fingers_of_one_device_add(self):
        _, count, dev = self.merged()
        self.assertEqual(count, 3)
        pair = dev[('a', 'g', 'vss', 'vss', 'sg13_lv_nmos')]
        self.assertEqual(pair['w'], '4u')
        self.assertEqual(pair['ng'], '2')
        self.assertEqual((pair['ad'], pair['as']), ('2p', '4p'))
        self.assertEqual((pair['pd'], pair['ps']), ('8u', '16u'))

    def test_other_length_and_other_type_stay_apart(self):
        _, _, dev = self.merged()
        self.assertEqual(dev[('b', 'g', 'vss', 'vss', 'sg13_lv_nmos')]['l'], '1u')
        self.assertEqual(dev[('a', 'g', 'vdd', 'vdd', 'sg13_lv_pmos')]['w'], '4u')

    def test_dummy_dropped_and_capacitor_kept(self):
        text, _, dev = self.merged()
        self.assertNotIn(('vss', 'vss', 'vss', 'vss', 'sg13_lv_nmos'), dev)
        self.assertIn('Cw0 a b 1.5e-15', text)

    def test_no_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bad = os.path.join(folder, 'bad.spice')
            open(bad, 'w').write('X0 a g vss vss sg13_lv_nmos w=garbled l=0.5u\n')
            p = subprocess.run([sys.executable, os.path.join(ROOT, 'layout', 'merge_fingers.py'),
                                bad, os.path.join(folder, 'out.spice')], capture_output=True)
            self.assertNotEqual(p.returncode, 0)

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge(['.subckt c a g vss', 'X0 a g vss vss sg13_lv_nmos w=2x l=0.5u'])


if __name__ == '__main__':
    unittest.main()
