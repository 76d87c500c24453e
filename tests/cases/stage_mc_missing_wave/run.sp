* stage_mc test case, written by tests/cases/make_stage_mc_cases.py
.param fclk=25e6
.param vddd=1.2
.param mc_warmup=1 mc_levels=15
.subckt mdac vinp vinn xp xn voutp voutn
XCsap xp bsap cap_cmim w=15.22u l=15.22u
XCsbp xp bsbp cap_cmim w=15.22u l=15.22u
XCf1p xp bfp  cap_cmim w=15.22u l=15.22u
XCf2p xp bfp  cap_cmim w=15.22u l=15.22u
XCsan xn bsan cap_cmim w=15.22u l=15.22u
XCsbn xn bsbn cap_cmim w=15.22u l=15.22u
XCf1n xn bfn  cap_cmim w=15.22u l=15.22u
XCf2n xn bfn  cap_cmim w=15.22u l=15.22u
.ends mdac
