* switches: worst on-resistance of each switch over the swing, peak terminal voltages, sampling tau
* Ron is 1 mV over the current at each bias point. Bootstrapped switches are read in a clocked
* transient, the others in a DC sweep. benches/switches_post.py reads switches.raw.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../cells/switches.spice
.param vdd=1.2 vddd=1.2
.param vcmi=0.25 vcm=0.55 vrefp=0.75 vrefn=0.35
.param fclk=25e6 tper={1/fclk}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vtp tpn 0 {tper}
von on 0 {vddd}
voff off 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vvrp vrefp 0 {vrefp}
vvrn vrefn 0 {vrefn}

* static part: top plate, output reset, DAC switches
vsig sig 0 0.55
* A: p1e on (top plates), p1 on for the output reset only (the bootstraps stay idle: p1b on)
*    xp forced at vcmi + 1 mV, voutp at vcm + 1 mV
XA a_vinp a_vinn a_xp a_xn a_bsap a_bsbp a_bfp a_bsan a_bsbn a_bfn a_voutp a_voutn vcm vcmi vrefp vrefn
+ on on on off on on on on on off off off off vdda vddd vss switches
vfa_xp   a_xp   vcmi 1m
vfa_vop  a_voutp vcm 1m
va_vinp a_vinp 0 0.55
va_vinn a_vinn 0 0.55
va_bsap a_bsap 0 0.55
va_bsbp a_bsbp 0 0.55
va_bfp  a_bfp 0 0.55
va_bsan a_bsan 0 0.55
va_bsbn a_bsbn 0 0.55
va_bfn  a_bfn 0 0.55
va_von  a_voutn 0 0.55
va_xn   a_xn 0 0.25
* D: all phases off; DAC PMOS of half a (rph_ap low) and NMOS of half b (rnh_bp high) on
vfd_bsap d_bsap vrefp -1m
vfd_bsbp d_bsbp vrefn 1m
XD d_vinp d_vinn d_xp d_xn d_bsap d_bsbp d_bfp d_bsan d_bsbn d_bfn d_voutp d_voutn vcm vcmi vrefp vrefn
+ off on off off on off on on on off on off off vdda vddd vss switches
vd_vinp d_vinp 0 0.55
vd_vinn d_vinn 0 0.55
rd_xp d_xp 0 1g
rd_xn d_xn 0 1g
rd_bfp d_bfp 0 1g
rd_bsan d_bsan 0 1g
rd_bsbn d_bsbn 0 1g
rd_bfn d_bfn 0 1g
rd_vop d_voutp 0 1g
rd_von d_voutn 0 1g

* clocked part: the plan's phases with 100 ps edges, both low at t = 0 (boost caps charged)
vp1   p1   0 pulse(0 {vddd} 0.2n 100p 100p {tper/2-0.6n} {tper})
vp1b  p1b  0 pulse({vddd} 0 0.2n 100p 100p {tper/2-0.6n} {tper})
vp1e  p1e  0 pulse(0 {vddd} 0.2n 100p 100p {tper/2-0.9n} {tper})
vp2   p2   0 pulse(0 {vddd} {tper/2+0.2n} 100p 100p {tper/2-0.6n} {tper})
vp2b  p2b  0 pulse({vddd} 0 {tper/2+0.2n} 100p 100p {tper/2-0.6n} {tper})

* level cells: input and output of both sides at one level each; every bottom plate forced
* 1 mV above it, read late in the second p1 (bottom switches) and late in the second p2 (Cf)
.subckt levelcell lp ln vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b hi lo
X1 lp ln xp xn bsap bsbp bfp bsan bsbn bfn lp ln vcm vcmi vrefp vrefn
+ p1 p1b p1e p2 p2b hi hi hi hi lo lo lo lo vdda vddd vss switches
vfap bsap lp 1m
vfbp bsbp lp 1m
vffp bfp  lp 1m
vfan bsan ln 1m
vfbn bsbn ln 1m
vffn bfn  ln 1m
rxp xp 0 1g
rxn xn 0 1g
.ends levelcell
vl1 l1 0 0.35
vl2 l2 0 0.40
vl3 l3 0 0.45
vl4 l4 0 0.50
vl5 l5 0 0.55
vl6 l6 0 0.60
vl7 l7 0 0.65
vl8 l8 0 0.70
vl9 l9 0 0.75
XB1 l1 l2 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b on off levelcell
XB2 l3 l4 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b on off levelcell
XB3 l5 l6 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b on off levelcell
XB4 l7 l8 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b on off levelcell
XB5 l9 l1 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b on off levelcell

* sampling network: 50 ohm source, full-scale step in the second p1 (0.35 -> 0.75 V on p,
* 0.75 -> 0.35 V on n), Cs halves and Cf on a held top plate, DAC at D = 0 and Cf to the
* output extremes in p2
vstp stp 0 pulse(0.35 0.75 {tper+5n} 10p 10p 100n 200n)
vstn stn 0 pulse(0.75 0.35 {tper+5n} 10p 10p 100n 200n)
rsrcp stp s_vinp 50
rsrcn stn s_vinn 50
XS s_vinp s_vinn s_x s_x s_bsap s_bsbp s_bfp s_bsan s_bsbn s_bfn s_voutp s_voutn vcm vcmi vrefp vrefn
+ p1 p1b p1e p2 p2b p2b on p2b on off p2 off p2 vdda vddd vss switches
vs_x s_x 0 {vcmi}
cs_a s_bsap s_x 0.35p
cs_b s_bsbp s_x 0.35p
cs_f s_bfp  s_x 0.7p
cs_an s_bsan s_x 0.35p
cs_bn s_bsbn s_x 0.35p
cs_fn s_bfn  s_x 0.7p
vs_vop s_voutp 0 0.75
vs_von s_voutn 0 0.35

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vfa_xp) i(vfa_vop) i(vfd_bsap) i(vfd_bsbp) tpn
dc vsig 0.35 0.75 0.05
let ron_top_ohm = vecmax(abs(1m/i(vfa_xp)))
let ron_reset_ohm = vecmax(abs(1m/i(vfa_vop)))
let ron_dacp_ohm = vecmax(abs(1m/i(vfd_bsap)))
let ron_dacn_ohm = vecmax(abs(1m/i(vfd_bsbp)))
let tper = v(tpn)[0]
let tstop = 2*tper
let tread1 = tper + tper/2 - 0.7e-9
let tread2 = 2*tper - 0.55e-9
let tstep = tper + 5e-9
let tpre = tstep - 0.1e-9
set tstep_s = $&tstep
set tpre_s = $&tpre
set tstop_s = $&tstop
set tread1_s = $&tread1
set tread2_s = $&tread2
set fig_ron_top_ohm = $&ron_top_ohm
set fig_ron_reset_ohm = $&ron_reset_ohm
set fig_ron_dacp_ohm = $&ron_dacp_ohm
set fig_ron_dacn_ohm = $&ron_dacn_ohm
delete all
save allv
* Steps up to 0.1 ns between edges: against 20 ps at fast every Ron agrees within 0.01 ohm and
* every terminal peak within 3 mV (1.5334 against 1.5303 V), at 29 % of the time points.
tran 5p $tstop_s 0 0.1n
let rbot = 0
let rbotf = 0
let rcf = 0
foreach cell xb1 xb2 xb3 xb4 xb5
  foreach side p n
    meas tran ia find i(v.{$cell}.vfa{$side}) at=$tread1_s
    meas tran ib find i(v.{$cell}.vfb{$side}) at=$tread1_s
    meas tran iff find i(v.{$cell}.vff{$side}) at=$tread1_s
    meas tran ic find i(v.{$cell}.vff{$side}) at=$tread2_s
    let r = 1m/abs(ia)
    let rbot = (r + rbot + abs(r - rbot))/2
    let r = 1m/abs(ib)
    let rbot = (r + rbot + abs(r - rbot))/2
    let r = 1m/abs(iff)
    let rbotf = (r + rbotf + abs(r - rbotf))/2
    let r = 1m/abs(ic)
    let rcf = (r + rcf + abs(r - rcf))/2
  end
end
let vcf = v(s_bfp) - v(s_x)
let vca = v(s_bsap) - v(s_x)
meas tran va0 find vca at=$tread1_s
meas tran vf0 find vcf at=$tpre_s
meas tran va1 find vca at=$tpre_s
meas tran vf_end find vcf at=$tread1_s
let lvlf = vf0 + 0.632*(vf_end - vf0)
let lvla = va1 + 0.632*(va0 - va1)
meas tran t63f when vcf=lvlf rise=1 from=$tpre_s
meas tran t63a when vca=lvla rise=1 from=$tpre_s
let tau_f = t63f - $tstep_s
let tau_a = t63a - $tstep_s
let tau_sample_ns = 1e9*(tau_f + tau_a + abs(tau_f - tau_a))/2
let g1 = v(xs.g1p) - v(s_vinp)
meas tran boot_vgs_track_v min g1 from=$tpre_s to=$tread1_s
set filetype=binary
write switches.raw
echo "ron_bottom_ohm = $&rbot"
echo "ron_bottom_cf_ohm = $&rbotf"
echo "ron_cf_ohm = $&rcf"
echo "ron_top_ohm = $fig_ron_top_ohm"
echo "ron_dacp_ohm = $fig_ron_dacp_ohm"
echo "ron_dacn_ohm = $fig_ron_dacn_ohm"
echo "ron_reset_ohm = $fig_ron_reset_ohm"
echo "tau_sample_ns = $&tau_sample_ns"
.endc
.end
