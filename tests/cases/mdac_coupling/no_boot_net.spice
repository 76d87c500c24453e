.subckt mdac vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss
X0 xp bsap cap_cmim l=15.22u w=15.22u
C0 xp vss 20f
C1 xp rph_ap 0.01f
C2 rnh_bp xp 1e-17
C3 xp xsw_g1p 5e-18
C4 xp vinp 2e-18
C5 xp bsap 0.2f
C6 bfp xp 0.05f
C7 xp voutp 0.03f
C8 xp p1 0.5f
C9 xn vss 18f
C10 xn rph_an 0.004f
C11 xn bsan 0.1f
C12 xn bfn 0.1f
C13 xn p1 0.48f
C14 xn p2 0.01f
C15 xp xn 0.002f
C16 rph_ap rph_bp 1f
C17 xn bsbp 0.05f
C18 vinp bfp 2.05f
C19 bfp vinn 1.9f
C20 vinp voutp 0.03f
C21 bfn vinn 2.0f
C22 vinp bfn 2.1f
C23 vinn voutp 0.01f
C24 vinp xsw_xbsp_xg_bb 0.02f
C25 vinp xsw_xbsp_xg_gc 0.5f
C26 xsw_xbsp_g vss 1f
C27 xsw_xbsp_xg_bb vss 1f
C28 xsw_xbsp_xg_bt vss 1f
C29 xsw_xbsp_xg_n3 vss 1f
C30 xsw_xbsn_g vss 1f
C31 xsw_xbsn_xg_bb vss 1f
C33 xsw_xbsn_xg_n3 vss 1f
.ends mdac
