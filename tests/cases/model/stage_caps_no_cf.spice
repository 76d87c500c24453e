* drawn capacitors of an mdac, as in cells/mdac.spice
.subckt mdac vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b vdda vddd vss
XCsap xp bsap cap_cmim w=15.22u l=15.22u   ; Cs p side, half a
XCsbp xp bsbp cap_cmim w=15.22u l=15.22u
XCf1p xp bfp  cap_cmim w=15.22u l=15.22u
XCf2p xp bfp  cap_cmim w=15.22u l=15.22u
XCsan xn bsan cap_cmim w=15.22u l=15.22u
XCsbn xn bsbn cap_cmim w=15.22u l=15.22u

Cw_xp xp vss 8f
.ends mdac
