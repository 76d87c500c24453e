import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'layout'))

import add_isolbox  # noqa: E402

CASES = os.path.join(ROOT, 'tests', 'cases', 'add_isolbox')


def lines(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read().splitlines()


class AddIsolbox(unittest.TestCase):
    def test_one_box_a_boot_gate_before_ends(self):
        out, count = add_isolbox.add(lines('extracted.spice'), lines('switches.spice'))
        self.assertEqual(count, 4)
        boxes = [l for l in out if 'isolbox' in l]
        self.assertEqual(boxes[0], 'XI8_0 xsw_xgp_gc vddd vss isolbox w=7.6u l=4.8u')
        self.assertEqual(boxes[3], 'XI8_3 xsw_xbsn_xg_gc vddd vss isolbox w=7.6u l=4.8u')
        self.assertEqual(out[-1], '.ends')
        self.assertEqual(out.index(boxes[-1]), len(out) - 2)

    def test_missing_net_fails(self):
        with self.assertRaises(ValueError):
            add_isolbox.add(lines('one_missing.spice'), lines('switches.spice'))

    def test_schematic_without_isolbox_fails(self):
        with self.assertRaises(ValueError):
            add_isolbox.add(lines('extracted.spice'), lines('no_isolbox.spice'))

    def test_not_an_extraction_fails(self):
        with self.assertRaises(ValueError):
            add_isolbox.add(lines('switches.spice'), lines('switches.spice'))


if __name__ == '__main__':
    unittest.main()
