#!/usr/bin/env python3
"""Summing-node parasitics of the drawn mdac, read from the C elements of its extraction.

Every figure is per summing node (xp, xn) or their p/n difference:
- sum_node_wiring_ff: all capacitance on the node outside its cap_cmim devices (wiring, plate
  fringe and couplings), less what lies on its own bottom plates and output, which adds to its
  own Cs and Cf; the switch devices' own capacitances are in their models, as in the
  schematic, and are not counted here.
- coupled_charge_ac: charge that nets swinging with the code or the signal put on the node
  after p1e opens, as C x swing: DAC gates by vddd, boot-gate nets by vddd + 0.75 V, the inputs
  and the other side's bottom plates by 0.4 V (a side's full swing, input to reference or
  output). Selects and comparator outputs are outside the mdac.
- clock_diff_ff: the p/n difference of the coupling from each fixed clock, summed.
- ratio_error_pct: the parasitics from the node to its bottom plates outside the cap_cmim
  devices change Cs/Cf by Cps/Cs - Cpf/Cf; the output counts on the Cf side, since it is
  joined to Cf's bottom plate while the residue forms.
- cf_input_diff_ff: the coupling of each side's Cf bottom plate and output, and of the output
  switch's boot-gate nets, all of which follow the output in p2, to its own input, less that to
  the other side's input; an input that moves in p2 puts this difference on the output.
  The Cf sampling switch's own strips couple every extraction's inputs to their plates, so an
  extraction with no input on either plate fails, as does one that lacks a boot-gate net.
"""
import os
import re
import sys

VDDD_MAX = 1.32            # fast corner
BOOST_SWING = VDDD_MAX + 0.75
INPUT_SWING = 0.4
UNIT_FF = 349.9            # drawn cap_cmim unit
SIDES = {
    'xp': {'cs': ('bsap', 'bsbp'), 'cf': ('bfp',), 'out': 'voutp', 'input': 'vinp'},
    'xn': {'cs': ('bsan', 'bsbn'), 'cf': ('bfn',), 'out': 'voutn', 'input': 'vinn'},
}
# boot-gate nets of the p2 Cf-to-output switch that follow the output in p2 (its cap's plates,
# the gate and n3); its cascode node gc does not
OUTPUT_BOOST = ('g', 'xg_bb', 'xg_bt', 'xg_n3')
SIDES['xp']['out_boost'] = tuple('xsw_xbsp_' + n for n in OUTPUT_BOOST)
SIDES['xn']['out_boost'] = tuple('xsw_xbsn_' + n for n in OUTPUT_BOOST)
CLOCKS = ('p1', 'p1b', 'p1e', 'p2', 'p2b')
DAC_GATES = tuple('%s_%s%s' % (k, h, s) for k in ('rph', 'rnh') for h in 'ab' for s in 'pn')
STATIC = ('vss', 'vdda', 'vddd', 'vcm', 'vcmi', 'vrefp', 'vrefn')
BOOT_PREFIX = 'xsw_'        # every inner net of the switches block is a boot-gate node
SUFFIX = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'a': 1e-18}


class CouplingError(Exception):
    pass


def number(text):
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?', text.strip().lower())
    if not m:
        raise CouplingError('not a capacitance: %r' % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def read_couplings(lines, cell='mdac'):
    """{(net, net) sorted: farads} of the C elements inside `.subckt cell`."""
    inside, found, couplings = False, False, {}
    for line in lines:
        tok = line.split(';')[0].split()
        if not tok:
            continue
        if tok[0].lower() == '.subckt' and len(tok) > 1 and tok[1].lower() == cell:
            inside = found = True
            continue
        if inside and tok[0].lower().startswith('.ends'):
            break
        if not inside or tok[0][0] not in 'Cc':
            continue
        if len(tok) != 4:
            raise CouplingError('unread capacitor line: %s' % line.strip())
        a, b = tok[1].lower(), tok[2].lower()
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + number(tok[3])
    if not found:
        raise CouplingError('no .subckt %s in the netlist' % cell)
    if not couplings:
        raise CouplingError('.subckt %s has no C elements: not an extraction with capacitance' % cell)
    return couplings


def on_node(couplings, node):
    """{other net: farads} of the couplings to node."""
    out = {}
    for (a, b), c in couplings.items():
        if node in (a, b):
            other = b if a == node else a
            out[other] = out.get(other, 0.0) + c
    return out


def swing_of(net, side):
    """Swing that moves the summing node after p1e opens, or None for a net that does not."""
    if net in DAC_GATES:
        return VDDD_MAX
    if net.startswith(BOOT_PREFIX):
        return BOOST_SWING
    other = [s for s in SIDES.values() if s is not side][0]
    if net in ('vinp', 'vinn') or net in other['cs'] + other['cf']:
        return INPUT_SWING
    return None


def figures(couplings):
    if not any(n in ('xp', 'xn') for key in couplings for n in key):
        raise CouplingError('no C element on either summing node')
    fig, other = {}, {}
    for node, side in SIDES.items():
        near = on_node(couplings, node)
        other[node] = near
        known = (set(STATIC) | set(CLOCKS) | set(DAC_GATES) | {'xp', 'xn', 'vinp', 'vinn', 'voutp', 'voutn'}
                 | {n for s in SIDES.values() for n in s['cs'] + s['cf']})
        unknown = sorted(n for n in near if n not in known and not n.startswith(BOOT_PREFIX))
        if unknown:
            raise CouplingError('%s couples to nets of no known kind: %s' % (node, ', '.join(unknown)))
        key = node[1]
        own = set(side['cs']) | set(side['cf']) | {side['out']}
        fig['sum_node_wiring_%s_ff' % key] = sum(c for n, c in near.items() if n not in own) * 1e15
        fig['coupled_charge_%s_ac' % key] = sum(c * swing_of(n, side) for n, c in near.items()
                                                if swing_of(n, side) is not None) * 1e18
        cps = sum(near.get(n, 0.0) for n in side['cs'])
        cpf = sum(near.get(n, 0.0) for n in side['cf']) + near.get(side['out'], 0.0)
        fig['ratio_error_%s_pct' % key] = abs(cps / (2 * UNIT_FF * 1e-15) - cpf / (2 * UNIT_FF * 1e-15)) * 100
        worst = max(((n, c) for n, c in near.items() if swing_of(n, side) is not None),
                    key=lambda x: x[1] * swing_of(x[0], side), default=('none', 0.0))
        fig['_worst_%s' % key] = worst
    fig['sum_node_wiring_ff'] = max(fig['sum_node_wiring_p_ff'], fig['sum_node_wiring_n_ff'])
    fig['sum_node_diff_ff'] = abs(fig['sum_node_wiring_p_ff'] - fig['sum_node_wiring_n_ff'])
    fig['coupled_charge_ac'] = max(fig['coupled_charge_p_ac'], fig['coupled_charge_n_ac'])
    fig['ratio_error_pct'] = max(fig['ratio_error_p_pct'], fig['ratio_error_n_pct'])
    fig['clock_diff_ff'] = sum(abs(other['xp'].get(c, 0.0) - other['xn'].get(c, 0.0)) for c in CLOCKS) * 1e15

    # input to the Cf plate and output, own side less other side
    inputs = {side['input'] for side in SIDES.values()}
    if not any(n in inputs for side in SIDES.values() for plate in side['cf'] for n in on_node(couplings, plate)):
        raise CouplingError('no input couples to a Cf plate: the Cf sampling switch is not in the extraction')
    for node, side in SIDES.items():
        missing = [net for net in side['out_boost'] if not on_node(couplings, net)]
        if missing:
            raise CouplingError('%s not in the extraction: the output switch\'s boot gate was renamed or lost' % ', '.join(missing))
        other_input = (inputs - {side['input']}).pop()
        plate = {}
        for net in side['cf'] + (side['out'],) + side['out_boost']:
            for n, c in on_node(couplings, net).items():
                plate[n] = plate.get(n, 0.0) + c
        fig['cf_input_diff_%s_ff' % node[1]] = (plate.get(side['input'], 0.0) - plate.get(other_input, 0.0)) * 1e15
    fig['cf_input_diff_ff'] = max(abs(fig['cf_input_diff_p_ff']), abs(fig['cf_input_diff_n_ff']))
    return fig


ORDER = ['sum_node_wiring_ff', 'sum_node_wiring_p_ff', 'sum_node_wiring_n_ff', 'sum_node_diff_ff',
         'coupled_charge_ac', 'coupled_charge_p_ac', 'coupled_charge_n_ac', 'clock_diff_ff',
         'ratio_error_pct', 'ratio_error_p_pct', 'ratio_error_n_pct',
         'cf_input_diff_ff', 'cf_input_diff_p_ff', 'cf_input_diff_n_ff']


def main():
    netlist = os.environ.get('SIGNOFF_NETLIST')
    if len(sys.argv) > 1:
        netlist = sys.argv[1]
    if not netlist or not os.path.isfile(netlist):
        print('mdac_coupling: no netlist (SIGNOFF_NETLIST or an argument)', file=sys.stderr)
        return 1
    try:
        with open(netlist) as f:
            fig = figures(read_couplings(f.read().splitlines()))
    except CouplingError as e:
        print('mdac_coupling: %s' % e, file=sys.stderr)
        return 1
    for key in 'pn':
        net, c = fig['_worst_%s' % key]
        print('mdac_coupling: largest swinging coupling on x%s: %s, %.3f fF' % (key, net, c * 1e15),
              file=sys.stderr)
    for k in ORDER:
        print('%s = %.6g' % (k, fig[k]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
