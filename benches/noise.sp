* noise: input-referred noise of the MDAC first stage, input_noise_uv = sqrt(v_amp^2 + v_ktc^2).
*   v_amp: the amplify phase's differential output noise from .noise, integrated over the whole
*     band it reaches (up to 100 GHz; the closed loop rolls off near 110 MHz), divided by the
*     closed-loop gain 2 (1 + Cs/Cf, drawn). Below about 1 kHz the static .noise no longer
*     represents the switched circuit: the input pair's gate leakage (~1 nS per gate) shunts
*     the summing node, whose charge the real circuit resets every cycle, so the analysis loses
*     the feedback there and shows open-loop 1/f noise (~1 mV at 1 Hz). The deck therefore
*     integrates the analysis from 10 kHz up, and stands in for 1 Hz..10 kHz with a 1/f
*     extrapolation of the 10..100 kHz decade at the closed-loop gain (four decades of the
*     same power, an overestimate since that decade also holds white noise):
*       v_amp^2 = [int(10 kHz..100 GHz) + 4 int(10..100 kHz)] / 4.
*     noise_lf_uv prints the extrapolated part alone.
*   v_ktc: the sampled noise of the drawn capacitors, v_ktc^2 = 2kT/(Cs + Cf) per the
*     differential input (Cs = Cf = 0.6 pF per side), at the run's temperature, read inside the
*     deck from a B-source with `temper` (the deck sets no .temp; signoff does).
* Prints noise_amp_uv, noise_lf_uv, noise_ktc_uv, input_noise_uv, out_cm_mv, temp_c.
* Amplify configuration as in ota_loop: Cs = Cf = 0.6 pF per side (cap_cmim 0.3 pF units), the
* real switches block static at p2 (Cf through the bootstrapped switch, D = 0), next stage's
* 0.6 pF per side as load, every R6 pair joined (the break sources of ota_loop stay at 0 V).
* Bench-side DC paths are noiseless inductors of 1e15 H (corners ~5 mHz): summing nodes to
* vcmi, the CMFB control node from a DC-only servo holding the output CM at vcm (R4), and the
* bootstrapped gates (value read from a side transient, as in ota_loop). Sparse solver (KLU off).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.param fclk=25e6
.include cells/ota_core.spice
.include cells/switches.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvcm vcm 0 0.55
vvrp vrefp 0 0.75
vvrn vrefn 0 0.35
iib vdda ibias {10u*fclk/25e6}
vin_p vinp 0 dc 0.55 ac 1   ; ac 1: .noise needs an AC input source (it is open in p2)
vin_n vinn 0 0.55
* clocks static at p2
vp1 p1 0 0
vp1b p1b 0 {vddd}
vp1e p1e 0 0
vp1eb p1eb 0 {vddd}
vp2 p2 0 {vddd}
vp2b p2b 0 0
* DAC gates, D = 0: half a to vrefp (PMOS on), half b to vrefn (NMOS on)
vrph_a rph_a 0 0
vrph_b rph_b 0 {vddd}
vrnh_a rnh_a 0 0
vrnh_b rnh_b 0 {vddd}

* ---- capacitor network (as in the stage: 0.3 pF units, w = l = 14.09 um) ----
.param cunit=14.09u
* Cs + Cf per side (four units) at the run's cap corner, from the kit's cap_cmim terms
* (area cap_carea per um2, edge 40 aF per um), for the sampled kT/C
bcs csum 0 v={4*(cap_carea*(cunit*1e6)*(cunit*1e6) + 40e-18*4*cunit*1e6)}
XCsap xp bsap cap_cmim w={cunit} l={cunit}
XCsbp xp bsbp cap_cmim w={cunit} l={cunit}
XCf1p xp bfp  cap_cmim w={cunit} l={cunit}
XCf2p xp bfp  cap_cmim w={cunit} l={cunit}
XCsan xn bsan cap_cmim w={cunit} l={cunit}
XCsbn xn bsbn cap_cmim w={cunit} l={cunit}
XCf1n xn bfn  cap_cmim w={cunit} l={cunit}
XCf2n xn bfn  cap_cmim w={cunit} l={cunit}
* next stage: half-size sampling network, 0.6 pF per side
XCl1p outp vss cap_cmim w={cunit} l={cunit}
XCl2p outp vss cap_cmim w={cunit} l={cunit}
XCl1n outn vss cap_cmim w={cunit} l={cunit}
XCl2n outn vss cap_cmim w={cunit} l={cunit}

Xsw vinp vinn xp xn bsap bsbp bfp bsan bsbn bfn outp outn vcm vcmi vrefp vrefn
+ p1 p1b p1e p1eb p2 p2b rph_a rph_b rph_a rph_b rnh_a rnh_b rnh_a rnh_b vdda vddd vss switches

* ---- OTA core: xp -> inn (gate gp), xn -> inp (gate gn) ----
xdut gn gp outp outn ibias p1 vcmi cmo cmo bno_p bno_n cgn_p cgn_n
+ bpo_p bpo_n cgp_p cgp_n vdda vss ota_core

* ---- break sources (DC 0: every pair joined at DC) ----
* main loop: a = summing node, b = OTA gate
vtmp gp xp dc 0 ac 0
vtmn gn xn dc 0 ac 0
itmp 0 xp dc 0 ac 0
itmn 0 xn dc 0 ac 0
* boost_n loop: a = booster output, b = NMOS cascode gate
vtnp cgn_p bno_p dc 0 ac 0
vtnn cgn_n bno_n dc 0 ac 0
itnp 0 bno_p dc 0 ac 0
itnn 0 bno_n dc 0 ac 0
* boost_p loop: a = booster output, b = PMOS cascode gate
vtpp cgp_p bpo_p dc 0 ac 0
vtpn cgp_n bpo_n dc 0 ac 0
itpp 0 bpo_p dc 0 ac 0
itpn 0 bpo_n dc 0 ac 0

* ---- operating point (R4) ----
lxp xp vcmi 1e15
lxn xn vcmi 1e15
bsc sc 0 v=0.3 + 0.3*tanh(100*(0.5*(v(outp)+v(outn)) - v(vcm)))
lsc sc cmo 1e15
vbst vbst 0 {0.88*vddd}
* the run's temperature (K) for kT/C
btk tk 0 v=temper + 273.15
bbgp bgp 0 v=v(outp) + v(vbst)
bbgn bgn 0 v=v(outn) + v(vbst)
lbgp bgp xsw.xbsp.g 1e15
lbgn bgn xsw.xbsn.g 1e15
.nodeset v(cmo)=0.28 v(outp)=0.55 v(outn)=0.55 v(bno_p)=0.52 v(bno_n)=0.52 v(bpo_p)=0.48 v(bpo_n)=0.48

* ---- side instance: reads the bootstrapped gate voltage (p2 low 0..8 ns, then high) ----
vsp2 sp2 0 pwl(0 0 8n 0 8.1n {vddd})
vsp2b sp2b 0 pwl(0 {vddd} 8n {vddd} 8.1n 0)
vsout sout 0 0.55
Xsws vinp vinn sxp sxn sbap sbbp sbfp sban sbbn sbfn sout sout vcm vcmi vrefp vrefn
+ p1 p1b p1e p1eb sp2 sp2b vddd vddd vddd vddd 0 0 0 0 vdda vddd vss switches
Csfp sbfp 0 0.6p
Csfn sbfn 0 0.6p
Csx1 sxp 0 1p
Csx2 sxn 0 1p
Csa sbap 0 0.3p
Csb sbbp 0 0.3p
Csc sban 0 0.3p
Csd sbbn 0 0.3p

.control
set num_threads=1
foreach l lxp lxn lsc lbgp lbgn
  alter $l = 1e-6
end
tran 20p 20n
foreach l lxp lxn lsc lbgp lbgn
  alter $l = 1e15
end
meas tran vboot find v(xsws.xbsp.g) at=19n
let vb = vboot - 0.55
alter vbst dc = vb
echo "bootstrap: gate - output = $&vb V"
op
let cm = 1000*(v(outp)+v(outn))/2
let tk = v(tk)
set tks = $&tk
let csd0 = v(csum)
set csds = $&csd0
set out_cm_mv = $&cm
let tc = tk - 273.15
set temp_c = $&tc
noise v(outp,outn) vin_p dec 20 1 100g
* spectrum in V/sqrt(Hz); points at f = 10^(k/20): k = 80 is 10 kHz, k = 100 is 100 kHz
setplot noise1
let cum = integ(onoise_spectrum^2)
let ntot = length(cum)
let p_hi = cum[ntot-1] - cum[80]
let p_dec = cum[100] - cum[80]
let vlf = 1e6*sqrt(4*p_dec)/2
let vamp = 1e6*sqrt(p_hi + 4*p_dec)/2
let vktc = 1e6*sqrt(2*1.380649e-23*$tks/$csds)
let vin = sqrt(vamp^2 + vktc^2)
echo "noise_amp_uv = $&vamp"
echo "noise_lf_uv = $&vlf"
echo "noise_ktc_uv = $&vktc"
echo "input_noise_uv = $&vin"
echo "out_cm_mv = $out_cm_mv"
echo "temp_c = $temp_c"
let csf = $csds*1e15
echo "cs_cf_side_ff = $&csf"
.endc
.end
