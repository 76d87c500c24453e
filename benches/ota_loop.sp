* ota_loop: main, booster and booster common-mode loop gains in the amplify configuration
* Middlebrook's double injection at each break (1/(1+T) = 1/(1+Tv) + 1/(1+Ti)), antisymmetric for
* the differential loops and in phase for a booster's common-mode loop. A loop that never
* crosses 0 dB, or whose break takes under 10 % of the injected current, prints no margin, so its
* row fails.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.param fclk=25e6
.include benches/amp_phase.inc

.control
set num_threads=1
* bootstrapped gate level from the side instance
* (the 1e15 H DC paths are shorts in this transient's own operating point; small values
* keep its matrix well conditioned)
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
* operating point
op
let cm = 1000*(v(outp)+v(outn))/2
set out_cm_mv = $&cm
let vodc = v(outp)-v(outn)
echo "op: vod = $&vodc V, cmo = $&v(cmo) V, vcmi = $&v(vcmi) V"
if abs(cm - 1000*v(vcm)) > 5
  echo "error: operating point's output CM $&cm mV is off vcm (R4): no valid operating point"
  let fail = no_valid_op + 0
end

* main loop
alter @vtmp[acmag] = 1
alter @vtmn[acmag] = -1
ac dec 40 1 10g
let tv = -v(xp)/v(gp)
set pv = $curplot
alter @vtmp[acmag] = 0
alter @vtmn[acmag] = 0
alter @itmp[acmag] = 1
alter @itmn[acmag] = -1
ac dec 40 1 10g
let ib = -i(vtmp)
let ia = 1 - ib
let ti = ia/ib
alter @itmp[acmag] = 0
alter @itmn[acmag] = 0
let t = 1/(1/(1+{$pv}.tv) + 1/(1+ti)) - 1
let tdb = db(t)
* cph unwraps from 1 Hz, where a drawn core's small asymmetry can start it a turn away, so
* every margin is folded into -180 to 180 deg
let tph = 180/pi*cph(t)
wrdata ota_loop_response.txt tdb tph
meas ac t0 find tdb at=10
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
let pm = 180 + phc
let pm = pm - 360*floor((pm + 180)/360)
let fcm = fc/1e6
set pm_deg = $&pm
set ugf_mhz = $&fcm

* boost_n loop
alter @vtnp[acmag] = 1
alter @vtnn[acmag] = -1
ac dec 40 1 10g
let tv = -v(bno_p)/v(cgn_p)
set pv = $curplot
alter @vtnp[acmag] = 0
alter @vtnn[acmag] = 0
alter @itnp[acmag] = 1
alter @itnn[acmag] = -1
ac dec 40 1 10g
let ib = -i(vtnp)
let ia = 1 - ib
let ti = ia/ib
alter @itnp[acmag] = 0
alter @itnn[acmag] = 0
let t = 1/(1/(1+{$pv}.tv) + 1/(1+ti)) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tn0 find tdb at=10
meas ac fcn when tdb=0 fall=last
meas ac phn find tph when tdb=0 fall=last
let pmn = 180 + phn
let pmn = pmn - 360*floor((pmn + 180)/360)
let fcnm = fcn/1e6
set boostn_pm_deg = $&pmn
set boostn_ugf_mhz = $&fcnm

* boost_p loop
alter @vtpp[acmag] = 1
alter @vtpn[acmag] = -1
ac dec 40 1 10g
let tv = -v(bpo_p)/v(cgp_p)
set pv = $curplot
alter @vtpp[acmag] = 0
alter @vtpn[acmag] = 0
alter @itpp[acmag] = 1
alter @itpn[acmag] = -1
ac dec 40 1 10g
let ib = -i(vtpp)
let ia = 1 - ib
let ti = ia/ib
let t = 1/(1/(1+{$pv}.tv) + 1/(1+ti)) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tp0 find tdb at=10
meas ac fcp when tdb=0 fall=last
meas ac php find tph when tdb=0 fall=last
let pmp = 180 + php
let pmp = pmp - 360*floor((pmp + 180)/360)
let fcpm = fcp/1e6
set boostp_pm_deg = $&pmp
set boostp_ugf_mhz = $&fcpm

alter @itpp[acmag] = 0
alter @itpn[acmag] = 0

* boost_n common-mode loop
* both halves injected in phase: the loop through the booster's own CM control (MR against
* the pair) and the main NMOS cascodes
alter @vtnp[acmag] = 1
alter @vtnn[acmag] = 1
ac dec 40 1 10g
let tv = -(v(bno_p)+v(bno_n))/(v(cgn_p)+v(cgn_n))
set pv = $curplot
alter @vtnp[acmag] = 0
alter @vtnn[acmag] = 0
alter @itnp[acmag] = 1
alter @itnn[acmag] = 1
ac dec 40 1 10g
let ib = -(i(vtnp)+i(vtnn))/2
let ti = (1 - ib)/ib
alter @itnp[acmag] = 0
alter @itnn[acmag] = 0
let t = 1/(1/(1+{$pv}.tv) + 1/(1+ti)) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac bncm_dc_db find tdb at=10
meas ac bncm_peak_db max tdb
set boostn_cm_dc_db = $&bncm_dc_db
set boostn_cm_peak_db = $&bncm_peak_db
set ncmx = 0
if bncm_peak_db > 0
  meas ac fcnc when tdb=0 fall=last
  meas ac phnc find tph when tdb=0 fall=last
  let ibm = mag(ib)
  meas ac ibnc find ibm when tdb=0 fall=last
  let pmnc = 180 + phnc
  let fcncm = fcnc/1e6
  set ncmx = 1
  if ibnc < 0.1
    set ncmx = 0
    echo "ota_loop: boost_n CM break takes $&ibnc of the injected current at the crossover: it closes no loop"
  end
  set boostn_cm_pm_deg = $&pmnc
  set boostn_cm_ugf_mhz = $&fcncm
else
  echo "ota_loop: boost_n CM loop gain stays below 0 dB (peak $&bncm_peak_db dB): no crossover, no margin"
end

* boost_p common-mode loop
alter @vtpp[acmag] = 1
alter @vtpn[acmag] = 1
ac dec 40 1 10g
let tv = -(v(bpo_p)+v(bpo_n))/(v(cgp_p)+v(cgp_n))
set pv = $curplot
alter @vtpp[acmag] = 0
alter @vtpn[acmag] = 0
alter @itpp[acmag] = 1
alter @itpn[acmag] = 1
ac dec 40 1 10g
let ib = -(i(vtpp)+i(vtpn))/2
let ti = (1 - ib)/ib
alter @itpp[acmag] = 0
alter @itpn[acmag] = 0
let t = 1/(1/(1+{$pv}.tv) + 1/(1+ti)) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac bpcm_dc_db find tdb at=10
meas ac bpcm_peak_db max tdb
set boostp_cm_dc_db = $&bpcm_dc_db
set boostp_cm_peak_db = $&bpcm_peak_db
set pcmx = 0
if bpcm_peak_db > 0
  meas ac fcpc when tdb=0 fall=last
  meas ac phpc find tph when tdb=0 fall=last
  let ibm = mag(ib)
  meas ac ibpc find ibm when tdb=0 fall=last
  let pmpc = 180 + phpc
  let fcpcm = fcpc/1e6
  set pcmx = 1
  if ibpc < 0.1
    set pcmx = 0
    echo "ota_loop: boost_p CM break takes $&ibpc of the injected current at the crossover: it closes no loop"
  end
  set boostp_cm_pm_deg = $&pmpc
  set boostp_cm_ugf_mhz = $&fcpcm
else
  echo "ota_loop: boost_p CM loop gain stays below 0 dB (peak $&bpcm_peak_db dB): no crossover, no margin"
end

echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "boostn_pm_deg = $boostn_pm_deg"
echo "boostn_ugf_mhz = $boostn_ugf_mhz"
echo "boostp_pm_deg = $boostp_pm_deg"
echo "boostp_ugf_mhz = $boostp_ugf_mhz"
echo "boostn_cm_dc_db = $boostn_cm_dc_db"
echo "boostp_cm_dc_db = $boostp_cm_dc_db"
echo "boostn_cm_peak_db = $boostn_cm_peak_db"
echo "boostp_cm_peak_db = $boostp_cm_peak_db"
if $ncmx > 0
  echo "boostn_cm_pm_deg = $boostn_cm_pm_deg"
  echo "boostn_cm_ugf_mhz = $boostn_cm_ugf_mhz"
end
if $pcmx > 0
  echo "boostp_cm_pm_deg = $boostp_cm_pm_deg"
  echo "boostp_cm_ugf_mhz = $boostp_cm_ugf_mhz"
end
if $ncmx > 0
  if $pcmx > 0
    let pmcm = $boostn_cm_pm_deg
    if $boostp_cm_pm_deg < $boostn_cm_pm_deg
      let pmcm = $boostp_cm_pm_deg
    end
    set boost_cm_pm_deg = $&pmcm
    echo "boost_cm_pm_deg = $boost_cm_pm_deg"
  end
end
echo "out_cm_mv = $out_cm_mv"
.endc
.end
