* mdac, extracted by Magic, one boot gate short
.subckt mdac xp xn vddd vss
X0 xsw_xgp_gc vddd xsw_g1p xsw_xgp_gc sg13_lv_nmos w=3u l=0.13u
X1 xsw_xgn_gc vddd xsw_g1n xsw_xgn_gc sg13_lv_nmos w=3u l=0.13u
X2 xsw_xbsp_xg_gc vddd xsw_xbsp_g xsw_xbsp_xg_gc sg13_lv_nmos w=3u l=0.13u
Cw0 xp vss 1f
.ends
