"""Transient time points, runs and wall minutes of the simulation runs that signoff left in the
given folders, a row for each bench, against CI's budgets.

A run's folder holds the command line it ran (run.log.cmd for a deck, command.log.cmd for a
command), written at its start. A deck's ngspice log is run.log. A command bench writes its own
decks and logs beside it (NAME.sp and NAME.log); a log there is ngspice's when a deck of its
name stands beside it or it names a circuit. Every ngspice log must print its data rows.
"""
import argparse
import os
import re
import sys

ROWS = re.compile(r'^No\. of Data Rows\s*:\s*(\S*)\s*$', re.M)
CIRCUIT = re.compile(r'^Circuit: ', re.M)


class CountError(Exception):
    pass


def data_rows(path):
    """Data rows summed over every analysis in one ngspice log."""
    try:
        with open(path, errors='replace') as f:
            text = f.read()
    except OSError as e:
        raise CountError('%s: %s' % (path, e.strerror))
    found = ROWS.findall(text)
    if not found:
        raise CountError('%s: no "No. of Data Rows" line' % path)
    total = 0
    for value in found:
        if not value.isdigit():
            raise CountError('%s: unreadable data-row count "%s"' % (path, value))
        total += int(value)
    return total


def wrapper(folder, files):
    """True for a planted fault's sign-off of its patched copy, whose own runs lie below it."""
    if 'run.log.cmd' not in files:
        return False
    with open(os.path.join(folder, 'run.log.cmd'), errors='replace') as f:
        command = f.read()
    if re.search(r'\bngspice\b', command):
        return False
    if re.search(r'\bsignoff run\b', command):
        return True
    raise CountError('%s: run.log.cmd runs neither ngspice nor signoff run' % folder)


def spice_logs(folder, files):
    """The ngspice logs of one run folder."""
    if 'run.log.cmd' in files:
        return [os.path.join(folder, 'run.log')]
    logs = []
    for name in sorted(files):
        if not name.endswith('.log') or name in ('command.log', 'post.log'):
            continue
        path = os.path.join(folder, name)
        if name[:-4] + '.sp' in files:
            logs.append(path)
            continue
        with open(path, errors='replace') as f:
            if CIRCUIT.search(f.read()):
                logs.append(path)
    return logs


def bench_of(top, folder):
    """Bench name from .../spec/BENCH/CONDITION, with the planted fault whose copy ran it."""
    parts = os.path.relpath(folder, top).split(os.sep)
    if 'spec' not in parts[:-1]:
        return os.path.relpath(folder, top), ''
    k = len(parts) - 1 - parts[::-1].index('spec')
    fault = parts[parts.index('faults') + 1] if 'faults' in parts[:k] else ''
    return parts[k + 1], fault


def collect(tops):
    """{(bench, fault): [runs, points, seconds]} over every run folder under tops."""
    table = {}
    for top in tops:
        if not os.path.isdir(top):
            raise CountError('%s: no such folder' % top)
        for folder, _, files in os.walk(top):
            if 'run.log.cmd' not in files and 'command.log.cmd' not in files:
                continue
            if wrapper(folder, files):
                continue
            points = sum(data_rows(path) for path in spice_logs(folder, files))
            times = [os.lstat(os.path.join(folder, f)).st_mtime for f in files]
            row = table.setdefault(bench_of(top, folder), [0, 0, 0.0])
            row[0] += 1
            row[1] += points
            row[2] += max(times) - min(times)
    if not table:
        raise CountError('no simulation runs under %s' % ' '.join(tops))
    return table


def report(table, budget, stage_budget, stage_benches):
    lines = ['%-36s %6s %10s %8s' % ('bench', 'runs', 'points', 'minutes')]
    for (bench, fault), (runs, points, seconds) in sorted(table.items()):
        name = bench + (' [fault %s]' % fault if fault else '')
        lines.append('%-36s %6d %10d %8.1f' % (name, runs, points, seconds / 60))

    def total(keep):
        rows = [v for k, v in table.items() if keep(k[0])]
        return [sum(r[i] for r in rows) for i in range(3)]

    whole = total(lambda bench: True)
    stage = total(lambda bench: bench in stage_benches)
    lines.append('%-36s %6d %10d %8.1f' % ('all', whole[0], whole[1], whole[2] / 60))
    lines.append('%-36s %6d %10d %8.1f' % ('whole stage',
                                          stage[0], stage[1], stage[2] / 60))
    within = True
    for name, points, limit in (('all benches', whole[1], budget), ('whole-stage benches', stage[1], stage_budget)):
        ok = points <= limit
        within &= ok
        lines.append('CI: %s %d time points, budget %d: %s' % (name, points, limit, 'within' if ok else 'OVER'))
    return lines, within


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('folders', nargs='+')
    parser.add_argument('--budget', type=int, required=True)
    parser.add_argument('--stage-budget', type=int, required=True)
    parser.add_argument('--stage-benches', required=True, help='comma-separated bench names')
    args = parser.parse_args(argv)
    try:
        table = collect(args.folders)
    except CountError as e:
        print('bench_points: %s' % e, file=sys.stderr)
        return 1
    lines, within = report(table, args.budget, args.stage_budget, args.stage_benches.split(','))
    print('\n'.join(lines))
    return 0 if within else 2


if __name__ == '__main__':
    sys.exit(main())
