* select_timing: p2 to the new DAC select, decided by the real comparators, in kit cells
.include cells/comparators.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2 fclk=25e6
.param tc={1/fclk}

Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vrefp vrefp 0 0.75
Vrefn vrefn 0 0.35

* clocks and their buffers as in the stage
Vp1e  p1e 0 PULSE({vddd} 0 {tc/2-0.6n} 100p 100p {tc/2+0.7n} {tc})
Vp2   p2  0 PULSE(0 {vddd} {tc/2+0.2n} 100p 100p {tc/2-0.6n} {tc})
Xg_p1e p1eg p1e 0 vddd 0 sg13g2_nor2_2
Xb_p1e p1ei p1eg vddd 0 sg13g2_inv_4
Xi_clk clk  p1ei vddd 0 sg13g2_inv_4
Xg_p2  p2g  p2 vddd vddd 0 sg13g2_nand2_2
Xb_p2  p2i  p2g vddd 0 sg13g2_inv_8
Cw_p1ei p1ei 0 8.5f
Cw_clk  clk  0 6f
Cw_p2i  p2i  0 8.5f
Cm_p2i  p2i  0 85f   ; the mdac\'s p2 net: 75 fF of wiring (its extraction) and two bootstrap clocks\' gates

* input from 50 ohm, 10 mV past a threshold
* Conversions 0 to 3 take -110, +110, -110 and -90 mV: outh resolves 10 mV in conversion 1
* (code +1) and outl in conversion 3 (code 0), each after a code -1.
Vvd vd 0 PWL(0 -0.11 {0.9*tc} -0.11 {0.9*tc+200p} 0.11 {1.9*tc} 0.11 {1.9*tc+200p} -0.11
+ {2.9*tc} -0.11 {2.9*tc+200p} -0.09)
Bsp sp 0 V = 0.55 + v(vd)/2
Bsn sn 0 V = 0.55 - v(vd)/2
Rsp sp inp 50
Rsn sn inn 50
Xcmp inp inn vrefp vrefn clk 0 outh outl vdda 0 comparators
Cw_outh outh 0 8f
Cw_outl outl 0 8f

* the select path as synthesis maps it: one-hot decode of the comparators, AND with p2
Xdp  selp outh outl vddd 0 sg13g2_and2_1
Xdz  selz outh outl vddd 0 sg13g2_xor2_1
Xdn  seln outh outl vddd 0 sg13g2_nor2_1
Xsp  selp_en p2i selp vddd 0 sg13g2_and2_1
Xsz  selz_en p2i selz vddd 0 sg13g2_and2_1
Xsn  seln_en p2i seln vddd 0 sg13g2_and2_1
* loads: the stage's select wires and its driver inputs (cells/dac_drivers.spice: an o21ai_1,
* an and2_2 or a second o21ai_1, and a nand2_2 a select)
Cw_sp selp_en 0 3f
Cw_sz selz_en 0 3f
Cw_sn seln_en 0 3f
Xlp1 lp1 selp_en 0 vddd vddd 0 sg13g2_o21ai_1
Xlp2 lp2 selp_en vddd vddd 0 sg13g2_and2_2
Xlp3 lp3 vddd selp_en vddd 0 sg13g2_nand2_2
Xlz1 lz1 0 selz_en vddd vddd 0 sg13g2_o21ai_1
Xlz2 lz2 0 selz_en vddd vddd 0 sg13g2_o21ai_1
Xlz3 lz3 vddd selz_en vddd 0 sg13g2_nand2_2
Xln1 ln1 seln_en 0 vddd vddd 0 sg13g2_o21ai_1
Xln2 ln2 seln_en vddd vddd 0 sg13g2_and2_2
Xln3 ln3 vddd seln_en vddd 0 sg13g2_nand2_2

* Steps up to 0.1 ns between edges: against a 20 ps step at slow_cold the margin reads 59.5
* against 57.5 ps and the latency 0.354 against 0.353 ns, at 28 % of the time points.
.tran 20p {4*tc} 0 0.1n
.save v(p2) v(p2i) v(selp) v(selz) v(seln) v(selp_en) v(selz_en) v(seln_en)

* conversion 1: -1 to +1 with outh 10 mV over its threshold
.meas tran t2a when v(p2)={vddd/2} rise=2
.meas tran t2ia when v(p2i)={vddd/2} rise=2
.meas tran tdpa when v(selp)={vddd/2} rise=1 td={tc}
.meas tran tdna when v(seln)={vddd/2} fall=1 td={tc}
.meas tran tspa when v(selp_en)={vddd/2} rise=1 td={tc}
.meas tran wrong_a max v(seln_en) from={1.5*tc} to={2*tc-0.5n}
* conversion 3: -1 to 0 with outl 10 mV over its threshold
.meas tran t2c when v(p2)={vddd/2} rise=4
.meas tran t2ic when v(p2i)={vddd/2} rise=4
.meas tran tdzc when v(selz)={vddd/2} rise=1 td={3*tc}
.meas tran tdnc when v(seln)={vddd/2} fall=1 td={3*tc}
.meas tran tszc when v(selz_en)={vddd/2} rise=1 td={3*tc}
.meas tran wrong_c max v(seln_en) from={3.5*tc} to={4*tc-0.5n}

* figures
.meas tran margin_a param='t2ia - max(tdpa, tdna)'
.meas tran margin_c param='t2ic - max(tdzc, tdnc)'
.meas tran decision_margin_ps param='1e12*min(margin_a, margin_c)'
.meas tran sel_latency_ns param='1e9*max(tspa - t2a, tszc - t2c)'
.meas tran old_select_peak_mv param='1e3*max(wrong_a, wrong_c)'
.end
