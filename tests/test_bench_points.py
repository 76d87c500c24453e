import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, 'tests', 'cases', 'bench_points')
sys.path.insert(0, os.path.join(ROOT, '.ci'))

import bench_points  # noqa: E402

STAGE = 'stage,stage_mc,startup,stage_edges'


def run(case, budget=10**6, stage_budget=10**6, tops=('stage', 'comparators')):
    out, err = io.StringIO(), io.StringIO()
    argv = [os.path.join(case, top) for top in tops]
    argv += ['--budget', str(budget), '--stage-budget', str(stage_budget), '--stage-benches', STAGE]
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = bench_points.main(argv)
    return rc, out.getvalue(), err.getvalue()


def rows(text):
    table = {}
    for line in text.splitlines():
        words = line.rsplit(None, 3)
        if len(words) == 4 and words[1].isdigit():
            table[words[0].strip()] = (int(words[1]), int(words[2]), float(words[3]))
    return table


class KnownCounts(unittest.TestCase):
    def test_each_bench(self):
        rc, out, err = run(os.path.join(CASES, 'known'))
        self.assertEqual(rc, 0, err)
        table = rows(out)
        # both analyses of a deck's log, nothing from its post's log
        self.assertEqual(table['switches'][:2], (2, 4287 + 5000))
        # a command's two ngspice logs; its own and a stray log count nothing
        self.assertEqual(table['startup'][:2], (1, 50000))
        self.assertEqual(table['logic_bench'][:2], (1, 0))
        self.assertEqual(table['stage [fault cm_loop_open]'][:2], (1, 150000))
        self.assertEqual(table['comparator_time'][:2], (1, 1000))
        self.assertEqual(table['all'][:2], (6, 210287))
        self.assertEqual(table['whole stage'][:2], (2, 200000))

    def test_minutes(self):
        folder = tempfile.mkdtemp(prefix='bench_points_')
        self.addCleanup(shutil.rmtree, folder)
        case = os.path.join(folder, 'known')
        shutil.copytree(os.path.join(CASES, 'known'), case)
        for dirpath, _, files in os.walk(case):
            for name in files:
                os.utime(os.path.join(dirpath, name), (1e9, 1e9))
        run_dir = os.path.join(case, 'stage', 'spec', 'switches', 'typical')
        os.utime(os.path.join(run_dir, 'run.log'), (1e9 + 150, 1e9 + 150))
        rc, out, _ = run(case)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(rows(out)['switches'][2], 2.5)
        self.assertAlmostEqual(rows(out)['all'][2], 2.5)

    def test_budgets(self):
        case = os.path.join(CASES, 'known')
        rc, out, _ = run(case, budget=210287, stage_budget=200000)
        self.assertEqual(rc, 0)
        self.assertIn('all benches 210287 time points, budget 210287: within', out)
        self.assertIn('whole-stage benches 200000 time points, budget 200000: within', out)
        rc, out, _ = run(case, budget=210286, stage_budget=200000)
        self.assertEqual(rc, 2)
        self.assertIn('budget 210286: OVER', out)
        self.assertIn('budget 200000: within', out)
        rc, out, _ = run(case, budget=210287, stage_budget=199999)
        self.assertEqual(rc, 2)
        self.assertIn('budget 210287: within', out)
        self.assertIn('budget 199999: OVER', out)


class BadInputs(unittest.TestCase):
    def fails(self, case, tops, text):
        rc, out, err = run(os.path.join(CASES, case), tops=tops)
        self.assertEqual(rc, 1)
        self.assertIn(text, err)
        return out

    def test_missing_log(self):
        self.assertEqual(self.fails('missing', ('stage',), 'run.log'), '')

    def test_garbled_count(self):
        self.fails('garbled', ('stage',), '42x7')

    def test_log_without_count(self):
        self.fails('unfinished', ('stage',), 'startup_f.log')

    def test_unknown_command(self):
        self.fails('unknown', ('stage',), 'neither ngspice nor signoff run')

    def test_missing_folder(self):
        self.fails('known', ('stage', 'nothing'), 'nothing')

    def test_no_runs(self):
        self.fails('known', ('comparators/cells',), 'no simulation runs')


if __name__ == '__main__':
    unittest.main()
