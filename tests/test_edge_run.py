import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import edge_run  # noqa: E402
import stage_mc_post  # noqa: E402

FCLK, VDDD = 25e6, 1.2
T = 1 / FCLK


def wave(rises_h, rises_l, count=4):
    """Comparator outputs that rise at the given delays (s) after the p2 pin's rise of each
    conversion (None: stays low), over count conversions."""
    t, h, l = [], [], []
    for n in range(count):
        p2 = n * T + T / 2 + 0.25e-9
        points = sorted({n * T + 1e-12, n * T + T / 2 - 0.6e-9, (n + 1) * T - 1e-12}
                        | {p2 + d + e for d in (rises_h[n], rises_l[n]) if d is not None for e in (-5e-12, 5e-12)})
        for x in points:
            t.append(x)
            h.append(VDDD if rises_h[n] is not None and x > p2 + rises_h[n] and x < (n + 1) * T - 2e-12 else 0.0)
            l.append(VDDD if rises_l[n] is not None and x > p2 + rises_l[n] and x < (n + 1) * T - 2e-12 else 0.0)
    return {'time': np.array(t), 'v(xdut.outh)': np.array(h), 'v(xdut.outl)': np.array(l)}


class Levels(unittest.TestCase):
    def test_levels_step_inward_to_outward(self):
        levels = edge_run.levels_about(-98.0, 101.0)
        self.assertEqual(len(levels), 30)
        self.assertAlmostEqual(levels[0], -0.0955)
        self.assertAlmostEqual(levels[14], -0.099)
        self.assertAlmostEqual(levels[15], 0.0985)
        self.assertAlmostEqual(levels[-1], 0.102)
        self.assertIn(-0.098, [round(v, 7) for v in levels])
        self.assertIn(0.101, [round(v, 7) for v in levels])


class LatestDecision(unittest.TestCase):
    def test_late_rise_is_found(self):
        w = wave([-0.3e-9, 0.6e-9, None, -0.2e-9], [-0.5e-9, -0.5e-9, 0.1e-9, None])
        self.assertAlmostEqual(edge_run.latest_decision(w, FCLK, VDDD, 0, 4), 0.6e-9, delta=2e-12)

    def test_either_output_in_either_order(self):
        a = edge_run.latest_decision(wave([0.2e-9, None], [0.45e-9, None], 2), FCLK, VDDD, 0, 2)
        b = edge_run.latest_decision(wave([0.45e-9, None], [0.2e-9, None], 2), FCLK, VDDD, 0, 2)
        self.assertAlmostEqual(a, 0.45e-9, delta=2e-12)
        self.assertAlmostEqual(b, 0.45e-9, delta=2e-12)

    def test_early_decisions_are_negative(self):
        w = wave([-0.4e-9, -0.3e-9], [None, -0.35e-9], 2)
        self.assertAlmostEqual(edge_run.latest_decision(w, FCLK, VDDD, 0, 2), -0.3e-9, delta=2e-12)

    def test_warm_up_left_out(self):
        w = wave([0.9e-9, -0.3e-9], [None, None], 2)
        self.assertAlmostEqual(edge_run.latest_decision(w, FCLK, VDDD, 1, 1), -0.3e-9, delta=2e-12)

    def test_no_rise_fails(self):
        with self.assertRaises(stage_mc_post.PostError):
            edge_run.latest_decision(wave([None, None], [None, None], 2), FCLK, VDDD, 0, 2)

    def test_missing_column_fails(self):
        w = wave([0.1e-9], [0.1e-9], 1)
        del w['v(xdut.outl)']
        with self.assertRaises(stage_mc_post.PostError):
            edge_run.latest_decision(w, FCLK, VDDD, 0, 1)


if __name__ == '__main__':
    unittest.main()
