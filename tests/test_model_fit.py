import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
sys.path.insert(0, os.path.join(ROOT, 'model'))
CASES = os.path.join(ROOT, 'tests', 'cases', 'model')

import model_fit  # noqa: E402

UNIT_TYP = 1.5e-15 * 15.22 ** 2 + 40e-18 * 4 * 15.22      # 349.91 fF
UNIT_WCS = 1.1 * 1.5e-15 * 15.22 ** 2 + 40e-18 * 4 * 15.22


def blocks(**change):
    found = {
        'ota_gain': dict(gain_db=80.0, gain_pos_db=74.0, gain_neg_db=78.0, cpi_ff=160.0, beta=0.5, ugf_mhz=200.0),
        'ota_loop': dict(pm_deg=75.0, ugf_mhz=100.0),
        'comparator': dict(th_hi_mv=104.5, th_lo_mv=-97.25, bracket_high_mv=0.5, bracket_low_mv=0.25),
        'noise': dict(input_noise_uv=160.0, noise_amp_uv=140.0, noise_ktc_uv=77.0, temp_c=27.0),
    }
    for key, value in change.items():
        bench, name = key.split('__')
        if value is None:
            del found[bench][name]
        else:
            found[bench][name] = value
    return found


def header_lines(name='header.spice'):
    with open(os.path.join(CASES, name)) as f:
        return f.read().splitlines()


def stage_lines(name='stage_caps.spice'):
    with open(os.path.join(CASES, name)) as f:
        return f.read().splitlines()


class Fit(unittest.TestCase):
    def drawn(self):
        return model_fit.drawn_capacitors(stage_lines(), header_lines())

    def test_known_parameters(self):
        p = model_fit.fit(blocks(), self.drawn())
        self.assertAlmostEqual(p['gain_mid'], 1e4, places=6)
        self.assertAlmostEqual(p['gain_positive'], 10 ** (74 / 20), places=6)
        self.assertAlmostEqual(p['gain_negative'], 10 ** (78 / 20), places=6)
        self.assertAlmostEqual(p['cpi'], 160e-15, delta=1e-20)
        self.assertAlmostEqual(p['tau_ns'], 1.5915494, places=6)
        self.assertAlmostEqual(p['tau_check_ns'], 1.5915494, places=6)
        self.assertAlmostEqual(p['threshold_high'], 0.1045, places=9)
        self.assertAlmostEqual(p['threshold_low'], -0.09725, places=9)
        self.assertAlmostEqual(p['threshold_fit_error_mv'], 0.25, places=9)
        self.assertAlmostEqual(p['noise_rms'], 160e-6, places=12)
        self.assertAlmostEqual(p['cs_half'], UNIT_TYP, delta=1e-19)
        self.assertAlmostEqual(p['cf'], 2 * UNIT_TYP, delta=1e-19)
        self.assertAlmostEqual(p['cs_cf'], 1.0, places=12)
        self.assertAlmostEqual(p['unit_area_um2'], 15.22 ** 2, places=6)

    def test_resolution_is_the_wider_bracket_either_way(self):
        a = model_fit.fit(blocks(comparator__bracket_high_mv=0.125, comparator__bracket_low_mv=0.5), self.drawn())
        b = model_fit.fit(blocks(comparator__bracket_high_mv=0.5, comparator__bracket_low_mv=0.125), self.drawn())
        self.assertEqual(a['threshold_fit_error_mv'], 0.25)
        self.assertEqual(b['threshold_fit_error_mv'], 0.25)

    def test_corner_capacitance(self):
        drawn = model_fit.drawn_capacitors(stage_lines(), header_lines('header_wcs.spice'))
        self.assertAlmostEqual(drawn['cs_a_p'][0], UNIT_WCS, delta=1e-19)
        self.assertAlmostEqual(drawn['cf_n'][0], 2 * UNIT_WCS, delta=1e-19)
        self.assertAlmostEqual(drawn['cf_n'][1], 2 * 15.22 ** 2, places=6)

    def test_missing_figure_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit(blocks(ota_loop__ugf_mhz=None), self.drawn())

    def test_thresholds_in_wrong_order_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit(blocks(comparator__th_hi_mv=-100.0, comparator__th_lo_mv=100.0), self.drawn())

    def test_coarse_threshold_search_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit(blocks(comparator__bracket_high_mv=1.0), self.drawn())

    def test_missing_feedback_capacitor_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.drawn_capacitors(stage_lines('stage_caps_no_cf.spice'), header_lines())


class Log(unittest.TestCase):
    GOOD = 'Circuit: x\ngain_db = 87.88\ng0                  =  8.788e+01\ncpi_ff = 161.3\n'

    def test_figures(self):
        found = model_fit.check(self.GOOD, needed=('gain_db', 'cpi_ff'))
        self.assertEqual(found['gain_db'], 87.88)
        self.assertEqual(found['g0'], 87.88)

    def test_last_value_counts(self):
        self.assertEqual(model_fit.check('a = 1\na = -2.5e-3\n', needed=('a',))['a'], -2.5e-3)

    def test_garbled_number_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.check('gain_db = 8x.8\ncpi_ff = 1\n', needed=('gain_db', 'cpi_ff'))

    def test_error_line_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.check(self.GOOD + 'Error: no such vector xdut.x\n', needed=('gain_db',))

    def test_exit_code_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.check(self.GOOD, rc=1, needed=('gain_db',))

    def test_missing_marker_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.check(self.GOOD, marker='stage deck done')


class Rewrite(unittest.TestCase):
    def rewritten(self, header):
        return model_fit.rewrite(os.path.join(CASES, 'block_deck.sp'), os.path.join(CASES, header),
                                 os.path.join(CASES, 'netlist.spice'), ['echo "extra"']).split('\n')

    def test_leaf_dropped_levels_spliced(self):
        lines = self.rewritten('header.spice')
        self.assertEqual(lines[0], '* block deck of the rewrite test')
        self.assertFalse(any('switches.spice' in ln for ln in lines))
        self.assertTrue(any(ln.startswith('.subckt next_stage') for ln in lines))
        self.assertFalse(any(ln.lower().startswith('.lib') for ln in lines))
        self.assertFalse(any('vdd=1.2' in ln for ln in lines))
        self.assertIn('.param fclk=25e6', lines)
        self.assertEqual(lines.index('echo "extra"') + 1, lines.index('.endc'))

    def test_cut_leaves_the_tail_out(self):
        lines = model_fit.rewrite(os.path.join(CASES, 'block_deck.sp'), os.path.join(CASES, 'header.spice'),
                                  os.path.join(CASES, 'netlist.spice'), ['echo "extra"'], cut='* ---- tail').split('\n')
        self.assertIn('echo "done"', lines)
        self.assertNotIn('echo "tail"', lines)
        self.assertEqual(lines.index('echo "extra"') + 1, lines.index('.endc'))

    def test_missing_cut_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.rewrite(os.path.join(CASES, 'block_deck.sp'), os.path.join(CASES, 'header.spice'),
                              os.path.join(CASES, 'netlist.spice'), cut='* ---- boost_n loop')

    def test_header_fclk_wins(self):
        lines = self.rewritten('header_wcs.spice')
        self.assertNotIn('.param fclk=25e6', lines)

    def test_missing_include_fails(self):
        path = os.path.join(CASES, 'block_deck_missing.sp')
        with self.assertRaises(model_fit.FitError):
            model_fit.rewrite(path, os.path.join(CASES, 'header.spice'), os.path.join(CASES, 'netlist.spice'))



class FlatReferences(unittest.TestCase):
    def test_names_below_an_extracted_leaf_are_flattened(self):
        lines = model_fit.rewrite(os.path.join(CASES, 'flat_deck.sp'), os.path.join(CASES, 'header.spice'),
                                  os.path.join(CASES, 'netlist_extracted.spice')).split('\n')
        self.assertIn('lh hx xdut.xh_dmy 1e15', lines)
        self.assertIn('meas tran th find v(xdut.xh_dmy) at=1n', lines)
        self.assertIn('meas tran tc find v(xtop.xcmp.xl_x1_q) at=1n', lines)
        self.assertIn('meas tran to find v(xtop.xota.xmain.tail) at=1n', lines)
        self.assertIn('meas tran tn find v(xcore.xmain.tail) at=1n', lines)
        self.assertIn('* v(xdut.xh.dmy) in a comment stays', lines)

    def test_schematic_netlist_leaves_names(self):
        lines = model_fit.rewrite(os.path.join(CASES, 'flat_deck.sp'), os.path.join(CASES, 'header.spice'),
                                  os.path.join(CASES, 'netlist.spice')).split('\n')
        self.assertIn('lh hx xdut.xh.dmy 1e15', lines)


class FinerSearch(unittest.TestCase):
    def test_committed_deck(self):
        with open(os.path.join(ROOT, 'benches', 'comparator.sp')) as f:
            deck = f.read()
        finer = model_fit.finer_search(deck)
        self.assertIn('\nrepeat 8\n', finer)
        self.assertNotIn('\nrepeat 7\n', finer)
        self.assertEqual(len(finer), len(deck))

    def test_no_loop_or_two(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.finer_search('tran 10p 1u\n')
        with self.assertRaises(model_fit.FitError):
            model_fit.finer_search('repeat 7\nend\nrepeat 7\nend\n')


if __name__ == '__main__':
    unittest.main()
