* the known case with the p and n sides exchanged
.subckt mdac vinn vinp xn xp voutn voutp vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b rph_an rph_bn rph_ap rph_bp rnh_ap rnh_bn rnh_an rnh_bp vdda vddd vss
X0 xn bsan cap_cmim l=15.22u w=15.22u
C0 xn vss 20f
C1 xn rph_an 0.01f
C2 rnh_bn xn 1e-17
C3 xn xsw_g1n 5e-18
C4 xn vinn 2e-18
C5 xn bsan 0.2f
C6 bfn xn 0.05f
C7 xn voutn 0.03f
C8 xn p1 0.5f
C9 xp vss 18f
C10 xp rph_ap 0.004f
C11 xp bsap 0.1f
C12 xp bfp 0.1f
C13 xp p1 0.48f
C14 xp p2 0.01f
C15 xn xp 0.002f
C16 rph_an rph_bn 1f
C17 xp bsbn 0.05f
C18 vinn bfn 2.05f
C19 bfn vinp 1.9f
C20 vinn voutn 0.03f
C21 bfp vinp 2.0f
C22 vinn bfp 2.1f
C23 vinp voutn 0.01f
C24 vinn xsw_xbsn_xg_bb 0.02f
C25 vinn xsw_xbsn_xg_gc 0.5f
C26 xsw_xbsp_g vss 1f
C27 xsw_xbsp_xg_bb vss 1f
C28 xsw_xbsp_xg_bt vss 1f
C29 xsw_xbsp_xg_n3 vss 1f
C30 xsw_xbsn_g vss 1f
C31 xsw_xbsn_xg_bb vss 1f
C32 xsw_xbsn_xg_bt vss 1f
C33 xsw_xbsn_xg_n3 vss 1f
.ends mdac
