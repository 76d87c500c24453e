* ota_main: gain-boosted folded-cascode OTA with a PMOS input pair and the core's whole bias
* Every current is a multiple of ibias (10 uA at 25 MS/s), so speed and power follow the rate.
.subckt ota_main inp inn outp outn cmi vcmi ibias cgn_p cgn_n cgp_p cgp_n fnp fnn fpp fpn
+ vbn vbp vbcn vbcp vfnref vfpref vdda vss

* signal path
* tail: 32 units of the PMOS source (240 uA); L = 0.5 um keeps its Vsd (~0.4 V) useful
XMt   tail vbp vdda vdda sg13_lv_pmos w=320u l=0.5u ng=32
* input pair: 120 u / 0.2 u at ~1 uA/um, weak/moderate inversion (gm/Id ~ 20): gm ~ 2.5 mS
* at typical, >= 1.5 mS at slow; short L keeps Cpi (beta) and the fold-node cap low, 0.2 um
* rather than 0.13 um for its output resistance at the folding node (gain)
XM1   fnn inp tail vdda sg13_lv_pmos w=120u l=0.2u ng=12
XM2   fnp inn tail vdda sg13_lv_pmos w=120u l=0.2u ng=12
* NMOS sinks (I_tail/2 + I_source = 240 uA): 288u/1u (6u fingers) in all, ~0.85 uA/um: near
* weak inversion (Vdsat ~0.13 V), L = 1 um for output resistance at ~0.2 V. Split: two thirds
* on the static bias vbn, one third on the CMFB's control (cmi), so the control node carries
* 1 pF of gate in place of 3 pF and the direct refresh of the CMFB settles it within p1. A CM
* current error dI needs dI/(gm(cmi) k) of output CM, k = 2Cc/(2Cc + Cg(cmi)): the split keeps
* gm(cmi) k about as it was (0.077 of the sinks' gm against 0.06), so it does not shrink the
* CM error; at balance cmi = vbn, so the operating point is unchanged.
XMspf fnp vbn vss vss sg13_lv_nmos w=192u l=1u ng=32
XMspc fnp cmi vss vss sg13_lv_nmos w=96u l=1u ng=16
XMsnf fnn vbn vss vss sg13_lv_nmos w=192u l=1u ng=32
XMsnc fnn cmi vss vss sg13_lv_nmos w=96u l=1u ng=16
* NMOS cascodes (120 uA): gates boosted by boost_n; L = 0.5 um (intrinsic gain; RSCE lowers
* Vth, so the gate stays low for the booster's headroom), 2 uA/um
XMcnp outp cgn_p fnp vss sg13_lv_nmos w=60u l=0.5u ng=10
XMcnn outn cgn_n fnn vss sg13_lv_nmos w=60u l=0.5u ng=10
* PMOS cascodes (120 uA): gates boosted by boost_p; 100u/0.25u, ~1.2 uA/um
XMcpp outp cgp_p fpp vdda sg13_lv_pmos w=100u l=0.25u ng=10
XMcpn outn cgp_n fpn vdda sg13_lv_pmos w=100u l=0.25u ng=10
* PMOS sources (120 uA): 16 units
XMpp  fpp vbp vdda vdda sg13_lv_pmos w=160u l=0.5u ng=16
XMpn  fpn vbp vdda vdda sg13_lv_pmos w=160u l=0.5u ng=16

* bias from ibias
* input diode: 10 uA into the pin; L = 6 um so the outputs follow it despite their higher Vds.
* One finger on purpose: the kit's Vth falls about 20 mV from a 6 to a 12 um finger, and the
* ratios and the degeneration below were trimmed with MN0's lower Vth (two 6 um fingers leave
* the core's current per uA of ibias spreading 11 % in place of 5 % over 4 to 16 uA).
XMN0  ibias ibias n0s vss sg13_lv_nmos w=12u l=6u
* degeneration, ~600 ohm: its 2.4 to 9.6 mV (4 to 16 uA) adds gate drive to the outputs as the
* current rises, which cancels their falling Vds and the tail's falling Vsd
XRn0  n0s vss vss rppd w=2u l=4.4u
* 7 uA pulled from the PMOS cascode-diode that makes vbp (0.675 x MN0: its Vds is ~0.37 V above MN0's)
XMN1  vbp ibias vss vss sg13_lv_nmos w=8.1u l=6u
* PMOS reference: one unit (10u/0.5u) at 7.5 uA; its drain is vfpref, held by the cascode MP1c
XMP1  vfpref vbp vdda vdda sg13_lv_pmos w=10u l=0.5u
XMP1c vbp vbcp vfpref vdda sg13_lv_pmos w=6.25u l=0.25u     ; same density as the main PMOS cascode
* vbcp: PMOS diode at ~4.7 uA, long L, sized so vfpref = vbcp + Vsg(MP1c) ~ vdda - 0.18 V
* (0.20 V at slow_cold, 0.20 V at slow: the PMOS cascode keeps ~0.13 V at a 0.75 V output)
XMN2  vbcp ibias vss vss sg13_lv_nmos w=6u l=6u       ; 0.5 x MN0, L as MN1
XMPb  vbcp vbcp vdda vdda sg13_lv_pmos w=2.2u l=2u
* NMOS sink replica: a 1/16 copy of one half of the OTA at its operating point, so vbn is the
* sinks' balance voltage (the CMFB's reference, R10). Source path: one PMOS unit through a
* PMOS cascode (same Vsd as the main sources, the fp CM being held on vfpref) into the
* cascode-diode (MNrc drain = vbn = sink gate). Tail path: one PMOS unit into a 1/16 input
* device at vcmi (same Vsd as the main tail) whose drain joins the replica folding node.
XMP3  p3 vbp vdda vdda sg13_lv_pmos w=10u l=0.5u
XMP3c vbn vbcp p3 vdda sg13_lv_pmos w=6.25u l=0.25u
XMP3t t3 vbp vdda vdda sg13_lv_pmos w=10u l=0.5u
XMP3i vfnref vcmi t3 vdda sg13_lv_pmos w=7.5u l=0.2u
XMNrc vbn vbcn vfnref vss sg13_lv_nmos w=3.75u l=0.5u         ; replica of the NMOS cascode (1/16)
XMNr  vfnref vbn vss vss sg13_lv_nmos w=18u l=1u ng=3         ; replica of the sink (1/16)
* vbcn: NMOS diode at 3.75 uA, long L, sized so vfnref = vbcn - Vgs(MNrc) ~ 0.2 V
XMP4  vbcn vbp vdda vdda sg13_lv_pmos w=5u l=0.5u
XMNb  vbcn vbcn vss vss sg13_lv_nmos w=0.75u l=4u
* vcmi: NMOS diode at 3.75 uA, long L (low Vth) for ~0.25 V, decoupled
XMP5  vcmi vbp vdda vdda sg13_lv_pmos w=5u l=0.5u
XMNc  vcmi vcmi vss vss sg13_lv_nmos w=16u l=2u ng=4
XCcmi vcmi vss cap_cmim w=14.09u l=14.09u                    ; 0.3 pF: holds vcmi against the top-plate kicks
.ends ota_main
