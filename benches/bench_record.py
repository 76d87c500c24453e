#!/usr/bin/env python3
"""A record of one bench's `signoff sim` run over several conditions: every figure the bench
printed at each condition, the view its netlists were simulated in, the transient time points,
and signoff's table of the bench's rows. A condition that printed nothing is recorded as failed,
and the command then exits non-zero after writing the record."""
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, '.ci'))

import bench_points  # noqa: E402

FIGURE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)\s*$')
CORNERS = ('typical', 'slow', 'slow_cold', 'fast')


class RecordError(Exception):
    pass


def printed(folder):
    """The figures a run printed, in order ({name: text}); a deck's and its post's together."""
    found = {}
    for name in ('run.log', 'post.log', 'command.log'):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors='replace') as f:
            for line in f:
                m = FIGURE.match(line)
                if m:
                    found[m.group(1)] = m.group(2)
    return found


def views(out):
    """{condition folder name: netlist view} from signoff's spec/values.csv."""
    path = os.path.join(out, 'spec', 'values.csv')
    if not os.path.exists(path):
        raise RecordError('%s is missing' % path)
    found = {}
    with open(path, newline='') as f:
        for row in csv.DictReader(f):
            try:
                found[re.sub(r'[ =]', '_', row['where'])] = row['netlist']
            except KeyError:
                raise RecordError('%s has no where or netlist column' % path)
    return found


def extracted_leaves(folder):
    """The leaves that the condition's netlist holds as their extraction, from signoff's labels."""
    path = os.path.join(folder, 'cells.spice')
    if not os.path.exists(path):
        return 'unknown'
    names = []
    with open(path, errors='replace') as f:
        for line in f:
            m = re.match(r'\*\s*(\S+), extracted\b', line)
            if m:
                names.append(m.group(1))
    return ' '.join(sorted(names)) or 'none'


def condition_key(name):
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name == c or name.startswith(c + '_')), '')
    rest = name[len(corner):]
    numbers = [float(x) for x in re.findall(r'_(?:[a-z]+)_([-+0-9.e]+)(?=_|$)', rest)]
    return (CORNERS.index(corner) if corner else len(CORNERS), numbers, name)


def collect(out, bench):
    top = os.path.join(out, 'spec', bench)
    if not os.path.isdir(top):
        raise RecordError('%s is not there' % top)
    names = sorted((n for n in os.listdir(top) if os.path.isdir(os.path.join(top, n))), key=condition_key)
    if not names:
        raise RecordError('%s holds no condition' % top)
    view = views(out)
    rows = []
    for name in names:
        folder = os.path.join(top, name)
        files = os.listdir(folder)
        try:
            points = sum(bench_points.data_rows(p) for p in bench_points.spice_logs(folder, files))
        except bench_points.CountError as e:
            points = None
            print('bench_record: %s' % e, file=sys.stderr)
        rows.append((name, view.get(name, 'unknown'), points, printed(folder), extracted_leaves(folder)))
    return rows


def commit():
    try:
        head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return 'an unknown commit'
    return 'commit %s%s' % (head, ' with uncommitted changes' if dirty else '')


def write(path, title, made_by, out, bench, rows, source=None):
    figures = []
    for _, _, _, found, _ in rows:
        figures += [k for k in found if k not in figures]
    when = datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M')
    lines = ['# %s' % title, '',
             'Made by `%s` from %s, run folder %s, recorded %s UTC. Written by benches/bench_record.py from '
             'the run folder; each figure is the one bench %s printed at the condition. The view is '
             'signoff\'s word for the netlists, which reads schematic while any cell is, the kit\'s '
             'standard cells too; the leaves simulated from their extraction are listed below it.'
             % (made_by, source or commit(), os.path.relpath(out, ROOT), when, bench), '',
             '| Figure | ' + ' | '.join(r[0] for r in rows) + ' |',
             '|---|' + '---|' * len(rows),
             '| view | ' + ' | '.join(r[1] for r in rows) + ' |',
             '| extracted leaves | ' + ' | '.join(r[4] for r in rows) + ' |',
             '| time points | ' + ' | '.join('unknown' if r[2] is None else str(r[2]) for r in rows) + ' |']
    for name in figures:
        lines.append('| %s | ' % name + ' | '.join(r[3].get(name, 'failed' if not r[3] else '') for r in rows) + ' |')
    table = os.path.join(out, 'spec', 'table.md')
    if os.path.exists(table):
        with open(table) as f:
            lines += ['', '## Rows', '', f.read().rstrip('\n')]
    with open(path, 'w') as f:
        f.write('\n'.join(lines) + '\n')


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('run', help='the --out folder of the signoff sim run')
    parser.add_argument('bench')
    parser.add_argument('--made-by', required=True, help='the command that made the run')
    parser.add_argument('--title', help='the record\'s title')
    parser.add_argument('--out', required=True, help='the record file')
    parser.add_argument('--source', help='the sources the run was made from, where the record is '
                        'written after a commit (default: the commit checked out now)')
    args = parser.parse_args(argv)
    try:
        rows = collect(args.run, args.bench)
    except RecordError as e:
        print('bench_record: %s' % e, file=sys.stderr)
        return 1
    write(args.out, args.title or 'Record of the %s bench' % args.bench, args.made_by, args.run, args.bench, rows,
          args.source)
    failed = [r[0] for r in rows if not r[3] or r[2] is None]
    if failed:
        print('bench_record: no figures or no time-point count at %s' % ', '.join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
