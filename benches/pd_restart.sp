* pd_restart: the core's bias restarting when pd falls
* The core is held as in the stage's p1 (outputs reset to vcm, CMFB refresh on, OTA inputs and
* the top plates of Cs and Cf on vcmi) while pd falls at 20 ns and the host's ibias source steps
* from 0 to its rate's value. Each settle time is the last instant a bias node is more than 1 mV
* from its value at the end of the run, and the drift is how far it moved over the run's last
* tenth.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.param fclk=25e6
.param cunit=15.22u
.param ib={10u*fclk/25e6} tstop={2.5u*25e6/fclk}
.include cells/ota_core.spice

vdda vdda 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.55
vp1 p1 0 {vddd}
vstop tstop 0 {tstop}
vpd pd 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
iib vdda ibias pwl(0 0 20n 0 20.1n {ib})
vrp outp vcm 0
vrn outn vcm 0
vtp inp vcmi 0
vtn inn vcmi 0
* Cs and Cf top plates on vcmi through the top-plate switches: four units a side
XCtp inp vss cap_cmim w={2*cunit} l={2*cunit}
XCtn inn vss cap_cmim w={2*cunit} l={2*cunit}
xcore inp inn outp outn ibias p1 pd vcmi cmc cmc bn_p bn_n bn_p bn_n
+ bp_p bp_n bp_p bp_n vdda vss ota_core

.control
set num_threads=1
save tstop xcore.vbp xcore.vbn xcore.vbcn xcore.vbcp vcmi
op
let tend = v(tstop)
set tstop_s = $&tend
tran 1n $tstop_s
let n = length(time) - 1
let m = floor(0.9*n)
foreach node xcore.vbp xcore.vbn xcore.vbcn xcore.vbcp vcmi
  let vend = v($node)[n]
  let drift = 1e6*abs(v($node)[n] - v($node)[m])
  let err = abs(v($node) - vend)
  * a failed meas keeps the old value, so each search starts from an impossible one
  let tlast = -1
  meas tran tlast when err=1e-3 cross=last
  if tlast < 0
    echo "$node: never 1 mV from its final $&vend V: no settle time"
  else
    let ts = 1e9*(tlast - 20e-9)
    echo "$node: final $&vend V, settled within 1 mV $&ts ns after pd falls, drift $&drift uV"
  end
end
.endc
.end
