* comparator_time: strobe to a resolved output at 10 mV of overdrive, both sides of both thresholds
* Five conversions: a warm-up at -110 mV, then -90 (outl rises), -110 (outl falls, its dummy chain
* rises), +110 (outh rises) and +90 mV (outh falls, its dummy chain rises), so that each case
* follows the opposite decision of its own latch while the other latch sees about 200 mV.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/comparators.spice
.param vdd=1.2 vddd=1.2
.param fclk=25e6
.param tper={1/fclk} vcm=0.55 vrefp=0.75 vrefn=0.35

vdda vdda 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vtp tpn 0 {tper}          ; carries the clock period into .control
vvd vddn 0 {vdd}          ; carries vdd into .control
* strobe: inverse of p1e, 100 ps edges, on vddd
vclk clk 0 pulse(0 {vddd} {tper/2-0.55n} 100p 100p {tper/2+0.7n} {tper})
* input levels change at k*T + 1 ns (clk low), 200 ps edges
vin vd 0 pwl(0 -0.11 {tper+1n} -0.11 {tper+1.2n} -0.09 {2*tper+1n} -0.09 {2*tper+1.2n} -0.11
+ {3*tper+1n} -0.11 {3*tper+1.2n} 0.11 {4*tper+1n} 0.11 {4*tper+1.2n} 0.09)
bp sp 0 v = {vcm} + 0.5*v(vd)
bn sn 0 v = {vcm} - 0.5*v(vd)
rsp sp inp 50
rsn sn inn 50
XDUT inp inn vrefp vrefn clk 0 outh outl vdda 0 comparators
* wire to the logic strip, as in stage.spice
Cw_outh outh 0 8f
Cw_outl outl 0 8f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outh) v(outl) v(clk) v(xdut.xh.dmy) v(xdut.xl.dmy) tpn vddn
op
let tper = v(tpn)
let vmid = v(vddn)/2
let tstop = 5*tper
set tstop_s = $&tstop
set vmid_s = $&vmid
set tper_s = $&tper

* strobe of conversion k rises at k*T + T/2 - 0.55 ns
let td1 = 1.5*tper - 0.6e-9
let td2 = 2.5*tper - 0.6e-9
let td3 = 3.5*tper - 0.6e-9
let td4 = 4.5*tper - 0.6e-9
set td1_s = $&td1
set td2_s = $&td2
set td3_s = $&td3
set td4_s = $&td4
let tr1 = 2*tper - 0.2e-9
let tr2 = 3*tper - 0.2e-9
let tr3 = 4*tper - 0.2e-9
let tr4 = 5*tper - 0.2e-9
set tr1_s = $&tr1
set tr2_s = $&tr2
set tr3_s = $&tr3
set tr4_s = $&tr4
let half = tper/2
set half_s = $&half
tran 10p $tstop_s 0 0.5n
meas tran tlr trig v(clk) val=$vmid_s rise=2 targ v(outl) val=$vmid_s rise=1 td=$td1_s
meas tran tlf trig v(clk) val=$vmid_s rise=3 targ v(xdut.xl.dmy) val=$vmid_s rise=1 td=$td2_s
meas tran thr trig v(clk) val=$vmid_s rise=4 targ v(outh) val=$vmid_s rise=1 td=$td3_s
meas tran thf trig v(clk) val=$vmid_s rise=5 targ v(xdut.xh.dmy) val=$vmid_s rise=1 td=$td4_s

* outputs at the end of each strobe, expected (outh, outl): (0, 1) (0, 0) (1, 1) (0, 1)
meas tran h1 find v(outh) at=$tr1_s
meas tran l1 find v(outl) at=$tr1_s
meas tran h2 find v(outh) at=$tr2_s
meas tran l2 find v(outl) at=$tr2_s
meas tran h3 find v(outh) at=$tr3_s
meas tran l3 find v(outl) at=$tr3_s
meas tran h4 find v(outh) at=$tr4_s
meas tran l4 find v(outl) at=$tr4_s
let low = 0.2*$vmid_s
let high = 1.8*$vmid_s
let right = (h1 lt low) * (l1 gt high) * (h2 lt low) * (l2 lt low)
let right = right * (h3 gt high) * (l3 gt high) * (h4 lt low) * (l4 gt high)

* a decision must also land within its own strobe
let m1 = (tlr + tlf + abs(tlr - tlf))/2
let m2 = (thr + thf + abs(thr - thf))/2
let worst = (m1 + m2 + abs(m1 - m2))/2
let inside = worst lt $half_s
let decision_ns = 1e9*worst
if right * inside
  echo "decision_ns = $&decision_ns"
else
  echo "comparator_time: a decision was wrong or missed its strobe"
end
.endc
.end
