* ota_core: main OTA with both boosters and the CMFB, the drawn block
* The loop-break pairs (cmo/cmi, bno/cgn, bpo/cgp) are pins, joined in the stage and opened by
* the loop benches.
.include cells/ota_main.spice
.include cells/boost_n.spice
.include cells/boost_p.spice
.include cells/cmfb.spice

.subckt ota_core inp inn outp outn ibias p1 pd vcmi cmo cmi bno_p bno_n cgn_p cgn_n
+ bpo_p bpo_n cgp_p cgp_n vdda vss
Xmain inp inn outp outn cmi vcmi ibias cgn_p cgn_n cgp_p cgp_n fnp fnn fpp fpn
+ vbn vbp vbcn vbcp vfnref vfpref vdda vss ota_main
Xbn fnp fnn bno_p bno_n vfnref vbn vbp vbcn vbcp vdda vss boost_n
Xbp fpp fpn bpo_p bpo_n vfpref vbn vbp vbcn vbcp vdda vss boost_p
Xcm outp outn cmo vbn p1 vdda vss cmfb

* power-down
* With vbp on vdda and vbn on vss every mirror of the core and both boosters is off; vbcp, vbcn
* and vcmi need no pull, as their only sources are mirrors of vbp and ibias. The pulls are minimum
* devices: about 1 fF on each bias node, and off they leak under 50 pA at every corner.
XMpi pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u    ; inverted pd for the vbp pull-up
XMni pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMci ibias pd vss vss sg13_lv_nmos w=1u l=0.13u    ; holds the pin under 17 mV should the host leave 16 uA on
XMcp vbp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMcn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u    ; takes cmi along through the refresh switch (p1 high)
.ends ota_core
