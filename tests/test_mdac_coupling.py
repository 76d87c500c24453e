import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import mdac_coupling  # noqa: E402

CASES = os.path.join(ROOT, 'tests', 'cases', 'mdac_coupling')


def figures_of(name):
    with open(os.path.join(CASES, name)) as f:
        return mdac_coupling.figures(mdac_coupling.read_couplings(f.read().splitlines()))


class MdacCoupling(unittest.TestCase):
    def test_known_couplings(self):
        fig = figures_of('known.spice')
        # own bottom plates and output left out: 0.2 + 0.05 + 0.03 fF on the p side, 0.2 on the n side
        self.assertAlmostEqual(fig['sum_node_wiring_p_ff'], 20.529, places=6)
        self.assertAlmostEqual(fig['sum_node_wiring_n_ff'], 18.546, places=6)
        self.assertAlmostEqual(fig['sum_node_diff_ff'], 1.983, places=6)
        # DAC gates by 1.32 V, a boot-gate net by 2.07 V, the input and the other side's plate by 0.4 V
        self.assertAlmostEqual(fig['coupled_charge_p_ac'], 37.55, places=6)
        self.assertAlmostEqual(fig['coupled_charge_n_ac'], 25.28, places=6)
        self.assertAlmostEqual(fig['clock_diff_ff'], 0.03, places=9)
        # Cs side 0.2 fF on 699.8 fF against Cf side 0.08 fF (bottom plate and output)
        self.assertAlmostEqual(fig['ratio_error_p_pct'], 0.12 / 699.8 * 100, places=9)
        self.assertAlmostEqual(fig['ratio_error_n_pct'], 0.0, places=9)

    def test_worst_side_in_both_orders(self):
        known, swapped = figures_of('known.spice'), figures_of('swapped.spice')
        for name in ('sum_node_wiring_ff', 'coupled_charge_ac', 'ratio_error_pct', 'sum_node_diff_ff',
                     'clock_diff_ff'):
            self.assertAlmostEqual(known[name], swapped[name], places=9, msg=name)
        self.assertAlmostEqual(swapped['coupled_charge_n_ac'], 37.55, places=6)
        self.assertAlmostEqual(known['coupled_charge_ac'], 37.55, places=6)
        self.assertAlmostEqual(known['sum_node_wiring_ff'], 20.529, places=6)

    def test_cf_plate_input_difference(self):
        known, swapped = figures_of('known.spice'), figures_of('swapped.spice')
        # p: vinp 2.05 + 0.03 (output) + 0.02 (boost cap bottom, not gc) against vinn 1.9 + 0.01;
        # n: vinn 2.0 against vinp 2.1
        self.assertAlmostEqual(known['cf_input_diff_p_ff'], 0.19, places=9)
        self.assertAlmostEqual(known['cf_input_diff_n_ff'], -0.1, places=9)
        self.assertAlmostEqual(known['cf_input_diff_ff'], 0.19, places=9)
        self.assertAlmostEqual(swapped['cf_input_diff_n_ff'], 0.19, places=9)
        self.assertAlmostEqual(swapped['cf_input_diff_p_ff'], -0.1, places=9)
        self.assertAlmostEqual(swapped['cf_input_diff_ff'], 0.19, places=9)

    def test_bad_inputs_fail(self):
        for name in ('garbled.spice', 'unknown_net.spice', 'no_capacitors.spice', 'no_mdac.spice',
                     'garbled_plate.spice', 'no_input_plate.spice', 'no_boot_net.spice'):
            with self.assertRaises(mdac_coupling.CouplingError, msg=name):
                figures_of(name)

    def test_command_fails_without_netlist(self):
        run = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'mdac_coupling.py'),
                              os.path.join(CASES, 'missing.spice')], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn('=', run.stdout)

    def test_command_prints_figures(self):
        run = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'mdac_coupling.py'),
                              os.path.join(CASES, 'known.spice')], capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn('coupled_charge_ac = 37.55', run.stdout)


if __name__ == '__main__':
    unittest.main()
