* ota_gain: open-loop gain of the OTA core at the centre and both ends of the swing
* A DC-only servo through 1 GH and 1 F sets the differential output, and one through 1e15 H
* holds the output common mode at vcm on the capacitor-only CMFB node. The gain is read at 1 Hz,
* far above both servo corners. p2_mhz is where the phase has fallen 45 deg below -90 deg.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.param fclk=25e6
.include cells/ota_core.spice

vdda vdda 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.55
iib vdda ibias {10u*fclk/25e6}
* clocks static at p2 (amplify)
vp1 p1 0 0

xdut inp inn outp outn ibias p1 vss vcmi cmo cmo bno_p bno_n bno_p bno_n
+ bpo_p bpo_n bpo_p bpo_n vdda vss ota_core

* load: next stage + feedback network seen from the output
cldp outp 0 1.13p
cldn outn 0 1.13p

* inputs: vcmi + vid/2 (+ AC), vid from the DC-only differential servo
vtgt tgt 0 0
esd sd 0 vol='v(tgt) - (v(outp)-v(outn))'
lsd sd sdf 1e9
csd sdf 0 1
ecmi icm 0 vcmi 0 1
eip ipx icm vol='0.5*v(sdf)'
ein inx icm vol='-0.5*v(sdf)'
vacp inp ipx dc 0 ac 0.5
vacn inn inx dc 0 ac -0.5
* DC-only CM servo on the CMFB control node (cmo = cmi joined)
* bounded (tanh) so that Newton's iterates never put tens of volts on the gate; slope 30 V/V (a steeper servo stalls the
* operating point at slow_cold)
bsc sc 0 v=0.3 + 0.3*tanh(100*(0.5*(v(outp)+v(outn)) - v(vcm)))
lsc sc cmo 1e15
* start the solver on the intended state (every cascode on); the gain-boosted folded cascode
* also has a state with the cascodes off and the boosters at the rails
.nodeset v(cmo)=0.3 v(outp)=0.55 v(outn)=0.55 v(bno_p)=0.55 v(bno_n)=0.55 v(bpo_p)=0.48 v(bpo_n)=0.48

.control
set num_threads=1
* balanced outputs
alter vtgt dc=0
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
let vod0 = v(outp)-v(outn)
set out_cm_mv = $&out_cm_mv
set vod0 = $&vod0
ac dec 20 1 10g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let gdb = db(h)
let ph = 180/pi*cph(h)
wrdata ota_gain_response.txt gdb ph
meas ac g0 find gdb at=1
meas ac ugf when gdb=0
meas ac fp2 when ph=-135
let cin = imag(i(vacp))/(2*pi*frequency*0.5)
meas ac cpi find cin at=10e6
let cpi_ff = -1e15*cpi
let beta = 0.7/(1.408 + cpi_ff*1e-3)
let p2_mhz = fp2/1e6
let ugf_mhz = ugf/1e6
set gain_db = $&g0
set cpi_ff = $&cpi_ff
set beta = $&beta
set p2_mhz = $&p2_mhz
set ugf_mhz = $&ugf_mhz
* swing ends: +0.4 V and -0.4 V differential
alter vtgt dc=0.4
op
let vodp = v(outp)-v(outn)
let cmp = 1000*(v(outp)+v(outn))/2
set vodp = $&vodp
set cmp = $&cmp
ac lin 1 1 1
let gp = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set gain_pos_db = $&gp
alter vtgt dc=-0.4
op
let vodn = v(outp)-v(outn)
let cmn = 1000*(v(outp)+v(outn))/2
set vodn = $&vodn
set cmn = $&cmn
ac lin 1 1 1
let gn = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set gain_neg_db = $&gn
let gpv = $gain_pos_db
let gmin = gn
if gpv < gn
  let gmin = gpv
end
set gain_end_db = $&gmin
echo "op: vod at the three points (V): $vod0 $vodp $vodn; out CM at the ends (mV): $cmp $cmn"
echo "gain_db = $gain_db"
echo "gain_pos_db = $gain_pos_db"
echo "gain_neg_db = $gain_neg_db"
echo "gain_end_db = $gain_end_db"
echo "cpi_ff = $cpi_ff"
echo "beta = $beta"
echo "p2_mhz = $p2_mhz"
echo "ugf_mhz = $ugf_mhz"
echo "out_cm_mv = $out_cm_mv"
.endc
.end
