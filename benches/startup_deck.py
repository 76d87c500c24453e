#!/usr/bin/env python3
"""Writes benches/startup.sp, which is committed: edit this file and run it from the project root.

The input visits both swing ends and all three code regions from the first clock, so a stuck
core can't score. With pdon = 1 the run goes on into four power-down cases (powerdown_post.py).
"""
import argparse

import deck_front
from powerdown_post import CASES, case_starts

parser = argparse.ArgumentParser()
parser.add_argument("--tail", type=int, default=24, help="conversions after the slow ramp ends")
parser.add_argument("--recovery", type=int, default=14, help="conversions after each power-down")
parser.add_argument("--out", default="benches/startup.sp")
args = parser.parse_args()

RAMPS = (200e-9, 1e-6)
LEVELS = [0.39, -0.05, -0.39, 0.25, 0.05, -0.25]
T25 = 40e-9
STARTS = case_starts(args.recovery)
PD_LEN = STARTS[-1][0] + STARTS[-1][1]
first = int(round(min(RAMPS) / T25)) + args.tail
nconv = max(int(round(max(RAMPS) / T25)) + args.tail, first + PD_LEN)

pdw, runw, holdw, hostw = ['+ 0 0'], ['+ 0 1'], ['+ 0 1'], ['+ 0 1']
held = 1
for (name, up, down, stop, start, hold, host, _, _), (case_start, _) in zip(CASES, STARTS):
    k = '(k0+%d)' % case_start
    pdw.append('+ {(%s+%g)*tc} 0 {(%s+%g)*tc+100p} 1 {(%s+%g)*tc} 1 {(%s+%g)*tc+100p} 0'
               % (k, up, k, up, k, down, k, down))
    if not host:
        hostw.append('+ {(%s+%g)*tc} 1 {(%s+%g)*tc+100p} 0 {(%s+%g)*tc} 0 {(%s+%g)*tc+100p} 1'
                     % (k, up, k, up, k, down, k, down))
    if stop >= 0:
        runw.append('+ {(%s+%g)*tc} 1 {(%s+%g)*tc+1p} 0 {(%s+%g)*tc} 0 {(%s+%g)*tc+1p} 1'
                    % (k, stop, k, stop, k, start, k, start))
        holdw.append('+ {(%s+%g)*tc} %d {(%s+%g)*tc+1p} %d' % (k, stop - 0.1, held, k, stop - 0.1, hold))
        held = hold

pwl = ['+ 0 %.6f' % LEVELS[0]]
for n in range(1, nconv):
    a, b = LEVELS[(n - 1) % len(LEVELS)], LEVELS[n % len(LEVELS)]
    pwl.append('+ {(%d-0.25)*tc} %.6f {(%d-0.25)*tc+1n} %.6f' % (n, a, n, b))

deck = (deck_front.front('* startup bench: the whole first stage powered up from zero charge', 'startup_deck.py') + r"""
.param tramp=%(slow)g tail=%(tail)d pdon=0
* power-down cases from conversion k0, after the fast ramp's tail (powerdown_post.py)
* k0 is a whole number of conversions (floor(x + 0.5): numparam has no round)
.param k0={floor(tramp/tc+0.5)+tail} recovery=%(recovery)d pdlen=%(pdlen)d

* supplies, references, bias and common-mode levels, ramped from 0
Vr    r     0 PWL(0 0 {tramp} 1)
Vdda  vdda  0 PWL(0 0 {tramp} {vdd})
Vddd  vddd  0 PWL(0 0 {tramp} {vddd})
Vrefp vrefp 0 PWL(0 0 {tramp} 0.75)
Vrefn vrefn 0 PWL(0 0 {tramp} 0.35)
Vvcm  vcm   0 PWL(0 0 {tramp} 0.55)
Vlb   lb    0 PWL(0 0 {tramp} 0.25)
* the host's bias, from its own supply, switched off in power-down (but in the stopped_high case)
Vbsup vbsup 0 PWL(0 0 {tramp} {vdd})
Bib   vbsup ibh I = {10u*fclk/25e6}*v(r)*(1 - {pdon}*(1 - v(host)))
Vmib  ibh ibias 0
Vhost host 0 PWL(
%(host)s
+ )

* clocks at the plan's instants (100 ps edges) from t = 0, at the ramping vddd
Vc1  c1  0 PULSE(1 0 {tc/2-0.3n} 100p 100p {tc/2+0.4n} {tc})
Vc1e c1e 0 PULSE(1 0 {tc/2-0.6n} 100p 100p {tc/2+0.7n} {tc})
Vc2  c2  0 PULSE(0 1 {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
* stopped (run = 0) at the held level; each source has a 0 V ammeter to its pin
Vrun run 0 PWL(
%(run)s
+ )
Vhold hold 0 PWL(
%(hold)s
+ )
Brn rn 0 V = 1 - {pdon}*(1 - v(run))
Bp1s p1s 0 V = v(vddd)*(v(rn)*v(c1) + (1-v(rn))*v(hold))
Bp1es p1es 0 V = v(vddd)*(v(rn)*v(c1e) + (1-v(rn))*v(hold))
Bp2s p2s 0 V = v(vddd)*(v(rn)*v(c2) + (1-v(rn))*(1-v(hold)))
Vmp1 p1s p1 0
Vmp1e p1es p1e 0
Vmp2 p2s p2 0
* the next stage's own clocks
Bp2l p2l 0 V = v(p2s)
Bp2b p2b 0 V = v(vddd) - v(p2s)

* input levels, one a conversion, changed in mid p2, around the ramping vcm; 50 ohm per side
Vs vs 0 PWL(
%(pwl)s
+ )
Bsp sp 0 V = v(r)*0.55 + v(vs)/2*v(r)
Bsn sn 0 V = v(r)*0.55 - v(vs)/2*v(r)
Rsp sp vinp 50
Rsn sn vinn 50

* reset: held low through the supply ramp, released in the next p1
Vcr cr 0 PWL(0 0 {tramp+tc/4} 0 {tramp+tc/4+100p} 1)
Brstb rstbs 0 V = v(vddd)*v(cr)
Vmrstb rstbs rstb 0
Vpdw pdw 0 PWL(
%(pd)s
+ )
Bpd pds 0 V = {pdon}*v(vddd)*v(pdw)
Vmpd pds pd 0
Xdut vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 pd rstb d1 d0 vdda vddd 0 stage

* load: the next stage's half-size sampling network, closed in our p2
Xload voutp voutn p2l p2b lb vdda 0 next_stage

* probes
""" + deck_front.probes() + r"""* a select while p1 is high, p1 and p2 overlapping
Bsp1 selp1 0 V = u(v(xdut.p1i)-vddd/2)*v(nsel)
Bovl ovl 0 V = u(v(xdut.p1i)-vddd/2)*u(v(xdut.p2i)-vddd/2)

.option xtrtol=7 reltol=1e-3
.tran 1n {tramp+tail*tc+pdon*pdlen*tc} uic
.control
save v(vs) v(voutp) v(voutn) v(d1) v(d0) v(pd) v(ibias) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm)
+ i(vmp1) i(vmp1e) i(vmp2) i(vmpd) i(vmrstb) i(vmib) v(dov) v(selp1) v(ovl) v(nsel)
run
let vod = v(voutp) - v(voutn)
let voc = (v(voutp) + v(voutn))/2
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vs) vod voc v(d1) v(d0) v(pd) v(ibias) i(vdda) i(vddd) i(vrefp)
+ i(vrefn) i(vvcm) i(vmp1) i(vmp1e) i(vmp2) i(vmpd) i(vmrstb) i(vmib) v(dov) v(selp1) v(ovl) v(nsel)
echo "startup deck done"
.endc
.end
""") % dict(slow=RAMPS[1], tail=args.tail, pwl='\n'.join(pwl), recovery=args.recovery, pdlen=PD_LEN,
          pd='\n'.join(pdw), host='\n'.join(hostw), run='\n'.join(runw), hold='\n'.join(holdw))
open(args.out, 'w').write(deck)
print(args.out, nconv, 'conversions at most')
