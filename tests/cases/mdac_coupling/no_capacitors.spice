* mdac extraction with known couplings (farads), p side larger
.subckt mdac vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss
X0 xp bsap cap_cmim l=15.22u w=15.22u
.ends mdac
