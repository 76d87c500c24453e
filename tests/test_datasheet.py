import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, 'tests', 'cases', 'datasheet')
sys.path.insert(0, os.path.join(ROOT, 'doc'))

import datasheet  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class Values(unittest.TestCase):
    def test_known_rows_read_back_exactly(self):
        rows = datasheet.read_values(case('values_known.csv'))
        self.assertEqual(len(rows), 3)
        self.assertEqual(rows[1]['row'], 'residue_error')
        self.assertEqual(rows[1]['where'], 'slow fclk=25000000.0')
        self.assertEqual(rows[1]['value'], 0.0900131)
        self.assertEqual(rows[2]['value'], 23.75)

    def test_where_names_the_run_folder(self):
        self.assertEqual(datasheet.folder_of('fast fclk=25000000.0 sample 6'),
                         'fast_fclk_25000000.0_sample_6')
        corner, conditions, sample = datasheet.parse_where('slow_cold temp=85 sample 3',
                                                           ['slow', 'slow_cold'])
        self.assertEqual((corner, conditions, sample), ('slow_cold', {'temp': '85'}, 3))

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.ReadError):
            datasheet.read_values(case('values_garbled.csv'))

    def test_missing_file_is_missing(self):
        with self.assertRaises(datasheet.Missing):
            datasheet.read_values(case('no_such_values.csv'))


class Printed(unittest.TestCase):
    def test_known_figures(self):
        found = datasheet.read_printed(case('run_known.log'))
        self.assertEqual(found['gain_db'], 87.8847)
        self.assertEqual(found['beta'], 0.446057)
        self.assertNotIn('g0', found)
        self.assertNotIn('Stack', found)

    def test_unset_figure_fails(self):
        with self.assertRaises(datasheet.ReadError):
            datasheet.read_printed(case('run_garbled.log'), ['gain_db', 'beta'])

    def test_absent_figure_fails(self):
        with self.assertRaises(datasheet.ReadError):
            datasheet.read_printed(case('run_known.log'), ['gain_db', 'pm_deg'])

    def test_view_from_cells(self):
        view = datasheet.read_cells_view(case('runs/stage/spec/ota_gain/typical'))
        self.assertEqual(view, 'ota_core extracted, switches schematic')
        view = datasheet.read_cells_view(case('view_all_extracted'))
        self.assertEqual(view, 'ota_core, mdac, comparators extracted, kit cells schematic')


class Conversions(unittest.TestCase):
    def test_known_conversions(self):
        c = datasheet.read_conversions(case('conversions_known.csv'))
        self.assertEqual(list(c['tag']), ['W', 'P', 'B'])
        self.assertEqual(c['err_mv'][1], 0.088)
        self.assertEqual(c['err_mv'][2], -0.0951)
        self.assertEqual(c['vs_v'][2], 0.4)
        self.assertEqual(c['d'][1], -1)

    def test_short_line_fails(self):
        with self.assertRaises(datasheet.ReadError):
            datasheet.read_conversions(case('conversions_garbled.csv'))


class Responses(unittest.TestCase):
    def test_known_response(self):
        frequency, magnitude, phase = datasheet.read_response(case('response_known.txt'))
        self.assertEqual(frequency[1], 1e8)
        self.assertEqual(magnitude[0], 87.884744)
        self.assertEqual(phase[1], -103.90318385)

    def test_three_fields_fail(self):
        with self.assertRaises(datasheet.ReadError):
            datasheet.read_response(case('response_garbled.txt'))

    def test_missing_response(self):
        with self.assertRaises(datasheet.Missing):
            datasheet.read_response(case('no_such_response.txt'))


class Pipeline(unittest.TestCase):
    def test_known_spectrum(self):
        s = datasheet.read_spectrum(case('spectrum_known.txt'))
        self.assertEqual(int(np.argmax(s['power_dbfs'])), 3)
        self.assertEqual(s['frequency_hz'][3], 3 * 25e6 / 16)

    def test_known_record_linearity(self):
        data, hits = datasheet.read_record_linearity(case('record_known.txt'))
        self.assertEqual(hits, 250)
        self.assertEqual(list(data['code'][:2]), [1, 2])
        self.assertEqual(data['dnl_lsb'][4], 0.25)
        self.assertEqual(data['inl_lsb'][4], 0.0)
        self.assertEqual(data['inl_lsb'][5], 0.25)

    def test_bad_records_fail(self):
        for name in ('record_skipped_code.txt', 'record_no_hits.txt'):
            with self.assertRaises(datasheet.ReadError, msg=name):
                datasheet.read_record_linearity(case(name))
        with self.assertRaises(datasheet.Missing):
            datasheet.read_record_linearity(case('no_such_record.txt'))


class Worst(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        at_most = {'max': 50, 'unit': 'mV'}
        at_least = {'min': 60, 'unit': 'deg'}
        for entries in ([({}, 1, 9.25), ({}, 2, 23.75)], [({}, 1, 23.75), ({}, 2, 9.25)]):
            self.assertEqual(datasheet.Sheet.cell(entries, at_most), '23.75 (worst of 2)')
            self.assertEqual(datasheet.Sheet.cell(entries, at_least), '9.25 (worst of 2)')

    def test_conditions_listed_unless_fixed(self):
        spec = {'max': 200, 'at': {'temp': [27, 85]}}
        entries = [({'temp': '27'}, None, 158.455), ({'temp': '85'}, None, 174.17)]
        self.assertEqual(datasheet.Sheet.cell(entries, spec), '158.5 (27 C), 174.2 (85 C)')
        spec = {'max': 0.39, 'at': {'fclk': 25e6}}
        self.assertEqual(datasheet.Sheet.cell([({'fclk': '25000000.0'}, None, 0.0758733)],
                                              spec), '0.07587')


class Whole(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.sheet = os.path.join(self.folder, 'datasheet.md')
        shutil.copy(case('datasheet.md'), self.sheet)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_main(self, *extra, runs=None):
        err = io.StringIO()
        with redirect_stderr(err):
            status = datasheet.main(['--runs', runs or case('runs'), '--run', 'test run',
                                     '--config', case('config.toml'),
                                     '--datasheet', self.sheet] + list(extra))
        return status, err.getvalue()

    def test_absent_pipeline_fails_and_is_named(self):
        status, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn('stage/spec/pipeline', err)
        with open(self.sheet) as f:
            self.assertIn('old text', f.read())

    def test_allowed_missing_writes_the_section(self):
        status, err = self.run_main('--allow-missing')
        self.assertEqual(status, 0)
        with open(self.sheet) as f:
            text = f.read()
        self.assertNotIn('old text', text)
        self.assertIn('| ota_dc_gain (ota_gain: gain_db) | >= 76 dB | 87.88 | 84.87 | '
                      'ota_core extracted, switches schematic | met |', text)
        self.assertIn('- results table, row pipeline_sndr: missing stage/spec/pipeline', text)
        self.assertIn('| Item | ota_core |', text)
        self.assertIn('| ota_dc_gain, slow | 84.87 dB |', text)
        self.assertIn('- table of the drawn mdac: missing tests/cases/datasheet/runs/mdac/report.json', text)
        self.assertIn('test run', text)
        self.assertTrue(text.startswith('# Datasheet case'))
        self.assertTrue(text.rstrip().endswith('Text after.'))

    def test_garbled_figure_fails_even_when_missing_is_allowed(self):
        runs = os.path.join(self.folder, 'runs')
        shutil.copytree(case('runs'), runs)
        log = os.path.join(runs, 'stage', 'spec', 'ota_gain', 'slow', 'run.log')
        with open(log) as f:
            text = f.read()
        with open(log, 'w') as f:
            f.write(text.replace('cpi_ff = 161.305', 'cpi_ff = 161.3o5'))
        status, err = self.run_main('--allow-missing', runs=runs)
        self.assertEqual(status, 1)
        self.assertIn('cpi_ff', err)
        with open(self.sheet) as f:
            self.assertIn('old text', f.read())


if __name__ == '__main__':
    unittest.main()
