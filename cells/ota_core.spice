* ota_core: main OTA with both boosters and the CMFB, the drawn block
* The loop-break pairs (cmo/cmi, bno/cgn, bpo/cgp) are pins, joined in the stage and opened by
* the loop benches.
.include cells/ota_main.spice
.include cells/boost_n.spice
.include cells/boost_p.spice
.include cells/cmfb.spice

.subckt ota_core inp inn outp outn ibias p1 vcmi cmo cmi bno_p bno_n cgn_p cgn_n
+ bpo_p bpo_n cgp_p cgp_n vdda vss
Xmain inp inn outp outn cmi vcmi ibias cgn_p cgn_n cgp_p cgp_n fnp fnn fpp fpn
+ vbn vbp vbcn vbcp vfnref vfpref vdda vss ota_main
Xbn fnp fnn bno_p bno_n vfnref vbn vbp vbcn vbcp vdda vss boost_n
Xbp fpp fpn bpo_p bpo_n vfpref vbn vbp vbcn vbcp vdda vss boost_p
Xcm outp outn cmo vbn p1 vdda vss cmfb
.ends ota_core
