* pd_standby: static current of the core and the comparators in power-down
* As the stage holds them: pd and p1 high, the host's ibias source off, the outputs reset to vcm,
* the OTA inputs on vcmi through the top-plate switches, the strobe low. Every current is read
* at the end of a 2 us transient from the operating point, positive into the cell; the core's
* total is what its vdda, vcm and ibias sources deliver together.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* vdd and vddd come from signoff (the corner's supply); for a hand run add:
* .param vdd=1.2 vddd=1.2
.include cells/ota_core.spice
.include cells/comparators.spice

vdda vdda 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.55
vvrp vrefp 0 0.75
vvrn vrefn 0 0.35
vpd pd 0 {vddd}
vp1 p1 0 {vddd}
vclk clk 0 0

* core
vcd vdda vddc 0
iib 0 ibias_src 0
vib ibias_src ibias 0
vrp vcm outp 0
vrn vcm outn 0
vtp inp vcmi 0
vtn inn vcmi 0
xcore inp inn outp outn ibias p1 pd vcmi cmc cmc bn_p bn_n bn_p bn_n
+ bp_p bp_n bp_p bp_n vddc vss ota_core

* comparators, inputs at vcm
vmd vdda vddm 0
vcp vrefp refp 0
vcn vrefn refn 0
xcmp vcm vcm refp refn clk pd outh outl vddm vss comparators

.control
set num_threads=1
save vcd#branch vib#branch vrp#branch vrn#branch vmd#branch vcp#branch vcn#branch ibias
op
tran 2n 2u
let n = length(time) - 1
let core_vdda_na = 1e9*vcd#branch[n]
let core_vcm_na = 1e9*(vrp#branch[n] + vrn#branch[n])
let core_ibias_na = 1e9*vib#branch[n]
let core_total_na = core_vdda_na + core_vcm_na + core_ibias_na
let cmp_vdda_na = 1e9*vmd#branch[n]
let cmp_vrefp_na = 1e9*vcp#branch[n]
let cmp_vrefn_na = 1e9*vcn#branch[n]
echo "core_vdda_na = $&core_vdda_na"
echo "core_vcm_na = $&core_vcm_na"
echo "core_ibias_na = $&core_ibias_na"
echo "core_total_na = $&core_total_na"
echo "cmp_vdda_na = $&cmp_vdda_na"
echo "cmp_vrefp_na = $&cmp_vrefp_na"
echo "cmp_vrefn_na = $&cmp_vrefn_na"
let ibias_mv = 1000*v(ibias)[n]
echo "ibias_mv = $&ibias_mv"
.endc
.end
