* comparator: both thresholds with the real ladder and 50 ohm source, both latches strobing
* A 7-step binary search (0.8 mV) runs three conversions a step (dl, dh, dl), so each threshold
* is judged after a conversion of the other code while the other latch regenerates with about
* 200 mV, and sees its kickback. The search
* spans 51.2 mV about each nominal threshold: a threshold further out reads at the bracket's end,
* which is past the 50 mV row all the same. The power is that of the last step's conversions 2
* and 3; the decision time is the drawn comparators' own row (benches/comparator_time.sp).
* A 2 ns largest step (the latches step finer while they decide): against 0.5 ns at slow, the
* thresholds agreed to the search's last step and the 10 mV decision time within 0.2 ps, in 12 %
* less time.
* A conversion from the operating point, with no conversion before it, put a threshold 1.35 mV
* off, so every judged conversion follows one of the other code.
* reltol = 1e-3 (the configuration's 1e-4 elsewhere): against 1e-4 at slow, two mismatch
* samples, the thresholds agreed within 0.8 mV (two of the 0.4 mV steps) and the power within
* 2.6 %, with 43 % fewer time points. Seven steps in place of eight: the same two samples'
* errors read 10.0 and 14.8 mV against 10.2 and 15.0, for 13 % fewer points.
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
* strobe: inverse of p1e (p1e high 0.25 ns .. T/2 - 0.55 ns), 100 ps edges, on vddd
vclk clk 0 pulse(0 {vddd} {tper/2-0.55n} 100p 100p {tper/2+0.7n} {tper})
* input: conversion 1 and 3 at vd = v(dl), conversion 2 at vd = v(dh); levels change at
* k*T + 1 ns (clk low), 200 ps edges
vdh dh 0 0.1
vdl dl 0 -0.1
vsel sel 0 pwl(0 0 {tper+1n} 0 {tper+1.2n} 1 {2*tper+1n} 1 {2*tper+1.2n} 0)
bsrc vd 0 v = v(dl) + v(sel)*(v(dh) - v(dl))
bp sp 0 v = {vcm} + 0.5*v(vd)
bn sn 0 v = {vcm} - 0.5*v(vd)
rsp sp inp 50
rsn sn inn 50
XDUT inp inn vrefp vrefn clk 0 outh outl vdda 0 comparators
* wire to the logic strip, as in stage.spice (its d_cosim bridge adds no load)
Cw_outh outh 0 8f
Cw_outl outl 0 8f

.control
set num_threads=1
option method=gear reltol=1e-3
save v(outh) v(outl) v(clk) tpn vddn vdda vrefp vrefn i(vdda) i(vrp) i(vrn)
op
let tper = v(tpn)
let vmid = v(vddn)/2
let tstop = 3*tper
let t2 = 2*tper - 0.2e-9
let t3 = 3*tper - 0.2e-9
set tstop_s = $&tstop
set t2_s = $&t2
set t3_s = $&t3
set vmid_s = $&vmid
set tper_s = $&tper
let ts2 = 1.5*tper - 0.6e-9
let ts3 = 2.5*tper - 0.6e-9
set ts2_s = $&ts2
set ts3_s = $&ts3
* search bounds (V): outh threshold in [0.1 - 0.0512, 0.1 + 0.0512], outl in [-0.1512, -0.0488]
set loh = 0.0488
set hih = 0.1512
set lol = -0.1512
set hil = -0.0488
set nok = 0
let it = 0
set it_s = 0
repeat 7
  destroy all
  let loh = $loh
  let hih = $hih
  let lol = $lol
  let hil = $hil
  let dh = (loh + hih)/2
  let dl = (lol + hil)/2
  alter vdh dc = $&dh
  alter vdl dc = $&dl
  tran 10p $tstop_s 0 2n
  meas tran oh find v(outh) at=$t2_s
  meas tran ol find v(outl) at=$t3_s
* power over conversions 2 and 3 (whole cycles): supply and both references
  let pw = -v(vdda)*i(vdda) - v(vrefp)*i(vrp) - v(vrefn)*i(vrn)
  meas tran pavg avg pw from=$tper_s to=$tstop_s
  meas tran ilad avg i(vrp) from=$tper_s to=$tstop_s
  let ladder_ua = -1e6*ilad
  let power_uw = 1e6*pavg
  set ilad_s = $&ladder_ua
  set power_s = $&power_uw
  if oh > $vmid_s
    let hih = dh
  else
    let loh = dh
  end
  if ol > $vmid_s
    let hil = dl
  else
    let lol = dl
  end
* both outputs must be clean logic levels, else the run is void
  let okh = abs(oh - $vmid_s) gt 0.8*$vmid_s
  let okl = abs(ol - $vmid_s) gt 0.8*$vmid_s
  if okh
    if okl
      let dummy = 0
    else
      set nok = 1
    end
  else
    set nok = 1
  end
  set loh = $&loh
  set hih = $&hih
  set lol = $&lol
  set hil = $&hil
end
destroy all
let th_hi = ($loh + $hih)/2
let th_lo = ($lol + $hil)/2
let th_hi_mv = 1000*th_hi
let th_lo_mv = 1000*th_lo
let eh = abs(th_hi_mv - 100)
let el = abs(th_lo_mv + 100)
let threshold_error_mv = (eh + el + abs(eh - el))/2
set th_hi_s = $&th_hi
set th_lo_s = $&th_lo
set th_hi_mv_s = $&th_hi_mv
set th_lo_mv_s = $&th_lo_mv
set the_s = $&threshold_error_mv
if $nok
  echo "search: an output was not at a clean logic level at its read instant"
else
  echo "threshold_error_mv = $the_s"
  echo "th_hi_mv = $th_hi_mv_s"
  echo "th_lo_mv = $th_lo_mv_s"
end
echo "comp_power_uw = $power_s"
echo "ladder_ua = $ilad_s"
.endc
.end
