#!/usr/bin/env python3
"""Runs benches/startup.sp at the signoff corner with a fast and a slow ramp.

Each ramp gets its own ngspice process, because the co-simulated logic can run only once in a
process.
"""
import os
import re
import subprocess
import sys

import startup_post
from corner_deck import DeckError, failures, rewrite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAMPS = {'f': 200e-9, 's': 1e-6}
# the fast ramp's run goes on into the power-down cases
POWERDOWN = {'f': 1, 's': 0}


def deck(tag, header, netlist):
    text = rewrite(os.path.join(ROOT, 'benches', 'startup.sp'), header, netlist)
    text = re.sub(r'(?m)^\.param tramp=\S+', '.param tramp=%g' % RAMPS[tag], text)
    text, n = re.subn(r'(?m)^(\.param tramp=\S+ tail=\S+) pdon=\S+', r'\g<1> pdon=%d' % POWERDOWN[tag], text)
    if n != 1:
        raise DeckError('benches/startup.sp has no pdon parameter beside tramp')
    return text.replace('startup_wave.txt', 'startup_wave_%s.txt' % tag)


def main():
    rdir = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    for tag in RAMPS:
        path = os.path.join(rdir, 'startup_%s.sp' % tag)
        try:
            text = deck(tag, header, netlist)
        except DeckError as e:
            print('startup_run: %s' % e, file=sys.stderr)
            return 1
        with open(path, 'w') as f:
            f.write(text)
        log = os.path.join(rdir, 'startup_%s.log' % tag)
        with open(log, 'w') as f:
            rc = subprocess.run(['ngspice', '-b', path], cwd=rdir, stdout=f, stderr=subprocess.STDOUT).returncode
        with open(log, errors='replace') as f:
            text = f.read()
        bad = failures(text)
        if rc != 0 or bad or 'startup deck done' not in text:
            print('startup_run: ngspice failed on %s (exit %d): %s' % (path, rc, '; '.join(bad[:3])),
                  file=sys.stderr)
            return 1
    return startup_post.main()


if __name__ == '__main__':
    sys.exit(main())
