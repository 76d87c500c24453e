* noise: input-referred noise of the stage, amplify-phase .noise plus sampled kT/C
* Below about 1 kHz the static .noise loses the summing node to gate leakage, which the real
* circuit resets every cycle, so the band from 1 Hz to 10 kHz is a 1/f extrapolation of the
* 10 to 100 kHz decade (an overestimate). kT/C uses the run's temperature and cap corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.param fclk=25e6
.include benches/amp_phase.inc
.param vin_ac=1   ; .noise needs an AC input source (the input is open in p2)
* Cs + Cf per side (four units) at the run's cap corner, from the kit's cap_cmim terms
* (area cap_carea per um2, edge 40 aF per um), for the sampled kT/C
bcs csum 0 v={4*(cap_carea*(cunit*1e6)*(cunit*1e6) + 40e-18*4*cunit*1e6)}
* the run's temperature (K) for kT/C
btk tk 0 v=temper + 273.15

.control
set num_threads=1
foreach l lxp lxn lsc lbgp lbgn
  alter $l = 1e-6
end
tran 20p 20n
foreach l lxp lxn lsc lbgp lbgn
  alter $l = 1e15
end
meas tran vboot find v(xsws.xsw.xbsp.g) at=19n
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
