* select_timing: the DAC select path at p2's rising edge, in kit cells on transistors.
* The decision latch and decode of rtl/stage_logic.sv are built here of the kit cells a
* synthesis would use (two dfrbpq_1, and2, xor2, nor2), so their real delay at the run's corner
* appears. Every p2 rise latches a code opposite to the previous one (-1 then +1, the worst
* change: the old select and the new one are both full-scale DAC steps).
*  - naive: selects ANDed with p2 itself. The old select is enabled at p2's rise until the
*    latch and decode change it: old_select_pulse_ps is that pulse (the reviewer's case).
*  - stage: selects ANDed with p2d from the stage's own p2delay block (cells/stage.spice).
*    select_margin_ps = p2d's rise minus the decode's settling (> 0: break-before-make);
*    old_select_peak_mv is the highest level the old select reaches (0 when nothing leaks).
*    sel_latency_ns is the p2 pin's rise to the new select's rise, against the 0.5 ns budget.
.include cells/stage.spice
.param fclk=25e6 vddd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

Vdd  vddd 0 {vddd}
* p2 as the stage's clock plan: high T/2 + 0.25 ns to T - 0.25 ns, 100 ps edges, through the
* stage's own p2 buffer
Vp2  p2 0 pulse(0 {vddd} {0.5/fclk+0.25n} 100p 100p {0.5/fclk-0.5n-100p} {1/fclk})
Xb_p2 p2i p2 vddd 0 sg13g2_buf_4
* decisions, settled well before p2: code -1 (outh = outl = 0) in even periods, +1 in odd ones
Vh   dh 0 pulse(0 {vddd} {0.1/fclk} 100p 100p {1/fclk-100p} {2/fclk})
Xlh  qh p2i dh vddd vddd 0 sg13g2_dfrbpq_1
Xll  ql p2i dh vddd vddd 0 sg13g2_dfrbpq_1
Xdp  selp qh ql vddd 0 sg13g2_and2_1
Xdz  selz qh ql vddd 0 sg13g2_xor2_1
Xdn  seln qh ql vddd 0 sg13g2_nor2_1
* naive gating by p2
Xnp  np p2i selp vddd 0 sg13g2_and2_1
Xnn  nn p2i seln vddd 0 sg13g2_and2_1
* the stage's gating by p2d
Xdly p2i p2d vddd 0 p2delay
Xsp  sp p2d selp vddd 0 sg13g2_and2_1
Xsn  sn p2d seln vddd 0 sg13g2_and2_1
* loads of the stage's DAC gate drivers (one 2x cell each)
Xlp  lp sp vddd 0 sg13g2_inv_2
Xln  ln sn vddd 0 sg13g2_inv_2
Xmp  mp np vddd 0 sg13g2_inv_2
Xmn  mn nn vddd 0 sg13g2_inv_2

.tran 50p {3/fclk}
.save v(p2) v(p2i) v(p2d) v(selp) v(seln) v(nn) v(sp) v(sn)
* third period: p2's rise latches +1 over the -1 of the second
.meas tran tck when v(p2)={vddd/2} rise=1 td={2.3/fclk}
.meas tran tdly when v(p2d)={vddd/2} rise=1 td={2.3/fclk}
.meas tran tselp when v(selp)={vddd/2} rise=1 td={2.3/fclk}
.meas tran tseln when v(seln)={vddd/2} fall=1 td={2.3/fclk}
.meas tran tsp when v(sp)={vddd/2} rise=1 td={2.3/fclk}
.meas tran tnnup when v(nn)={vddd/2} rise=1 td={2.3/fclk}
.meas tran tnndn when v(nn)={vddd/2} fall=1 td={2.3/fclk}
.meas tran peaksn max v(sn) from={2.3/fclk} to={2.9/fclk}
.meas tran select_margin_ps param='(tdly - max(tselp, tseln))*1e12'
.meas tran sel_latency_ns param='(tsp - tck)*1e9'
.meas tran old_select_pulse_ps param='(tnndn - tnnup)*1e12'
.meas tran old_select_peak_mv param='peaksn*1e3'
.end
