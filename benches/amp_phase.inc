* amp_phase: the amplify configuration shared by ota_loop and noise
* Every loop-break pair sits behind a 0 V source, joined unless a deck drives it. A side
* instance of the mdac gives the bootstrapped gate level (vbst) from a transient.
.param vin_ac=0
.param cunit=15.22u
.param fclk=25e6
.include cells/ota_core.spice
.include cells/mdac.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvcm vcm 0 0.55
vvrp vrefp 0 0.75
vvrn vrefn 0 0.35
iib vdda ibias {10u*fclk/25e6}
vin_p vinp 0 dc 0.55 ac {vin_ac}
vin_n vinn 0 0.55
* clocks static at p2
vp1 p1 0 0
vp1b p1b 0 {vddd}
vp1e p1e 0 0
vp2 p2 0 {vddd}
vp2b p2b 0 0
* DAC gates, D = 0: half a to vrefp (PMOS on), half b to vrefn (NMOS on)
vrph_a rph_a 0 0
vrph_b rph_b 0 {vddd}
vrnh_a rnh_a 0 0
vrnh_b rnh_b 0 {vddd}

* capacitor array and switches
Xmdac vinp vinn xp xn outp outn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b
+ rph_a rph_b rph_a rph_b rnh_a rnh_b rnh_a rnh_b vdda vddd vss mdac

* next stage: half-size sampling network, two units per side
XCl1p outp vss cap_cmim w={cunit} l={cunit}
XCl2p outp vss cap_cmim w={cunit} l={cunit}
XCl1n outn vss cap_cmim w={cunit} l={cunit}
XCl2n outn vss cap_cmim w={cunit} l={cunit}

* wire loads of the nets between leaves (values as in cells/stage.spice)
.param cw_sum=4f cw_out=31f
Cw_xp xp vss {cw_sum}
Cw_xn xn vss {cw_sum}
Cw_outp outp vss {cw_out}
Cw_outn outn vss {cw_out}

* OTA core: xp -> inn (gate gp), xn -> inp (gate gn)
xdut gn gp outp outn ibias p1 vss vcmi cmo cmo bno_p bno_n cgn_p cgn_n
+ bpo_p bpo_n cgp_p cgp_n vdda vss ota_core

* break sources (DC 0: every pair joined at DC)
* main loop: a = summing node, b = OTA gate
vtmp gp xp dc 0 ac 0
vtmn gn xn dc 0 ac 0
itmp 0 xp dc 0 ac 0
itmn 0 xn dc 0 ac 0
* boost_n loop: a = booster output, b = NMOS cascode gate
vtnp cgn_p bno_p dc 0 ac 0
vtnn cgn_n bno_n dc 0 ac 0
itnp 0 bno_p dc 0 ac 0
itnn 0 bno_n dc 0 ac 0
* boost_p loop: a = booster output, b = PMOS cascode gate
vtpp cgp_p bpo_p dc 0 ac 0
vtpn cgp_n bpo_n dc 0 ac 0
itpp 0 bpo_p dc 0 ac 0
itpn 0 bpo_n dc 0 ac 0

* operating point (R4)
lxp xp vcmi 1e15
lxn xn vcmi 1e15
bsc sc 0 v=0.3 + 0.3*tanh(100*(0.5*(v(outp)+v(outn)) - v(vcm)))
lsc sc cmo 1e15
vbst vbst 0 {0.88*vddd}
bbgp bgp 0 v=v(outp) + v(vbst)
bbgn bgn 0 v=v(outn) + v(vbst)
lbgp bgp xmdac.xsw.xbsp.g 1e15
lbgn bgn xmdac.xsw.xbsn.g 1e15
.nodeset v(cmo)=0.28 v(outp)=0.55 v(outn)=0.55 v(bno_p)=0.52 v(bno_n)=0.52 v(bpo_p)=0.48 v(bpo_n)=0.48

* side instance: reads the bootstrapped gate voltage (p2 low 0..8 ns, then high)
vsp2 sp2 0 pwl(0 0 8n 0 8.1n {vddd})
vsp2b sp2b 0 pwl(0 {vddd} 8n {vddd} 8.1n 0)
vsout sout 0 0.55
* Its top plates are held on vcmi: with every switch of the side array open, the operating point
* failed at slow_cold.
Xsws vinp vinn sxp sxn sout sout vcm vcmi vrefp vrefn p1 p1b vddd sp2 sp2b
+ vddd vddd vddd vddd 0 0 0 0 vdda vddd vss mdac
Csx1 sxp 0 1p
Csx2 sxn 0 1p
