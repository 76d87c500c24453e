#!/usr/bin/env python3
"""Writes benches/stage_mc.sp, which is committed: edit this file and run it from the project root.

At the swing end, the level with the most leverage, the line fit sees about 46 % of a deviation
at a single level with these 17 levels.
"""
import argparse

import deck_front

parser = argparse.ArgumentParser()
parser.add_argument("--out", default="benches/stage_mc.sp")
args = parser.parse_args()

WARMUP = 3
LEVELS = [-0.4, -0.37, -0.2, -0.125, -0.112, -0.088, -0.075, -0.04, 0.0,
          0.04, 0.075, 0.088, 0.112, 0.125, 0.2, 0.37, 0.4]


def ideal_residue(v):
    d = 1 if v > 0.1 else (-1 if v < -0.1 else 0)
    return 2 * v - d * 0.4


# alternate the largest remaining positive and negative residues
pos = sorted([v for v in LEVELS if ideal_residue(v) >= 0], key=ideal_residue, reverse=True)
neg = sorted([v for v in LEVELS if ideal_residue(v) < 0], key=ideal_residue)
order = []
while pos or neg:
    if pos:
        order.append(pos.pop(0))
    if neg:
        order.append(neg.pop(0))
seq = [0.0] * WARMUP + order
N = len(seq)

pwl = ['+ 0 0']
prev = 0.0
for n, v in enumerate(seq):
    if n == 0 or v == prev:
        continue
    pwl.append('+ {(%d-0.25)*tc} %.6f {(%d-0.25)*tc+1n} %.6f' % (n, prev, n, v))
    prev = v

deck = (deck_front.front('* stage_mc: short stage run under mismatch, residue error less a line in each code region', 'stage_mc_deck.py') + r"""
.param nconv=%(N)d
* conversion plan, read by benches/stage_mc_post.py: conversion n samples at n*T + T/2 - 0.55 ns
* and is read at n*T + T - 0.55 ns
.param mc_warmup=%(W)d mc_levels=%(L)d

* supplies, references, bias
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vrefp vrefp 0 0.75
Vrefn vrefn 0 0.35
Vvcm  vcm   0 0.55
Ibias vdda ibias {10u*fclk/25e6}

* clocks
""" + deck_front.clocks() + r"""

* input from 50 ohm per side; Vs changes in mid p2
Vs vs 0 PWL(
%(pwl)s
+ )
Bsp sp 0 V = 0.55 + v(vs)/2
Bsn sn 0 V = 0.55 - v(vs)/2
Rsp sp vinp 50
Rsn sn vinn 50

* reset: released in the first conversion's p1
Vrstb rstb 0 PWL(0 0 {tc/4} 0 {tc/4+100p} {vddd})
""" + deck_front.stage() + r"""

* load: the next stage's half-size sampling network, closed in our p2
Vlg  lg  0 PULSE(0 {vddd} {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
Vlgb lgb 0 PULSE({vddd} 0 {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
Vlb  lb  0 0.25
Xload voutp voutn lg lgb lb vdda 0 next_stage

* the stage bench's step settings (checked there against reltol 1e-4 and xtrtol 1)
* gshunt: one mismatch sample at slow_cold found no operating point (gmin and source stepping
* failed); 1 pS to ground at every node lets it converge and moves the summing node by nV
.option xtrtol=7 reltol=1e-3 gshunt=1e-12
.tran 1n {nconv*tc}
.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(d1) v(d0)
run
let vid = v(vinp) - v(vinn)
let vod = v(voutp) - v(voutn)
let voc = (v(voutp) + v(voutn))/2
set wr_singlescale
set wr_vecnames
wrdata stage_mc_wave.txt vid vod voc v(d1) v(d0)
echo "stage_mc deck done"
.endc
.end
""") % dict(N=N, W=WARMUP, L=len(LEVELS), pwl='\n'.join(pwl))
open(args.out, 'w').write(deck)
print(args.out, N, 'conversions')
