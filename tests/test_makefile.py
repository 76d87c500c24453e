"""The Makefile's KLayout runs: each with a TMPDIR of its own under build/tmp, since the kit's
PCell library writes its preprocessed modules there and deletes them once loaded, and two
planted faults' builds run at once (doc/failures.md)."""
import os
import re
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def dry_run(*targets):
    """The recipe lines make would run for the targets, every prerequisite taken as changed."""
    done = subprocess.run(['make', '-n', '-B', '-C', ROOT, *targets], capture_output=True, text=True)
    if done.returncode:
        raise AssertionError('make -n %s failed: %s' % (' '.join(targets), done.stderr))
    return [line for line in done.stdout.splitlines() if 'klayout -zz' in line]


class OwnTmpdir(unittest.TestCase):
    def test_each_run_has_its_own(self):
        lines = dry_run('build/layout/ota_core.gds', 'build/layout/mdac.gds', 'build/lef/ota_core.lef')
        self.assertEqual(len(lines), 3)
        folders = []
        for line in lines:
            found = re.search(r'TMPDIR=(\S+) ', line)
            self.assertIsNotNone(found, line)
            self.assertTrue(found[1].startswith(os.path.join(ROOT, 'build', 'tmp') + os.sep), line)
            folders.append(found[1])
        self.assertEqual(len(set(folders)), 3)


if __name__ == '__main__':
    unittest.main()
