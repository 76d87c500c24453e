* comparators: two StrongARM latches at +-Vref/4 on one rppd ladder
* Both reference pairs sit at vcm on the taps (0.60 V and 0.50 V), so each threshold is the tap
* difference by symmetry. The outputs are low while clk is low and hold the decision while it is
* high.
.subckt comparators inp inn vrefp vrefn clk pd outh outl vdda vss
* reference ladder: 8 equal rppd units (1 um x 12 um, ~3.2 kohm each, ~16 uA at typical,
* <= 18 uA at bcs); separate instances so each unit draws its own mismatch
XR1 vrefp r1 vss rppd w=1u l=12u
XR2 r1 r2 vss rppd w=1u l=12u
XR3 r2 tap_hi vss rppd w=1u l=12u
XR4 tap_hi r4 vss rppd w=1u l=12u
XR5 r4 tap_lo vss rppd w=1u l=12u
XR6 tap_lo r6 vss rppd w=1u l=12u
XR7 r6 r7 vss rppd w=1u l=12u
XR8 r7 r8 vss rppd w=1u l=12u
* ladder switch, open in power-down: 40u/0.13u is 78 ohm at slow_cold (22 ohm at fast) in series
* with 8 units, so both thresholds move inward by at most 0.3 mV
XMs r8 pdb vrefn vss sg13_lv_nmos w=40u l=0.13u ng=8
XMpi pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u
XMni pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* tap decoupling against kickback (R3): 1 pF each (>= 0.5 pF); tau = 5.9 kohm x 1 pF ~6 ns
XCh tap_hi vss cap_cmim w=26u l=26u
XCl tap_lo vss cap_cmim w=26u l=26u
* latches
Xh inp inn tap_lo tap_hi clk outh vdda vss cmp_sa
Xl inp inn tap_hi tap_lo clk outl vdda vss cmp_sa
.ends comparators

* StrongARM latch with a signal pair (ip, in) and a reference pair (rp on the ip side, rn on the
* in side); out is high when (ip + rp) > (in + rn), i.e. ip - in > rn - rp.
.subckt cmp_sa ip in rp rn clk out vdd vss
* input devices: 6u/0.35u each (W*L = 2.1 um2 -> sigma(Vth) ~2.7 mV; four of them -> ~5.4 mV on
* the threshold); L = 0.35 um for a lower Vth at 0 C (RSCE) without the slower L = 0.5 um
XM1 p ip s vss sg13_lv_nmos w=6u l=0.35u ng=2
XM2 q in s vss sg13_lv_nmos w=6u l=0.35u ng=2
XM3 p rp s vss sg13_lv_nmos w=6u l=0.35u ng=2
XM4 q rn s vss sg13_lv_nmos w=6u l=0.35u ng=2
* tail switch: 10u, so the 10 mV decision reaches out within 0.5 ns at slow_cold
XMt s clk vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* cross-coupled pair (x falls when the p side draws more): 4u/0.2u, so their offset (sigma(Vth)
* ~4.4 mV NMOS, ~2.5 mV PMOS, divided by the gain of the integration phase) stays small
XM5 x y p vss sg13_lv_nmos w=4u l=0.2u
XM6 y x q vss sg13_lv_nmos w=4u l=0.2u
XM7 x y vdd vdd sg13_lv_pmos w=4u l=0.2u
XM8 y x vdd vdd sg13_lv_pmos w=4u l=0.2u
* reset: x, y, p, q to vdd while clk is low
XR1 x clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XR2 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XR3 p clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XR4 q clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* output: x drives out through three inverters and y a dummy chain of the same sizes. The wire
* on out loads only the last stage, two gain stages away from x, so x and y keep equal loads
* whatever the output drives (one inverter on x let 8 fF of wire move the thresholds 4.5 mV
* inward; an SR latch on x, y gave ~17 mV of hysteresis through its state-dependent load). The
* StrongARM holds its decision while clk is high, so out is valid from the decision until clk
* falls, and low while clk is low.
XI1 o1 x vdd vss cmp_inv wp=2u wn=0.5u     ; high switching point, rises early in regeneration
XI2 o2 o1 vdd vss cmp_inv wp=0.3u wn=1u    ; low switching point, falls early
XI3 out o2 vdd vss cmp_inv wp=1.5u wn=0.3u ; 8 fF of wire in ~50 ps at slow_cold
XD1 d1 y vdd vss cmp_inv wp=2u wn=0.5u
XD2 d2 d1 vdd vss cmp_inv wp=0.3u wn=1u
XD3 dmy d2 vdd vss cmp_inv wp=1.5u wn=0.3u
.ends cmp_sa

.subckt cmp_inv y a vdd vss wp=2u wn=0.5u
XP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends cmp_inv
