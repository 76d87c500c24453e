* cm_loop: common-mode loop gain at the cmo/cmi break, amplify (p2) and reset (p1) copies
* Middlebrook's double injection as in ota_loop. The p1 loop is cut by the refresh switch and
* may never cross 0 dB, in which case pm_deg is the p2 margin. A p2 loop that does not cross, or
* whose servo can't hold the output at vcm, prints no margin, so the row fails.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.param fclk=25e6
.param cunit=15.22u
.include cells/ota_core.spice
.include cells/mdac.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvcm vcm 0 0.55
vvrp vrefp 0 0.75
vvrn vrefn 0 0.35
vin_p vinp 0 0.55
vin_n vinn 0 0.55
von on 0 {vddd}
voff off 0 0
* DAC gates, D = 0 (copy A): half a to vrefp, half b to vrefn; copy B: all DAC switches off
vrph_a rph_a 0 0
vrph_b rph_b 0 {vddd}
vrnh_a rnh_a 0 0
vrnh_b rnh_b 0 {vddd}

* ================= copy A: p2 =================
iiba vdda a_ibias {10u*fclk/25e6}
XCl1pa a_outp vss cap_cmim w={cunit} l={cunit}
XCl2pa a_outp vss cap_cmim w={cunit} l={cunit}
XCl1na a_outn vss cap_cmim w={cunit} l={cunit}
XCl2na a_outn vss cap_cmim w={cunit} l={cunit}
* wire loads of the nets between leaves, as in cells/stage.spice
Cw_xpa a_xp vss 4f
Cw_xna a_xn vss 4f
Cw_outpa a_outp vss 31f
Cw_outna a_outn vss 31f
Xmdaca vinp vinn a_xp a_xn a_outp a_outn vcm a_vcmi vrefp vrefn off on off on off
+ rph_a rph_b rph_a rph_b rnh_a rnh_b rnh_a rnh_b vdda vddd vss mdac
xduta a_xn a_xp a_outp a_outn a_ibias off vss a_vcmi a_cmo a_cmi a_bn_p a_bn_n a_bn_p a_bn_n
+ a_bp_p a_bp_n a_bp_p a_bp_n vdda vss ota_core
* break: a = cmo, b = cmi
vta a_cmi a_cmo dc 0 ac 0
ita 0 a_cmo dc 0 ac 0
lxpa a_xp a_vcmi 1e15
lxna a_xn a_vcmi 1e15
bsca a_sc 0 v=0.3 + 0.3*tanh(100*(0.5*(v(a_outp)+v(a_outn)) - v(vcm)))
lsca a_sc a_cmo 1e15
vbst vbst 0 {0.88*vddd}
bbgp a_bgp 0 v=v(a_outp) + v(vbst)
bbgn a_bgn 0 v=v(a_outn) + v(vbst)
lbgp a_bgp xmdaca.xsw.xbsp.g 1e15
lbgn a_bgn xmdaca.xsw.xbsn.g 1e15

* ================= copy B: p1 =================
iibb vdda b_ibias {10u*fclk/25e6}
* wire loads of the nets between leaves, as in cells/stage.spice
Cw_xpb b_xp vss 4f
Cw_xnb b_xn vss 4f
Cw_outpb b_outp vss 31f
Cw_outnb b_outn vss 31f
Xmdacb vinp vinn b_xp b_xn b_outp b_outn vcm b_vcmi vrefp vrefn on off on off on
+ on on on on off off off off vdda vddd vss mdac
xdutb b_xn b_xp b_outp b_outn b_ibias on vss b_vcmi b_cmo b_cmi b_bn_p b_bn_n b_bn_p b_bn_n
+ b_bp_p b_bp_n b_bp_p b_bp_n vdda vss ota_core
vtb b_cmi b_cmo dc 0 ac 0
itb 0 b_cmo dc 0 ac 0
* no servo here: in p1 the CMFB's refresh switch holds cmo on vbn

.nodeset v(a_cmo)=0.28 v(a_outp)=0.55 v(a_outn)=0.55 v(a_bn_p)=0.52 v(a_bn_n)=0.52 v(a_bp_p)=0.48 v(a_bp_n)=0.48
.nodeset v(b_cmo)=0.28 v(b_bn_p)=0.52 v(b_bn_n)=0.52 v(b_bp_p)=0.48 v(b_bp_n)=0.48

* side instance: reads the bootstrapped gate voltage (p2 low 0..8 ns, then high)
vsp2 sp2 0 pwl(0 0 8n 0 8.1n {vddd})
vsp2b sp2b 0 pwl(0 {vddd} 8n {vddd} 8.1n 0)
vsout sout 0 0.55
* its top plates held on vcmi, as in amp_phase.inc
Xsws vinp vinn sxp sxn sout sout vcm a_vcmi vrefp vrefn off on on sp2 sp2b
+ vddd vddd vddd vddd 0 0 0 0 vdda vddd vss mdac
Csx1 sxp 0 1p
Csx2 sxn 0 1p

.control
set num_threads=1
* bootstrapped gate level from the side instance (1e15 H paths made small for this transient)
foreach l lxpa lxna lsca lbgp lbgn
  alter $l = 1e-6
end
tran 20p 20n
foreach l lxpa lxna lsca lbgp lbgn
  alter $l = 1e15
end
meas tran vboot find v(xsws.xsw.xbsp.g) at=19n
let vb = vboot - 0.55
alter vbst dc = vb
echo "bootstrap: gate - output = $&vb V"
op
let cma = 1000*(v(a_outp)+v(a_outn))/2
let cmb = 1000*(v(b_outp)+v(b_outn))/2
set out_cm_mv = $&cma
set out_cm_p1_mv = $&cmb
echo "op: p2 copy cmo = $&v(a_cmo) V, p1 copy cmo = $&v(b_cmo) V"
* the servo acts through the break: an output CM off vcm means the pins close no CM loop
set okflag = 1
if abs(cma - 1000*v(vcm)) > 5
  set okflag = 0
  echo "cm_loop: p2 operating point's output CM $&cma mV is off vcm: the CM loop is open"
end
if abs(cmb - 1000*v(vcm)) > 5
  set okflag = 0
  echo "cm_loop: p1 operating point's output CM $&cmb mV is off vcm: the CM loop is open"
end
if $okflag > 0
* voltage run
alter @vta[acmag] = 1
alter @vtb[acmag] = 1
ac dec 40 1 10g
let tva = -v(a_cmo)/v(a_cmi)
let tvb = -v(b_cmo)/v(b_cmi)
set pv = $curplot
alter @vta[acmag] = 0
alter @vtb[acmag] = 0
* current run
alter @ita[acmag] = 1
alter @itb[acmag] = 1
ac dec 40 1 10g
let iba = -i(vta)
let tia = (1 - iba)/iba
let ibb = -i(vtb)
let tib = (1 - ibb)/ibb
let ta = 1/(1/(1+{$pv}.tva) + 1/(1+tia)) - 1
let tb = 1/(1/(1+{$pv}.tvb) + 1/(1+tib)) - 1
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
meas ac cm_p2_dc_db find tadb at=10
meas ac cm_p1_dc_db find tbdb at=10
meas ac cm_p1_peak_db max tbdb
meas ac cm_p2_peak_db max tadb
set cm_p2_dc_db = $&cm_p2_dc_db
set cm_p1_dc_db = $&cm_p1_dc_db
set cm_p1_peak_db = $&cm_p1_peak_db
echo "cm_p2_dc_db = $cm_p2_dc_db"
echo "cm_p1_dc_db = $cm_p1_dc_db"
echo "out_cm_mv = $out_cm_mv"
echo "out_cm_p1_mv = $out_cm_p1_mv"
* p1: crossover only if its loop gain reaches 0 dB
let p1x = 0
if cm_p1_peak_db > 0
  meas ac fc1 when tbdb=0 fall=last
  meas ac ph1 find tbph when tbdb=0 fall=last
  let pm1 = 180 + ph1
  let f1m = fc1/1e6
  let p1x = 1
  set pm_p1_deg = $&pm1
  set cm_p1_ugf_mhz = $&f1m
  echo "pm_p1_deg = $pm_p1_deg"
  echo "cm_p1_ugf_mhz = $cm_p1_ugf_mhz"
else
  echo "cm_p1_peak_db = $cm_p1_peak_db"
  echo "note: p1 CM loop gain stays below 0 dB (no crossover, no margin); pm_deg = p2 margin"
end
* p2: must cross; a missing crossover is an opened or dead loop and voids the run
* a closed break divides the injected current between its two sides (about half into cmi
* at the crossover); if cmi takes under 10 % of it, the pins close no loop: no margin either
let ibam = mag(iba)
if cm_p2_peak_db > 0
  meas ac fc2 when tadb=0 fall=last
  meas ac ph2 find taph when tadb=0 fall=last
  meas ac ib2 find ibam when tadb=0 fall=last
  if ib2 < 0.1
    set okflag = 0
    echo "cm_loop: cmi takes $&ib2 of the injected current at the p2 crossover: the break closes no loop"
  end
  let pm2 = 180 + ph2
  let f2m = fc2/1e6
  set pm_p2_deg = $&pm2
  set cm_p2_ugf_mhz = $&f2m
  if $okflag > 0
    echo "pm_p2_deg = $pm_p2_deg"
    echo "cm_p2_ugf_mhz = $cm_p2_ugf_mhz"
  end
  let pmw = pm2
  if p1x > 0
    if pm1 < pm2
      let pmw = pm1
    end
  end
  if $okflag > 0
    set pm_deg = $&pmw
    echo "pm_deg = $pm_deg"
  end
else
  echo "cm_loop: p2 CM loop gain never reaches 0 dB (peak $&cm_p2_peak_db dB): no margin"
end
end
.endc
.end
