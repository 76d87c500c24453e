* switches: all MDAC switches of the 1.5-bit flip-around first stage, both halves (p and n).
* Sized at slow_cold (ss, 1.08 V, 0 C), worst point of the swing vcm +- 0.2 V:
*  - p1 bottom-plate TGs: NMOS at L = 0.3 um (reverse short-channel effect: the lowest Ron*area
*    of the kit's LV NMOS near 0.6 V), PMOS at L = 0.13 um (no RSCE gain on the PMOS). One unit TG
*    per 0.3 pF Cs half, two units for Cf (0.6 pF), so every branch has the same RC.
*  - p1e top-plate NMOS to vcmi (~0.25 V, Vgs ~0.83 V at 1.08 V).
*  - p2 Cf-to-output NMOS with a bootstrapped gate (Vgs ~ vddd); bootstrap: cap_cmim + MOS,
*    every device within the LV limits (|Vgs|, |Vgd|, |Vds| <= 1.48 V at fast, under 1.65 V).
*  - p2 DAC switches: PMOS to vrefp (0.75 V, gate rph_h low), NMOS to vrefn (0.35 V, gate rnh_h high).
*  - p1 output reset: NMOS from vout to vcm (0.55 V); the NMOS is the stronger device there.
* p1eb is not used (the top-plate switch is NMOS only); it stays a port of the plan.
.subckt switches vinp vinn xp xn bsap bsbp bfp bsan bsbn bfn voutp voutn vcm vcmi vrefp vrefn
+ p1 p1b p1e p1eb p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss

* ---- p1 bottom-plate transmission gates (vin to each bottom plate) ----
* unit TG: 10u/0.3u NMOS + 20u/0.13u PMOS: 1.2 kohm worst (near 0.6 V) at slow_cold, 0.3 pF
Xtg_ap vinp bsap p1 p1b vdda vss sw_tg1
Xtg_bp vinp bsbp p1 p1b vdda vss sw_tg1
Xtg_fp vinp bfp  p1 p1b vdda vss sw_tg2   ; Cf is two units (0.6 pF): double TG, same RC
Xtg_an vinn bsan p1 p1b vdda vss sw_tg1
Xtg_bn vinn bsbn p1 p1b vdda vss sw_tg1
Xtg_fn vinn bfn  p1 p1b vdda vss sw_tg2

* ---- p1e top-plate switches: summing node to vcmi ----
* 8u/0.13u: Vgs = vddd - 0.25 V ~ 0.83 V at slow_cold -> ~200 ohm; L minimum for least Cpi
XMtp xp p1e vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2
XMtn xn p1e vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2

* ---- p2 Cf-to-output switches, bootstrapped gate ----
Xbsp bfp voutp p2 p2b vddd vss sw_boot
Xbsn bfn voutn p2 p2b vddd vss sw_boot

* ---- p2 DAC switches (gates from kit logic in stage.spice) ----
* PMOS to vrefp = 0.75 V: Vsg = 0.75 V with gate at 0 -> 36u/0.13u for ~240 ohm at slow_cold
* (L = 0.13 um gives the least Ron*area for the PMOS at this bias)
XMrp_ap bsap rph_ap vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMrp_bp bsbp rph_bp vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMrp_an bsan rph_an vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMrp_bn bsbn rph_bn vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
* NMOS to vrefn = 0.35 V: Vgs = vddd - 0.35 V ~ 0.73 V -> 14u/0.13u for ~235 ohm at slow_cold
XMrn_ap bsap rnh_ap vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XMrn_bp bsbp rnh_bp vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XMrn_an bsan rnh_an vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XMrn_bn bsbn rnh_bn vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4

* ---- p1 output reset to vcm (R5) ----
* NMOS only: at 0.55 V the PMOS has ~0 V of overdrive at slow_cold; 10u/0.3u (RSCE) ~0.9 kohm
* at slow_cold, ~12 fF on each output (counted in C_L)
XMzp voutp p1 vcm vss sg13_lv_nmos w=10u l=0.3u ng=2
XMzn voutn p1 vcm vss sg13_lv_nmos w=10u l=0.3u ng=2
.ends switches

* unit bottom-plate TG (for one 0.3 pF unit)
.subckt sw_tg1 a b ck ckb vdda vss
XMn a ck b vss sg13_lv_nmos w=10u l=0.3u ng=2    ; RSCE: L = 0.3 um lowers Vth, best Ron*area
XMp a ckb b vdda sg13_lv_pmos w=20u l=0.13u ng=4 ; carries the upper half of the swing
.ends sw_tg1

* double bottom-plate TG (for Cf, two 0.3 pF units)
.subckt sw_tg2 a b ck ckb vdda vss
XMn a ck b vss sg13_lv_nmos w=20u l=0.3u ng=4
XMp a ckb b vdda sg13_lv_pmos w=40u l=0.13u ng=8
.ends sw_tg2

* Bootstrapped NMOS switch a-b, on in p2, with the boost cap charged to vddd while off.
* Gate g rises to v(b) + vddd*Cb/(Cb + Cg) (Vgs ~0.93 V at slow_cold, ~1.12 V at fast).
* At p2 fall, g (M8, M9) and the cap bottom bb (M2) are pulled down together; at p2 rise M4b
* keeps bb from dipping below vss while g takes its charge from the cap. The largest transient
* terminal difference is bt - g at p2 rise (~vddd + 0.2 V: 1.48 V at fast, under 1.65 V);
* benches/switches.sp prints it (boot_vmax_v). The sequencing needs only p2 and p2b.
.subckt sw_boot a b ck2 ck2b vddd vss
XMs  a g b vss sg13_lv_nmos w=10u l=0.13u ng=2       ; main switch: ~170 ohm at slow_cold (Vgs ~0.91 V)
XCb  bt bb cap_cmim w=13u l=13u                      ; ~250 fF: Cb/(Cb+Cg) ~0.85
XM1  vddd g bt bt sg13_lv_pmos w=1u l=0.13u          ; recharges bt to vddd while g = 0; own n-well on bt
XM2  bb ck2b vss vss sg13_lv_nmos w=3u l=0.13u       ; cap bottom to vss while p2 is low; sized against M9
*                                                      so g - bb and bt - g both stay near vddd at p2 fall
XM3  g n3 bt bt sg13_lv_pmos w=4u l=0.13u            ; connects cap top to gate in p2; n-well on bt
XM4  bb g b vss sg13_lv_nmos w=4u l=0.13u            ; cap bottom to the output side in p2
XM4b b ck2 bb vss sg13_lv_nmos w=1u l=0.13u          ; clocked helper: holds bb >= 0 at p2 rise while g
*                                                      charges (else bb dips ~0.4 V below vss); small, so bb
*                                                      does not run ahead of g (bt - g)
XM5  n3 ck2 vddd vddd sg13_lv_pmos w=1u l=0.13u      ; holds M3 off (n3 = bt = vddd) while p2 low
XM6  n3 ck2 bb vss sg13_lv_nmos w=2u l=0.13u         ; starts M3 at p2 rise (pulls n3 down fast)
XM7  n3 g bb vss sg13_lv_nmos w=1u l=0.13u           ; keeps n3 = v(bb) so |Vgs(M3)| ~ vddd
XM8  g vddd gc vss sg13_lv_nmos w=4u l=0.13u         ; cascode: limits Vds of M9 (g reaches ~1.9 V); wide so
*                                                      g falls with gc at p2 fall
XM9  gc ck2b vss vss sg13_lv_nmos w=2u l=0.13u       ; discharges g at p2 fall
.ends sw_boot
