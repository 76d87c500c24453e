* mdac: the capacitor array with every switch, p and n sides
* Unit: w = l = 15.22 um, 1.5 fF/um2 x 231.65 um2 + 0.04 fF/um x 60.88 um = 349.9 fF (kit
* cap_cmim area and perimeter terms). PLUS (TopMetal1) is the summing node, the plate with the
* least parasitic capacitance. Every unit is equal, so Cs/Cf is the unit count (2/2).
.include cells/switches.spice

.subckt mdac vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b
+ rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss

* p side
XCsap xp bsap cap_cmim w=15.22u l=15.22u   ; Cs half a: one unit
XCsbp xp bsbp cap_cmim w=15.22u l=15.22u   ; Cs half b: one unit
XCf1p xp bfp  cap_cmim w=15.22u l=15.22u   ; Cf: two units in parallel
XCf2p xp bfp  cap_cmim w=15.22u l=15.22u

* n side
XCsan xn bsan cap_cmim w=15.22u l=15.22u
XCsbn xn bsbn cap_cmim w=15.22u l=15.22u
XCf1n xn bfn  cap_cmim w=15.22u l=15.22u
XCf2n xn bfn  cap_cmim w=15.22u l=15.22u

Xsw vinp vinn xp xn bsap bsbp bfp bsan bsbn bfn voutp voutn vcm vcmi vrefp vrefn
+ p1 p1b p1e p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss switches

.ends mdac
