# Design failures met

Each entry: symptom, cause, fix. Figures are from the schematic (transistors), at the corner
named, from the runs named in the README's table unless said otherwise.

## OTA core (ota_main, boost_n, boost_p, cmfb)

- **Wrong operating point in the AC decks.** Symptom: the solver found a state with the
  cascodes off and the boosters at the rails. Cause: several stable DC solutions of the boosted
  cascode with capacitor-only nodes. Fix: a bounded (tanh) bench-side DC servo on the CMFB
  control node and nodesets on the core pins.
- **A booster latched.** Symptom: boost_n output at a rail after the main sinks moved to
  L = 1 um. Cause: the boosters' NMOS sources at L = 0.5 um on the same bias line no longer
  mirrored the sinks. Fix: booster NMOS sources resized to L = 1 um with 6 um fingers.
- **Booster loop margin 58 deg.** Cause: the main folding-node pole near 330 MHz sat close to
  the booster crossover. Fix: 25 fF and 50 fF cap_cmim compensation on the booster outputs,
  which put each crossover between the closed-loop bandwidth and that pole.
- **boost_n common-mode offset of -16 to -24 mV.** Cause: DIBL and an unequal share of the
  tail current skewed the sink replica, so the CMFB reference vbn missed the sinks' balance
  voltage by 1.2 mV. Fix: L = 0.5 um for the booster pair and its reference device, tail and
  reference resized; the gap is now 0.2 to 0.4 mV.
- **Operating point failed at slow_cold in cm_loop under signoff** (reltol = 1e-4, tighter than
  the hand runs). Cause: a DC servo slope of 300 V/V. Fix: 30 V/V.
- **cm_loop reported an opened CM loop as an ngspice error**, which a planted fault can't be
  judged by. Fix: the deck says why and prints no margin, so the row fails for want of a
  figure.

## Switches

- **Bootstrap capacitor bottom plate dipped 0.3 to 0.4 V below vss at p2 rise.** Cause: the
  switch gate drew its charge from the floating capacitor. Fix: a p2-gated NMOS holds the
  bottom plate.
- **Bootstrap top reached vout + vddd at p2 fall** when the bottom plate was grounded in p1.
  Fix: grounded by p2b, sized against the gate discharge.
- **Bench faults in switches.sp:** a string `if` and an on/off name clash gave ngspice warnings
  and a floating DAC gate. Fix: rewritten; the deck runs with no warning.

## Comparators

- **Threshold hysteresis of +-17 mV.** Cause: an SR latch hung directly on the StrongARM latch
  nodes loaded them differently by its stored state. Fix: the latch moved behind inverters.
- **t_resolve 0.79 ns at slow_cold** (budget 0.5 ns). Cause: inverter + NOR latch + inverter
  added about 0.38 ns. Fix: one inverter on one latch node and a matched dummy inverter on the
  other; a larger tail and the input pair at L = 0.35 um: 0.31 ns.
- **5 mV systematic threshold offset.** Cause: a 5 fF bench load on outh only. Fix: removed; in
  the stage the outputs drive only the d_cosim input bridge.

## Stage, logic and drivers

- **Co-simulation stopped on "time reversal" errors from Icarus.** Cause: with a 1 ps output
  delay, ngspice stepped back in time past a logic event, which the co-simulated logic can't
  follow. Fix: the d_cosim output delay is the last AND's 0.13 ns; the rest of the code path
  delay sits in digital buffers.
- **Stage runs 3x too slow.** Cause: a 20 ps print step also capped ngspice's internal step,
  and XSPICE devices set trtol to 1. Fix: a 1 ns step and `xtrtol=7`, checked against the
  strict settings (residue errors within 0.5 uV).
- **The old code could still reach the DAC.** Cause: two delay cells in p2d left only 7 to
  16 ps over the kit latch and decode on transistors. Fix: three delay cells (>= 88 ps at every
  corner, row `select_break_before_make`).
- **Comparator kickback could land in the sample.** Cause: the strobe came from the p1e pin,
  70 ps before the buffered p1e opened the top plates. Fix: the strobe comes from the buffered
  p1e.
- **The post lost the conversion plan.** Cause: signoff strips comments from the deck it runs.
  Fix: the plan travels as `.param seq_*` lines.
- **The co-simulated select counted the latch delay twice** (1.1 ns of p2-to-DAC latency at
  typical). Cause: the select waited for p2d, which already outlasts the latch and decode, and
  then for the latch and decode delay again. Fix: the select follows p2d through the last
  AND's delay only; the code bits keep the latch and decode delay (0.80 ns at typical now,
  the drivers and switches included).
- **Output common mode needed 50 to 70 conversions from zero charge, then sat 7 to 10 mV high**
  (R8 budget 16, R10 budget 5 mV). Cause: the refresh caps removed only 3 % of the control
  node's error per cycle (2 x 50 fF against 3 pF of sink gate). Fix: the p1 switch refreshes
  the sense caps directly (control node on vbn while the outputs sit on vcm), with a third of
  the sinks on the control node: 1 to 2 conversions from zero charge, 4.5 mV at typical.
  Still open: 8.3 mV at slow and 6.1 mV at fast, since the CM current error reaches the
  output divided by gm(cmi)·k, which the split did not raise (a sixth of the sinks with
  2 x 200 fF gave 8.15 mV at slow).
- **Stage deck 10 to 11 minutes a corner** (plan: 5). Cause: about 400 time points a
  conversion, mostly at the clock edges of 225 transistors, over 230 conversions (case 1's pass
  B doubles the ramp). reltol = 1e-3 in the stage deck halves the points (residue errors within
  6 uV of reltol = 1e-4); still open, see the pending list.

## Wire loads and loops

- **Noise over the plan once the wire loads were in.** Symptom: 191.1 uV at typical and 85 C
  against the plan's 190 uV (`noise`, schematic). Cause: the summing-node wire lowers beta; the
  output wire lowers the amplifier part a little, which left the sum just over. Fix: Cs = Cf =
  0.7 pF a side (0.35 pF units): 178.7 uV (architecture, change 6).
- **Comparator thresholds moved 4.5 mV inward with the output wire.** Symptom: at slow the
  stage chose code +1 at Vs = 95.2 mV (`code_errors` 2 in `stage --corner slow`, none before
  the loads). Cause: 8 fF of wire on `outh` and `outl` loads each latch's output inverter while
  its dummy inverter stays bare, so the latch nodes see unequal Miller loads; a hand run of the
  comparator bench at slow with 8 fF on both outputs gave thresholds of +95.25 and -104.25 mV
  (from +-99.75) and a resolution time of 0.39 ns (from 0.26). The same run with 8 fF also on
  each dummy output gave +-99.75 mV again. Fix: open; the comparator cell needs a dummy load
  matched to its output wire, and its bench the wire itself.
- **DAC switches still on after p1 rises, with the wire loads.** Symptom: `dac_conflict_ns`
  20.3 at slow (0 before; 0 at typical and fast), `sel_latency_ns` 1.28 at slow (0.95 before)
  and 0.86 at typical (0.60 before). Cause: at slow the DAC gates
  cross vddd/2 0.29 to 0.45 ns after the period starts while p1i crosses it at 0.38 ns; the
  kit drivers (nor2_2, or2_2) now drive 11 fF of wire each on top of the switch gates, and p2i
  carries 21 fF, so p2 to DAC off takes about 0.7 ns against 0.63 ns from p2 to p1i. The same
  slow_cold deck without the wire loads reads 0 (and no code errors). Fix: open (the select
  path).
- **Output CM error at slow_cold over the plan after Cs = Cf = 0.7 pF and the wire loads.**
  Symptom: `cm_error_mv` 6.25 at slow_cold (4.50 in the first cut), at the swing ends of pass B
  (a level after the opposite extreme); the median over the scored conversions is 0.1 mV.
  Cause: both changes add to a CM transient of the largest steps that is left at the read
  instant. Hand runs of the same slow_cold stage deck gave 5.39 mV with 0.7 pF and no wire
  loads, and 5.38 mV with the loads and 0.6 pF. Fix: open (row `output_cm_error`).
