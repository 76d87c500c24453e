"""Magic's netlist of the drawn mdac with the isolbox devices of the boot-gate cascode wells,
which Magic does not extract, written in from cells/switches.spice."""
import re
import sys

# boot_gate instances of the switches block, flattened as the extraction names their nets
BOOT_GATES = ("xsw_xgp", "xsw_xgn", "xsw_xbsp_xg", "xsw_xbsn_xg")


def isolbox_line(switches):
    """The isolbox instance of the boot_gate subcircuit: (nodes, parameters)."""
    inside = False
    for line in switches:
        tok = line.split(';')[0].split()
        if tok[:2] == ['.subckt', 'boot_gate']:
            inside = True
        elif inside and tok and tok[0].startswith('.ends'):
            break
        elif inside and 'isolbox' in tok:
            at = tok.index('isolbox')
            return tok[1:at], tok[at + 1:]
    raise ValueError('no isolbox in .subckt boot_gate')


def add(extracted, switches):
    if not extracted or not re.match(r'\*\s*mdac\b', extracted[0]) and not any(
            l.lower().startswith('.subckt mdac ') for l in extracted):
        raise ValueError('not an extraction of mdac')
    nodes, parameters = isolbox_line(switches)
    ends = [i for i, line in enumerate(extracted) if line.lower().startswith('.ends')]
    if not ends:
        raise ValueError('the extraction has no .ends')
    nets = {n for line in extracted if not line.startswith('*') for n in line.split()[1:]}
    boxes = []
    for k, prefix in enumerate(BOOT_GATES):
        mapped = [n if n in ('vddd', 'vss') else '%s_%s' % (prefix, n) for n in nodes]
        missing = [n for n in mapped if n not in nets]
        if missing:
            raise ValueError('the extraction has no net %s' % ', '.join(missing))
        boxes.append(' '.join(['XI8_%d' % k] + mapped + ['isolbox'] + parameters))
    end = ends[-1]
    return extracted[:end] + boxes + extracted[end:], len(boxes)


def main():
    if len(sys.argv) != 4:
        sys.exit('usage: add_isolbox.py EXTRACTED.spice cells/switches.spice OUT.spice')
    with open(sys.argv[1]) as f:
        extracted = f.read().splitlines()
    with open(sys.argv[2]) as f:
        switches = f.read().splitlines()
    try:
        lines, count = add(extracted, switches)
    except ValueError as e:
        sys.exit('add_isolbox: %s' % e)
    with open(sys.argv[3], 'w') as f:
        f.write('\n'.join(lines) + '\n')
    print('%s: %d isolbox devices added' % (sys.argv[3], count))


if __name__ == '__main__':
    main()
