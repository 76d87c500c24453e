* ota_core: the OTA core of the MDAC: ota_main (with the whole bias), boost_n, boost_p and the
* SC CMFB. The R6 loop-break pairs are pins and are NOT joined here: stage.spice and the
* benches join cmo/cmi, bno_p/cgn_p, bno_n/cgn_n, bpo_p/cgp_p, bpo_n/cgp_n (or break them for
* loop-gain probes).
* Ports: inp inn (inputs; inn drives outp) outp outn ibias (bias current into the pin) p1
* (sample phase: the CMFB refreshes its sense caps) vcmi (input CM level out) cmo cmi (CMFB
* output / CM-control input) bno_p bno_n (boost_n outputs) cgn_p cgn_n (NMOS cascode gates)
* bpo_p bpo_n (boost_p outputs) cgp_p cgp_n (PMOS cascode gates) vdda vss.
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
Xcm outp outn cmo vbn p1 vss cmfb
.ends ota_core
