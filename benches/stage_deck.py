#!/usr/bin/env python3
"""Writes benches/stage.sp, which is committed: edit this file and run it from the project root.

Every level of the 64-step ramp follows a level whose residue has the opposite sign, the
largest residues alternating with the smallest, so the load holds a residue far from the new one
and every conversion is scored. The ramp ends with -0.4 V and then +0.4 V: the first sees a
full-scale input move through its amplify phase, the second the other residue extreme before it
and the sine taking over through its amplify phase, at either rate. The plan travels to the post
as .param seq_* lines.
"""
import argparse
import math

import deck_front

parser = argparse.ArgumentParser()
parser.add_argument("--warmup", type=int, default=4, help="warm-up conversions at Vs = 0")
parser.add_argument("--limit", type=int, default=0, help="keep only the first N conversions")
parser.add_argument("--plain-ramp", action="store_true",
                    help="the 64 levels in rising order, without sine (the model command's run)")
parser.add_argument("--levels", help="comma-separated differential levels (V) in place of the ramp, "
                    "in the order given, without sine")
parser.add_argument("--decisions", action="store_true", help="record the comparator outputs too")
parser.add_argument("--no-sine", action="store_true", help="the ramp in far order without the sine, at any rate")
parser.add_argument("--ramp-levels", type=int, default=64, help="levels of the full-scale ramp")
parser.add_argument("--fclk", type=float, default=25e6, help="the deck's default clock rate")
parser.add_argument("--reference", nargs=2, metavar=("OHM", "FARAD"),
                    help="vrefp and vrefn each through this source resistance, decoupled to ground at "
                    "the pins by this capacitance (.param rref and cref); the residue is judged against "
                    "the reference at the pins")
parser.add_argument("--wave", default="stage_wave.txt", help="the waveform record's file name")
parser.add_argument("--out", default="benches/stage.sp")
args = parser.parse_args()
NW, out = args.warmup, args.out

ramp = [-0.4 + k*0.8/(args.ramp_levels - 1) for k in range(args.ramp_levels)]
if args.levels:
    ramp = [float(v) for v in args.levels.split(',')]
    args.plain_ramp = True
def ideal_res(v):
    d = 1 if v > 0.1 else (-1 if v < -0.1 else 0)
    return 2*v - d*0.4
def far_order(levels):
    """Largest positive residue, smallest negative, next largest positive, and so on, with the
    largest positive moved to the end, after the most negative."""
    pos = sorted([v for v in levels if ideal_res(v) > 0], key=ideal_res, reverse=True)
    neg = sorted([v for v in levels if ideal_res(v) <= 0], key=ideal_res, reverse=True)
    if len(pos) != len(neg):
        raise SystemExit('stage_deck: the far order needs as many positive as negative residues')
    order = [v for pair in zip(pos, neg) for v in pair]
    return order[1:] + order[:1]

if not args.plain_ramp:
    ramp = far_order(ramp)
seq = []                                   # (Vs, tag)
seq += [(0.0, 'W')]*NW
seq += [(v, 'B') for v in ramp]
NS, MS = (0, 13) if args.plain_ramp or args.no_sine else (32, 13)
AMP = 0.4*10**(-0.1/20)                    # -0.1 dBFS of the 0.8 Vpp differential full scale
PHASE = 0.3                                # rad at the first scored sampling instant
n_lead = len(seq)
if NS:
    seq += [(None, 'L')] + [(None, 'S')]*NS
if args.limit:
    seq = seq[:args.limit]
N = len(seq)

pwl = []
prev = 0.0
for n, (v, tag) in enumerate(seq):
    if v is None:
        break
    if n == 0:
        pwl.append('+ 0 0')
        continue
    # change in mid p2 of the previous cycle, 1 ns ramp
    if v == prev:
        continue
    pwl.append('+ {(%d-0.25)*tc} %.6f {(%d-0.25)*tc+1n} %.6f' % (n, prev, n, v))
    prev = v
tags = ''.join(t for _, t in seq)

# the applied input: the ramp, and the sine taking over in mid p2 before its lead-in conversion
if NS:
    source = ('.param tsw={(%d-0.25)*tc} tsine={(%d+1.5)*tc-0.55n} fin={%d*fclk/%d}\n'
              'Bvs vs 0 V = v(vr) + (%.6f*sin(6.283185307179586*{fin}*(time-{tsine}) + %.6f) - v(vr))\n'
              '+ * min(max((time-{tsw})/1n, 0), 1)' % (n_lead, n_lead, MS, NS, AMP, PHASE))
else:
    source = 'Bvs vs 0 V = v(vr)'

# forced time points through the sine section, 0.02 T apart (see the deck)
SPACING = 0.02
bp = ['{%.2f*tc} %s' % (n_lead - 0.25 + k * SPACING, '0' if k % 2 == 0 else '1m')
      for k in range(int(round((N - n_lead + 0.25) / SPACING)))] if n_lead < N else []
bplines = ['+ ' + ' '.join(bp[i:i + 8]) for i in range(0, len(bp), 8)] or ['+ 0 0']

# references: ideal at the pins, or through a source resistance with decoupling at the pins
if args.reference:
    references = r"""* references through their source resistance, decoupled at the pins; the pin currents
* are read through the 0 V sources, and the run goes half a conversion on, so the last
* conversion's charge is read to the next idle instant in p1
.param rref=%s cref=%s
.param seq_ref_pins=1
Vrefp vrefp_source 0 0.75
Vrefn vrefn_source 0 0.35
Rrefp vrefp_source vrefp_decoupled {rref}
Rrefn vrefn_source vrefn_decoupled {rref}
Crefp vrefp_decoupled 0 {cref}
Crefn vrefn_decoupled 0 {cref}
Vpinp vrefp_decoupled vrefp 0
Vpinn vrefn_decoupled vrefn 0""" % tuple(args.reference)
    source_power = 'v(vrefp_source)*i(Vrefp) + v(vrefn_source)*i(Vrefn)'
    reference_vectors = ' vrefd irefp irefn'
    reference_lets = ('let vrefd = v(vrefp) - v(vrefn)\n'
                      'let irefp = i(vpinp)\n'
                      'let irefn = i(vpinn)\n')
else:
    references = 'Vrefp vrefp 0 0.75\nVrefn vrefn 0 0.35'
    source_power = 'v(vrefp)*i(Vrefp) + v(vrefn)*i(Vrefn)'
    reference_vectors = reference_lets = ''
if args.reference:
    title = '* stage_reference: the whole first stage, references through a source resistance'
elif args.no_sine or args.ramp_levels != 64:
    title = '* stage bench: the whole first stage on transistors, ramp only'
else:
    title = '* stage bench: the whole first stage on transistors, ramp and sine'

deck = (deck_front.front(title, 'stage_deck.py', args.fclk) + r"""
* conversion plan, read by benches/stage_post.py: warm-up, ramp levels (seq_far: each after one
* of opposite residue), sine lead-in, sine; conversion n samples at n*T + T/2 - 0.55 ns and is
* read at n*T + T - 0.55 ns
.param seq_nw=%(nw)d seq_nb=%(nb)d seq_nl=%(nl)d seq_ns=%(ns)d seq_sine_cycles=%(MS)d
.param seq_far=%(far)d
* The sine runs only up to seq_sine_fmax, the rate of its row; faster runs end with the ramp.
.param seq_sine_fmax=30e6
.param nconv={fclk > seq_sine_fmax ? %(nlead)d : %(N)d}

* supplies, references, bias (all counted in power_mw)
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
%(references)s
Vvcm  vcm   0 0.55
Vbsup vbsup 0 {vdd}
Ibias vbsup ibias {10u*fclk/25e6}

* clocks
""" + deck_front.clocks() + r"""

* input: 50 ohm per side, vcm +- Vs/2; ramp levels change in mid p2 (settled at
* sampling), then the sine takes over within 1 ns in mid p2 before its lead-in conversion
Vr vr 0 PWL(
%(pwl)s
+ )
%(source)s
Bsp sp 0 V = 0.55 + v(vs)/2
Bsn sn 0 V = 0.55 - v(vs)/2
Rsp sp vinp 50
Rsn sn vinn 50

* device under test
* reset: released in the first conversion's p1
Vrstb rstb 0 PWL(0 0 {tc/4} 0 {tc/4+100p} {vddd})
""" + deck_front.stage() + r"""

* load: the next stage's half-size sampling network, closed in our p2
Vlg  lg  0 PULSE(0 {vddd} {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
Vlgb lgb 0 PULSE({vddd} 0 {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
Vlb  lb  0 0.25
Xload voutp voutn lg lgb lb vdda 0 next_stage

* bench-side probes (one saved vector each)
* power delivered by every supply, reference, bias and clock source of the stage
Bpw ptot 0 V = -(v(vdda)*i(Vdda) + v(vddd)*i(Vddd) + %(source_power)s
+ + v(vcm)*i(Vvcm) + v(vbsup)*i(Vbsup) + v(p1)*i(Vp1) + v(p1e)*i(Vp1e) + v(p2)*i(Vp2)
+ + v(rstb)*i(Vrstb))
""" + deck_front.probes() + r"""* all four Cs halves connected to a reference: the DAC is applied (for the select latency)
Bdn don 0 V = min(min(max(vddd-v(xdut.rph_ap), v(xdut.rnh_ap)), max(vddd-v(xdut.rph_bp), v(xdut.rnh_bp))),
+ min(max(vddd-v(xdut.rph_an), v(xdut.rnh_an)), max(vddd-v(xdut.rph_bn), v(xdut.rnh_bn))))

* XSPICE devices lower ngspice's trtol from 7 to 1 (7x tighter truncation-error control, 1.7x
* the run time); the event timing here rests on breakpoints, so the analog default is kept.
* 1 ns print step: also the largest internal step. Checked against xtrtol=1 with a 0.1 ns
* step over 30 conversions at typical: residue errors agree within 0.5 uV, the CM within 0.1 mV.
* reltol = 1e-3 here (the configuration's 1e-4 elsewhere) halves the time points: checked
* against 1e-4 over 24 conversions at typical, the residue errors agree within 6 uV (1.5 %% of
* the 0.39 mV limit) and the output CM within 0.1 mV.
* Time points every 0.8 ns (at 25 MS/s) through the sine: with only the 1 ns step the moving
* input's tracking and each residue's settling carried a numerical error of about -80 dBc a
* bin (fast, sine part alone: SNDR 69 dB and SFDR 80 dB at 1 ns, 89 and 97 dB with points
* every 0.4 ns, 88 and 91 dB at a 0.1 ns step for the whole sine). Against points every 0.4 ns
* on the extracted stage at typical, 0.8 ns gives an SFDR of 90.1 against 92.8 dB and an SNDR
* of 85.0 against 90.8 dB, in 23 %% less time.
Vbp bp 0 PWL(
%(bp)s
+ )
Rbp bp 0 1meg
.option xtrtol=7 reltol=1e-3
.tran 1n {%(stop)s}
.control
save v(vs) v(vinp) v(vinn) v(voutp) v(voutn) v(d1) v(d0) v(ptot) v(nsel) v(dov) v(don) v(p2)%(extra)s%(save_refs)s
run
let vid = v(vinp) - v(vinn)
let vod = v(voutp) - v(voutn)
let voc = (v(voutp) + v(voutn))/2
%(lets)sset wr_singlescale
set wr_vecnames
wrdata %(wave)s v(vs) vid vod voc v(d1) v(d0) v(ptot) v(nsel) v(dov) v(don) v(p2)%(extra)s%(refs)s
echo "stage deck done"
.endc
.end
""") % dict(NS=NS, MS=MS, N=N, nlead=n_lead, nw=tags.count('W'), nb=tags.count('B'), far=0 if args.plain_ramp else 1, nl=tags.count('L'), ns=tags.count('S'), tags=tags, pwl='\n'.join(pwl), bp='\n'.join(bplines),
   extra=' v(xdut.outh) v(xdut.outl)' if args.decisions else '', source=source,
   stop='nconv*tc' if not args.reference else '(nconv+0.5)*tc', references=references, source_power=source_power, refs=reference_vectors, lets=reference_lets,
   save_refs=' v(vrefp) v(vrefn) i(vpinp) i(vpinn)' if args.reference else '', wave=args.wave)
open(out, 'w').write(deck)
print(out, N, 'conversions')
