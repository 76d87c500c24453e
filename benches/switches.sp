* switches bench: worst on-resistance of each MDAC switch position over the swing at the run's
* corner, the bootstrap's peak voltages (oxide limit) and the sampling time constant.
* Ron = 1 mV / I at each bias point (deep triode). Bottom TG and Cf switch: 0.35..0.75 V.
* Top plate at vcmi, DAC PMOS at vrefp = 0.75 V, DAC NMOS at vrefn = 0.35 V, reset at vcm = 0.55 V.
* Hand run (from a folder with the kit's .spiceinit): ngspice -b switches.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/switches.spice
.param vdd=1.2 vddd=1.2
.param vcmi=0.25 vcm=0.55 vrefp=0.75 vrefn=0.35
.param fclk=25e6 tper={1/fclk}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vtp tpn 0 {tper}        ; carries the clock period into .control
von on 0 {vddd}
voff off 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vvrp vrefp 0 {vrefp}
vvrn vrefn 0 {vrefn}

* ---------- DC part: static gates, one instance per switch family ----------
* swept signal level (0.35..0.75 V)
vsig sig 0 0.55
* A: p1 on (bottom TGs and output reset), p1e on (top plates), p2 and DAC switches off.
*    vinp = sig; bsap forced at sig + 1 mV (unit TG), bfp at sig + 1 mV (double TG),
*    xp forced at vcmi + 1 mV (top-plate switch), voutp at vcm + 1 mV (reset)
XA sig a_vinn a_xp a_xn a_bsap a_bsbp a_bfp a_bsan a_bsbn a_bfn a_voutp a_voutn vcm vcmi vrefp vrefn
+ on off on off off on on on on on off off off off vdda vddd vss switches
vfa_bsap a_bsap sig 1m
vfa_bfp  a_bfp  sig 1m
vfa_xp   a_xp   vcmi 1m
vfa_vop  a_voutp vcm 1m
* the rest of the instance's nets get DC paths (no current is read there)
va_vinn a_vinn 0 0.55
va_bsbp a_bsbp sig 0
va_bsan a_bsan 0 0.55
va_bsbn a_bsbn 0 0.55
va_bfn  a_bfn 0 0.55
va_von  a_voutn 0 0.55
va_xn   a_xn 0 0.25
* D: all phases off; DAC PMOS of half a (rph_ap low) and NMOS of half b (rnh_bp high) on.
*    bsap forced at vrefp - 1 mV, bsbp at vrefn + 1 mV
XD d_vinp d_vinn d_xp d_xn d_bsap d_bsbp d_bfp d_bsan d_bsbn d_bfn d_voutp d_voutn vcm vcmi vrefp vrefn
+ off on off on off on off on on on off on off off vdda vddd vss switches
vfd_bsap d_bsap vrefp -1m
vfd_bsbp d_bsbp vrefn 1m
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

* ---------- transient part: bootstrapped Cf switch, clocked into p2 ----------
* p1 and p2 clocked (p1e held low) with 100 ps edges at {fclk} (high T/2+0.25n to T-0.25n), read
* 0.3 ns before the second p2 falls; five instances x two halves
* cover voutp/voutn = 0.35..0.75 V in 50 mV steps (0.55 V twice). bf is forced 1 mV above vout.
vp1  p1  0 pulse({vddd} 0 {tper/2-0.25n} 100p 100p {tper/2+0.4n} {tper})
vp1b p1b 0 pulse(0 {vddd} {tper/2-0.25n} 100p 100p {tper/2+0.4n} {tper})
vp2  p2  0 pulse(0 {vddd} {tper/2+0.25n} 100p 100p {tper/2-0.6n} {tper})
vp2b p2b 0 pulse({vddd} 0 {tper/2+0.25n} 100p 100p {tper/2-0.6n} {tper})
.subckt bootcell lp ln vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p2 p2b hi lo
X1 vcm vcm xp xn bsap bsbp bfp bsan bsbn bfn op on vcm vcmi vrefp vrefn
+ p1 p1b lo hi p2 p2b hi hi hi hi lo lo lo lo vdda vddd vss switches
vop op lp 0
von on ln 0
vfp bfp op 1m
vfn bfn on 1m
rxp xp 0 1g
rxn xn 0 1g
rap bsap 0 1g
rbp bsbp 0 1g
ran bsan 0 1g
rbn bsbn 0 1g
.ends bootcell
vl1 l1 0 0.35
vl2 l2 0 0.40
vl3 l3 0 0.45
vl4 l4 0 0.50
vl5 l5 0 0.55
vl6 l6 0 0.60
vl7 l7 0 0.65
vl8 l8 0 0.70
vl9 l9 0 0.75
XB1 l1 l2 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p2 p2b on off bootcell
XB2 l3 l4 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p2 p2b on off bootcell
XB3 l5 l6 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p2 p2b on off bootcell
XB4 l7 l8 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p2 p2b on off bootcell
XB5 l9 l5 vdda vddd vss vcm vcmi vrefp vrefn p1 p1b p2 p2b on off bootcell

* ---------- transient part: sampling network (p1, p1e on) ----------
* 50 ohm source steps 0.4 V; Cs halves 0.3 pF each and Cf 0.6 pF per side (bench-side caps)
vstep st 0 pulse(0.35 0.75 1n 10p 10p 100n 200n)
rsrc st s_vinp 50
XS s_vinp s_vinn s_xp s_xn s_bsap s_bsbp s_bfp s_bsan s_bsbn s_bfn s_voutp s_voutn vcm vcmi vrefp vrefn
+ on off on off off on on on on on off off off off vdda vddd vss switches
cs_a s_bsap s_xp 0.3p
cs_b s_bsbp s_xp 0.3p
cs_f s_bfp  s_xp 0.6p
vs_vinn s_vinn 0 0.55
cs_an s_bsan s_xn 0.3p
cs_bn s_bsbn s_xn 0.3p
cs_fn s_bfn  s_xn 0.6p
rs_vop s_voutp 0 1g
rs_von s_voutn 0 1g

.control
set num_threads=1
option method=gear reltol=1e-4
* ---- DC sweep ----
save i(vfa_bsap) i(vfa_bfp) i(vfa_xp) i(vfa_vop) i(vfd_bsap) i(vfd_bsbp) tpn
dc vsig 0.35 0.75 0.005
let r_tg = abs(1m/i(vfa_bsap))
let r_tgf = abs(1m/i(vfa_bfp))
let r_top = abs(1m/i(vfa_xp))
let r_rst = abs(1m/i(vfa_vop))
let r_dp = abs(1m/i(vfd_bsap))
let r_dn = abs(1m/i(vfd_bsbp))
let ron_bottom_ohm = vecmax(r_tg)
let ron_bottom_cf_ohm = vecmax(r_tgf)
let ron_top_ohm = vecmax(r_top)
let ron_reset_ohm = vecmax(r_rst)
let ron_dacp_ohm = vecmax(r_dp)
let ron_dacn_ohm = vecmax(r_dn)
* ---- bootstrap transient: two p2 phases, Ron read late in the second ----
let tper = v(tpn)[0]
let tstop = 2*tper
let tread = 2*tper - 0.55e-9
set tstop_s = $&tstop
set tread_s = $&tread
set fig_ron_bottom_ohm = $&ron_bottom_ohm
set fig_ron_bottom_cf_ohm = $&ron_bottom_cf_ohm
set fig_ron_top_ohm = $&ron_top_ohm
set fig_ron_reset_ohm = $&ron_reset_ohm
set fig_ron_dacp_ohm = $&ron_dacp_ohm
set fig_ron_dacn_ohm = $&ron_dacn_ohm
delete all
save all
tran 5p $tstop_s 0 20p
meas tran rb1p find i(v.xb1.vfp) at=$tread_s
meas tran rb1n find i(v.xb1.vfn) at=$tread_s
meas tran rb2p find i(v.xb2.vfp) at=$tread_s
meas tran rb2n find i(v.xb2.vfn) at=$tread_s
meas tran rb3p find i(v.xb3.vfp) at=$tread_s
meas tran rb3n find i(v.xb3.vfn) at=$tread_s
meas tran rb4p find i(v.xb4.vfp) at=$tread_s
meas tran rb4n find i(v.xb4.vfn) at=$tread_s
meas tran rb5p find i(v.xb5.vfp) at=$tread_s
let ib = vector(9)
let ib[0] = abs(rb1p)
let ib[1] = abs(rb1n)
let ib[2] = abs(rb2p)
let ib[3] = abs(rb2n)
let ib[4] = abs(rb3p)
let ib[5] = abs(rb3n)
let ib[6] = abs(rb4p)
let ib[7] = abs(rb4n)
let ib[8] = abs(rb5p)
let ron_cf_ohm = 1m/vecmin(ib)
* peak gate-source and gate-drain of the main switch, and every device's |Vds|, |Vgs|, |Vgd|
let vgsm = 0
let vmx = 0
foreach side p n
foreach cell xb1 xb2 xb3 xb4 xb5
  set inst = {$cell}.x1.xbs{$side}
  let sa = v({$cell}.bf{$side})
  let sb = v({$cell}.o{$side})
  let g = v({$inst}.g)
  let bt = v({$inst}.bt)
  let bb = v({$inst}.bb)
  let n3 = v({$inst}.n3)
  let gc = v({$inst}.gc)
  let vd = v(vddd)
  let c2 = v(p2)
  let c2b = v(p2b)
  let c1 = v(p1)
* main switch Ms: gate-source and gate-drain
  let m = vecmax(abs(g-sa))
  let vgsm = (m + vgsm + abs(m - vgsm))/2
  let m = vecmax(abs(g-sb))
  let vgsm = (m + vgsm + abs(m - vgsm))/2
  let vmx = (vgsm + vmx + abs(vgsm - vmx))/2
* every device's |Vds|, |Vgs|, |Vgd| (pairs of its terminals), and the cap:
* Ms: a g b | M1: vddd g bt | M2: bb p1 0 | M3: g n3 bt | M4: bb g b | M4b: b p2 bb
* M5: n3 p2 vddd | M6: n3 p2 bb | M7: n3 g bb | M8: g vddd gc | M9: gc p2b 0 | Cb: bt bb
  let m = vecmax(abs(sa-sb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(vd-bt))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(g-bt))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(g-vd))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(bb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c1-bb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c1))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(n3-bt))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(n3-g))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(bb-sb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(g-bb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(g-sb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c2-bb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c2-sb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(n3-vd))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c2-vd))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c2-n3))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(n3-bb))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(g-gc))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(vd-gc))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(gc))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c2b-gc))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(c2b))
  let vmx = (m + vmx + abs(m - vmx))/2
  let m = vecmax(abs(bt-bb))
  let vmx = (m + vmx + abs(m - vmx))/2
end
end
let boot_vgs_max_v = vgsm
let boot_vmax_v = vmx
set fig_ron_cf_ohm = $&ron_cf_ohm
set fig_boot_vgs_max_v = $&boot_vgs_max_v
set fig_boot_vmax_v = $&boot_vmax_v
* ---- sampling time constant ----
destroy all
save s_bfp s_bsap s_xp
tran 2p 12n 0 5p
let vcf = v(s_bfp)-v(s_xp)
let vca = v(s_bsap)-v(s_xp)
let v0f = vcf[0]
meas tran vf_end find vcf at=11.9n
meas tran va_end find vca at=11.9n
let lvlf = v0f + 0.632*(vf_end - v0f)
let lvla = v0f + 0.632*(va_end - v0f)
meas tran t63f when vcf=lvlf rise=1
meas tran t63a when vca=lvla rise=1
let tau_f = t63f - 1n
let tau_a = t63a - 1n
let tau_sample_ns = 1e9*(tau_f + tau_a + abs(tau_f - tau_a))/2
echo "ron_bottom_ohm = $fig_ron_bottom_ohm"
echo "ron_bottom_cf_ohm = $fig_ron_bottom_cf_ohm"
echo "ron_top_ohm = $fig_ron_top_ohm"
echo "ron_cf_ohm = $fig_ron_cf_ohm"
echo "ron_dacp_ohm = $fig_ron_dacp_ohm"
echo "ron_dacn_ohm = $fig_ron_dacn_ohm"
echo "ron_reset_ohm = $fig_ron_reset_ohm"
echo "boot_vgs_max_v = $fig_boot_vgs_max_v"
echo "boot_vmax_v = $fig_boot_vmax_v"
echo "tau_sample_ns = $&tau_sample_ns"
.endc
.end
