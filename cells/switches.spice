* switches: every MDAC switch, both halves, sized at slow_cold over vcm +- 0.2 V
* Each switch that carries the input in track mode is an NMOS with a bootstrapped gate, so the
* sampling delay does not follow the input.
.subckt switches vinp vinn xp xn bsap bsbp bfp bsan bsbn bfn voutp voutn vcm vcmi vrefp vrefn
+ p1 p1b p1e p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss

* p1 bottom plates, one boosted gate a side
* 8u/0.13u a 0.35 pF unit (~210 ohm at slow_cold), so each branch has the same RC (~75 ps)
Xgp vinp g1p p1 p1b vddd vss boot_gate
XMap vinp g1p bsap vss sg13_lv_nmos w=8u l=0.13u ng=2
XMbp vinp g1p bsbp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMfp vinp g1p bfp  vss sg13_lv_nmos w=16u l=0.13u ng=4   ; Cf is two units (0.7 pF)
Xgn vinn g1n p1 p1b vddd vss boot_gate
XMan vinn g1n bsan vss sg13_lv_nmos w=8u l=0.13u ng=2
XMbn vinn g1n bsbn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMfn vinn g1n bfn  vss sg13_lv_nmos w=16u l=0.13u ng=4

* p1e top plates to vcmi
* 8u/0.13u: Vgs = vddd - 0.25 V ~ 0.83 V at slow_cold -> ~200 ohm; L minimum for least Cpi
XMtp xp p1e vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2
XMtn xn p1e vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2

* p2 Cf to the output, boosted gate
Xbsp bfp voutp p2 p2b vddd vss sw_boot
Xbsn bfn voutn p2 p2b vddd vss sw_boot

* p2 DAC switches (gates from kit logic in stage.spice)
* PMOS to vrefp = 0.75 V: Vsg = 0.75 V with gate at 0 -> 36u/0.13u for ~240 ohm at slow_cold
XMrp_ap bsap rph_ap vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMrp_bp bsbp rph_bp vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMrp_an bsan rph_an vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMrp_bn bsbn rph_bn vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
* NMOS to vrefn = 0.35 V: Vgs = vddd - 0.35 V ~ 0.73 V -> 14u/0.13u for ~235 ohm at slow_cold
XMrn_ap bsap rnh_ap vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XMrn_bp bsbp rnh_bp vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XMrn_an bsan rnh_an vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XMrn_bn bsbn rnh_bn vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4

* p1 output reset to vcm
* NMOS only: at 0.55 V the PMOS has ~0 V of overdrive at slow_cold; 10u/0.3u (RSCE) ~0.9 kohm
* at slow_cold, ~12 fF on each output (counted in C_L)
XMzp voutp p1 vcm vss sg13_lv_nmos w=10u l=0.3u ng=2
XMzn voutn p1 vcm vss sg13_lv_nmos w=10u l=0.3u ng=2
.ends switches

* Bootstrapped NMOS switch a-b, on in p2 (Cf to the output).
.subckt sw_boot a b ck2 ck2b vddd vss
XMs a g b vss sg13_lv_nmos w=10u l=0.13u ng=2    ; ~170 ohm at slow_cold (Vgs ~0.91 V)
Xg  b g ck2 ck2b vddd vss boot_gate
.ends sw_boot

* Boosted gate g = v(s) + ~vddd while ck is high, 0 while it is low; the boost cap is charged
* to vddd while ck is low. Sized for ~70 fF of switch gate (the p1 bottom plates) and the 35 fF
* of wiring that the drawn mdac puts on g.
* At ck fall, g (M8, M9) and the cap bottom bb (M2) are pulled down together; at ck rise M4b
* keeps bb from dipping below vss while g takes its charge from the cap.
* g reaches ~2 V at fast, so no NMOS has a junction on it in the substrate: the discharge
* cascode M8 sits in an isolated p-well tied to its source gc (isolation n-well on vddd).
.subckt boot_gate s g ck ckb vddd vss
XCb  bt bb cap_cmim w=20u l=20u                  ; 603 fF: Cb/(Cb+Cg) ~0.85 with gates and wiring
XM1  vddd g bt bt sg13_lv_pmos w=2u l=0.13u      ; recharges bt to vddd while g = 0; own n-well on bt
XM2  bb ckb vss vss sg13_lv_nmos w=4u l=0.13u    ; cap bottom to vss while ck is low; sized against M9
*                                                  so g - bb and bt - g both stay near vddd at ck fall
XM3  g n3 bt bt sg13_lv_pmos w=6u l=0.13u        ; cap top to gate while ck is high; n-well on bt
XM4  bb g s vss sg13_lv_nmos w=6u l=0.13u        ; cap bottom to the tracked side while ck is high
XM4b s ck bb vss sg13_lv_nmos w=1u l=0.13u       ; holds bb >= 0 at ck rise while g charges; small, so
*                                                  bb does not run ahead of g (bt - g)
XM5  n3 ck vddd vddd sg13_lv_pmos w=1u l=0.13u   ; holds M3 off (n3 = bt = vddd) while ck is low
XM6  n3 ck bb vss sg13_lv_nmos w=2u l=0.13u      ; starts M3 at ck rise
XM7  n3 g bb vss sg13_lv_nmos w=1u l=0.13u       ; keeps n3 = v(bb) so |Vgs(M3)| ~ vddd
XM8  g vddd gc gc sg13_lv_nmos w=6u l=0.13u      ; cascode: limits Vds of M9; wide so g falls with gc
XI8  gc vddd vss isolbox w=7.6u l=4.8u          ; M8's isolated p-well as drawn: the well tie and 1.24 um of buried layer round the active area
XM9  gc ckb vss vss sg13_lv_nmos w=3u l=0.13u    ; discharges g at ck fall
.ends boot_gate
