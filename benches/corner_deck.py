"""Plain decks rewritten onto the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)."""
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULTS = re.compile(r'\s*\.param\s+(fclk|vdd|vddd)\s*=', re.I)
FAILURE = re.compile(r'^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|Timestep too small|'
                     r'simulation\(s\) aborted|interrupted due to error|no such command|'
                     r'Unable to open input file|Undefined parameter|Message: .*(failed to|cannot open|mismatched)')


class DeckError(Exception):
    pass


NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


def leaves_of(netlist):
    names = set()
    with open(netlist) as f:
        for line in f:
            m = re.match(r'\s*\.subckt\s+(\S+)', line, re.I)
            if m:
                names.add(m.group(1).lower())
    return names


def splice(path, leaves, out):
    """Lines of a project file with its project includes written in, less the files of the
    blocks that the netlist holds; other includes get whole paths, model libraries go."""
    base = os.path.dirname(path)
    with open(path) as f:
        for line in f:
            line = line.rstrip('\n').replace('$ROOT', ROOT)
            if re.match(r'\s*\.lib\s', line, re.I):
                continue
            m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
            if not m:
                out.append(line)
                continue
            name = os.path.expandvars(m.group(1))
            full = name
            if not os.path.isabs(name):
                full = os.path.join(ROOT, name)
                if not os.path.exists(full):
                    full = os.path.normpath(os.path.join(base, name))
            if not os.path.exists(full):
                raise DeckError('%s includes %s, which is not there' % (path, name))
            stem = os.path.splitext(os.path.basename(full))[0].lower()
            if full.startswith(os.path.join(ROOT, 'cells') + os.sep) and stem in leaves:
                continue
            if full.startswith(ROOT + os.sep):
                splice(full, leaves, out)
            else:
                out.append('.include "%s"' % full)


def extracted_cells(netlist):
    """Cells that the netlist holds as their flat extraction (its "* NAME, extracted" labels)."""
    names = set()
    with open(netlist) as f:
        for line in f:
            m = re.match(r'\*\s*(\S+), extracted\b', line)
            if m:
                names.add(m.group(1).lower())
    return names


def instances(lines):
    """{subcircuit or '' for the top level: {instance: cell}} of the X lines of a deck."""
    joined = []
    for line in lines:
        if line.startswith('+') and joined:
            joined[-1] += ' ' + line[1:]
        else:
            joined.append(line)
    found, scope = {'': {}}, ''
    for line in joined:
        tok = line.split(';')[0].split()
        if not tok:
            continue
        if tok[0].lower() == '.subckt' and len(tok) > 1:
            scope = tok[1].lower()
            found.setdefault(scope, {})
        elif tok[0].lower().startswith('.ends'):
            scope = ''
        elif tok[0][0] in 'Xx':
            names = [t for t in tok[1:] if '=' not in t]
            if names:
                found[scope][tok[0].lower()] = names[-1].lower()
    return found


def flatten_references(lines, flat):
    """Hierarchical names into an extracted cell written as its extraction names them: below an
    instance of a cell in flat, x1.x2.n becomes x1_x2_n, as signoff writes a deck's probes."""
    tree = instances(lines)
    def renamed(match):
        parts = match.group(0).split('.')
        scope = ''
        for i, part in enumerate(parts[:-1]):
            cell = tree.get(scope, {}).get(part.lower())
            if cell is None:
                return match.group(0)
            if cell in flat:
                return '.'.join(parts[:i + 1]) + '.' + '_'.join(parts[i + 1:])
            scope = cell
        return match.group(0)
    pattern = re.compile(r'(?<![\w.])[Xx]\w*(?:\.\w+)+')
    return [line if line.lstrip().startswith('*') else pattern.sub(renamed, line) for line in lines]


def rewrite(source, header, netlist, extra=(), cut=None):
    """A plain deck rewritten onto the corner's header and netlist. The deck's own vdd, vddd
    and (where the header sets it) fclk give way to the corner's; extra lines go before .endc,
    and the control lines from the one that starts with cut (inside .control) up to .endc are left out."""
    leaves = leaves_of(netlist)
    with open(header) as f:
        head = f.read()
    body = []
    splice(source, leaves, body)
    lines = [body[0], '.include "%s"' % header, '.include "%s"' % netlist]
    header_fclk = re.search(r'(?im)^\.param\s+fclk\s*=', head)
    skipping, found_cut, control = False, False, False
    for line in body[1:]:
        m = DEFAULTS.match(line)
        if m and (m.group(1).lower() != 'fclk' or header_fclk):
            continue
        if line.strip().lower() == '.control':
            control = True
        if control and cut and line.startswith(cut):
            skipping = found_cut = True
        if line.strip().lower() == '.endc':
            skipping = False
            lines.extend(extra)
        if not skipping:
            lines.append(line)
    if cut and not found_cut:
        raise DeckError('%s has no line starting with "%s"' % (source, cut))
    lines = flatten_references(lines, extracted_cells(netlist))
    return '\n'.join(lines) + '\n'


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def figures(text):
    """Last value of each `name = number` line of a log."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r'\s*([A-Za-z_]\w*)\s*=\s*(%s)\s*' % NUMBER, line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    return found


def start(deck, folder, name):
    """Starts ngspice on a deck in folder; returns (process, log path)."""
    path = os.path.join(folder, name + '.sp')
    with open(path, 'w') as f:
        f.write(deck)
    log = os.path.join(folder, name + '.log')
    handle = open(log, 'w')
    process = subprocess.Popen(['stdbuf', '-oL', 'ngspice', '-b', path], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    process.log_handle = handle
    return process, log


def check(text, rc=0, needed=(), marker=None, name='the run'):
    """Figures of a finished run, or DeckError when it failed or printed too little."""
    bad = failures(text)
    if rc != 0 or bad:
        raise DeckError('ngspice failed on %s (exit %d): %s' % (name, rc, '; '.join(bad[:3])))
    if marker and marker not in text:
        raise DeckError('%s ended without "%s"' % (name, marker))
    found = figures(text)
    missing = [n for n in needed if n not in found or not math.isfinite(found[n])]
    if missing:
        raise DeckError('%s printed no %s' % (name, ', '.join(missing)))
    return found


def finish(process, log, needed=(), marker=None):
    """Waits for a run started by start; its figures as check gives them."""
    rc = process.wait()
    process.log_handle.close()
    with open(log, errors='replace') as f:
        text = f.read()
    return check(text, rc, needed, marker, log)
