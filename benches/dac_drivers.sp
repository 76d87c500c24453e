* dac_drivers: DAC switch gates for decisions that resolve at any time in p2, kit cells on transistors
.include cells/dac_drivers.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2 fclk=25e6
.param tc={1/fclk}

Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vrefp vrefp 0 0.75
Vrefn vrefn 0 0.35

* clocks and their buffers as in the stage
Vp1  p1  0 PULSE({vddd} 0 {tc/2-0.3n} 100p 100p {tc/2+0.4n} {tc})
Vp2  p2  0 PULSE(0 {vddd} {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
Xg_p1    p1g   p1 0 vddd 0 sg13g2_nor2_2
Xb_p1    p1i   p1g vddd 0 sg13g2_inv_8
Xg_p2    p2g   p2 vddd vddd 0 sg13g2_nand2_2
Xb_p2    p2i   p2g vddd 0 sg13g2_inv_8
Xg_p2d   p2dg  p2 vddd vddd 0 sg13g2_nand2_2
Xb_p2dac p2dac p2dg vddd 0 sg13g2_inv_8
Cw_p1i   p1i   0 55f
Cw_p2i   p2i   0 8.5f
Cm_p2i  p2i  0 85f   ; the mdac\'s p2 net: 75 fF of wiring (its extraction) and two bootstrap clocks\' gates
Cw_p2dac p2dac 0 8.5f

* comparator outputs: low while the strobe is low (from T - 0.2 ns), each rising at its
* conversion's decision time after the p2 pin's rise (T/2 + 0.25 ns), or staying low
* conversion:   0     1     2     3     4     5     6     7     8     9     10    11
* outh (ns):  -0.4    -    0.1   0.3    -    0.6    -    1.0   1.5    -    0.4   2.5
* outl (ns):  -0.4  -0.4  -0.4  -0.4   0.05 -0.4   0.3  -0.4  -0.4   0.8  -0.4   0.2
* Every late edge moves the select after it is applied: -1 to 0, 0 to +1, or -1 to +1 past 0.
.param t2={tc/2+0.25n}
.func ton(n, d) {n*tc + t2 + d}
.func toff(n) {(n+1)*tc - 0.2n}
Vh outh 0 PWL(0 0
+ {ton(0,-0.4n)} 0 {ton(0,-0.4n)+50p} {vddd} {toff(0)} {vddd} {toff(0)+50p} 0
+ {ton(2,0.1n)} 0 {ton(2,0.1n)+50p} {vddd} {toff(2)} {vddd} {toff(2)+50p} 0
+ {ton(3,0.3n)} 0 {ton(3,0.3n)+50p} {vddd} {toff(3)} {vddd} {toff(3)+50p} 0
+ {ton(5,0.6n)} 0 {ton(5,0.6n)+50p} {vddd} {toff(5)} {vddd} {toff(5)+50p} 0
+ {ton(7,1.0n)} 0 {ton(7,1.0n)+50p} {vddd} {toff(7)} {vddd} {toff(7)+50p} 0
+ {ton(8,1.5n)} 0 {ton(8,1.5n)+50p} {vddd} {toff(8)} {vddd} {toff(8)+50p} 0
+ {ton(10,0.4n)} 0 {ton(10,0.4n)+50p} {vddd} {toff(10)} {vddd} {toff(10)+50p} 0
+ {ton(11,2.5n)} 0 {ton(11,2.5n)+50p} {vddd} {toff(11)} {vddd} {toff(11)+50p} 0)
Vl outl 0 PWL(0 0
+ {ton(0,-0.4n)} 0 {ton(0,-0.4n)+50p} {vddd} {toff(0)} {vddd} {toff(0)+50p} 0
+ {ton(1,-0.4n)} 0 {ton(1,-0.4n)+50p} {vddd} {toff(1)} {vddd} {toff(1)+50p} 0
+ {ton(2,-0.4n)} 0 {ton(2,-0.4n)+50p} {vddd} {toff(2)} {vddd} {toff(2)+50p} 0
+ {ton(3,-0.4n)} 0 {ton(3,-0.4n)+50p} {vddd} {toff(3)} {vddd} {toff(3)+50p} 0
+ {ton(4,0.05n)} 0 {ton(4,0.05n)+50p} {vddd} {toff(4)} {vddd} {toff(4)+50p} 0
+ {ton(5,-0.4n)} 0 {ton(5,-0.4n)+50p} {vddd} {toff(5)} {vddd} {toff(5)+50p} 0
+ {ton(6,0.3n)} 0 {ton(6,0.3n)+50p} {vddd} {toff(6)} {vddd} {toff(6)+50p} 0
+ {ton(7,-0.4n)} 0 {ton(7,-0.4n)+50p} {vddd} {toff(7)} {vddd} {toff(7)+50p} 0
+ {ton(8,-0.4n)} 0 {ton(8,-0.4n)+50p} {vddd} {toff(8)} {vddd} {toff(8)+50p} 0
+ {ton(9,0.8n)} 0 {ton(9,0.8n)+50p} {vddd} {toff(9)} {vddd} {toff(9)+50p} 0
+ {ton(10,-0.4n)} 0 {ton(10,-0.4n)+50p} {vddd} {toff(10)} {vddd} {toff(10)+50p} 0
+ {ton(11,0.2n)} 0 {ton(11,0.2n)+50p} {vddd} {toff(11)} {vddd} {toff(11)+50p} 0)

* the select as synthesis maps it (stage_logic.sv): one-hot decode, AND with p2i
Xdp  selp outh outl vddd 0 sg13g2_and2_1
Xdz  selz outh outl vddd 0 sg13g2_xor2_1
Xdn  seln outh outl vddd 0 sg13g2_nor2_1
Xsp  sp p2i selp vddd 0 sg13g2_and2_1
Xsz  sz p2i selz vddd 0 sg13g2_and2_1
Xsn  sn p2i seln vddd 0 sg13g2_and2_1
Cw_sp sp 0 3f
Cw_sz sz 0 3f
Cw_sn sn 0 3f

Xdrv sp sz sn p2dac rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vddd 0 dac_drivers

* loads: each half's DAC switches as in cells/switches.spice on a Cs half, and the gate wires
.subckt dac_half rph rnh vrefp vrefn vdda vss
XMp b rph vrefp vdda sg13_lv_pmos w=36u l=0.13u ng=9
XMn b rnh vrefn vss sg13_lv_nmos w=14u l=0.13u ng=4
XCs b vss cap_cmim w=15.22u l=15.22u
Cw_rph rph vss 7f
Cw_rnh rnh vss 7f
.ends dac_half
Xap rph_ap rnh_ap vrefp vrefn vdda 0 dac_half
Xbp rph_bp rnh_bp vrefp vrefn vdda 0 dac_half
Xan rph_an rnh_an vrefp vrefn vdda 0 dac_half
Xbn rph_bn rnh_bn vrefp vrefn vdda 0 dac_half

* a half's two switches on together (gate levels as the stage bench reads them), or a DAC
* switch on while p1i is high
Bdv dov 0 V = u(vddd/2-v(rph_ap))*u(v(rnh_ap)-vddd/2) + u(vddd/2-v(rph_bp))*u(v(rnh_bp)-vddd/2)
+ + u(vddd/2-v(rph_an))*u(v(rnh_an)-vddd/2) + u(vddd/2-v(rph_bn))*u(v(rnh_bn)-vddd/2)
+ + u(v(p1i)-vddd/2)*u(max(max(vddd-v(rph_ap), vddd-v(rph_bp)), max(vddd-v(rph_an), vddd-v(rph_bn))) - vddd/2)
+ + u(v(p1i)-vddd/2)*u(max(max(v(rnh_ap), v(rnh_bp)), max(v(rnh_an), v(rnh_bn))) - vddd/2)
* how far a half's two switches were driven on together: the weaker gate drive (Vsg of the
* PMOS, Vgs of the NMOS), largest over the halves and the run
Bov ovl 0 V = max(max(min(0.75-v(rph_ap), v(rnh_ap)-0.35), min(0.75-v(rph_bp), v(rnh_bp)-0.35)),
+ max(min(0.75-v(rph_an), v(rnh_an)-0.35), min(0.75-v(rph_bn), v(rnh_bn)-0.35)))
* the p side's half b moves from vrefn to vrefp in conversion 11 (code 0, then +1 at 2.5 ns)
Bon bon 0 V = vddd - v(rph_bp)

.tran 5p {12*tc} 0 0.2n
.save v(dov) v(ovl) v(bon) v(p2) v(sp) v(sz) v(sn)
.meas tran conflict integ v(dov) from=0 to={12*tc}
.meas tran dac_conflict_ns param='1e9*conflict'
.meas tran overlap_drive max v(ovl) from=0 to={12*tc}
.meas tran overlap_drive_mv param='1e3*overlap_drive'
* the latest decision still reaches its switch
.meas tran late_on when v(bon)={vddd/2} rise=last
.meas tran late_switch_ns param='1e9*(late_on - (11*tc + t2))'
.end
