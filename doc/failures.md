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
- **The bottom-plate transmission gates distorted a moving input at slow_cold.** Symptom: with
  the stage bench's continuous sine (13/32 fclk, -0.1 dBFS, 50 ohm source), the first cut's
  switches gave a third harmonic at -46.3 dBc, SFDR 46.3 dB and SNDR 46.0 dB at slow_cold (hand
  run of the sine part of the stage deck with the first cut's switches). The ramp and the held
  levels never moved during sampling, so no row had seen it. Cause: the gates' Ron ran from 0.3
  to 1.2 kohm over the swing, so each unit tracked the input with a delay that followed the
  signal. Fix: one bootstrapped gate a side drives three NMOS bottom-plate switches; its Vgs
  stays within 3 mV of 0.92 V over a track phase at slow_cold, and the same run gives SFDR
  90.0 dB.
- **The gate-discharge cascode had a 1.9 V drain junction.** Symptom: found by calculation while
  writing the terminal-pair check. The cascode NMOS of each bootstrap has its drain on the boosted
  gate (up to about 1.9 V at fast) and its body on vss, and the first cut's bench listed only
  the pairs it named by hand. Fix: that NMOS sits in an isolated p-well (the kit's isolbox) tied
  to its source, and the switches post now takes every pair of every device from the netlist
  (largest junction 1.50 V at fast).
- **Two copies of the stage in one power-up deck stopped at once.** Symptom: "This VVP simulation
  has already run and can not be reused" from the second d_cosim instance. Cause: Icarus runs
  one simulation in a process. Fix: the startup bench is a command that runs its deck once per
  ramp, each in its own ngspice.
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
- **The stage's sine read SFDR 70.9 dB and SNDR 65.1 dB at fast**, with a flat floor near
  -80 dBc in every bin and residuals of up to 0.4 mV on single samples. Cause: the deck's 1 ns
  largest step. The moving input's tracking and each residue's settling were integrated with
  an error that changed from conversion to conversion (the ramp's held levels hid it). The
  sine part alone gave 88 dB SNDR and 91 dB SFDR with a 0.1 ns step. Fix: forced time points
  every 0.01 T through the sine section only (fast: SNDR 86.7 and SFDR 92.3 dB).
- **Stage deck 10 to 11 minutes a corner** (plan: 5). Cause: about 400 time points a
  conversion, mostly at the clock edges of 225 transistors, over 230 conversions (case 1's pass
  B doubles the ramp). reltol = 1e-3 in the stage deck halves the points (residue errors within
  6 uV of reltol = 1e-4); still open, see the pending list.
- **Residue error at fast three times that at typical, growing with |Vs|** (0.183 mV against
  0.074 mV in the CI run of the first cut). The outputs of conversions 196 and 197 (pass B,
  Vs = -0.4 and +0.4 V) at fast were within 1 uV of those of pass A's swing ends, which scored
  0.055 mV, so the circuit was not the cause. Cause: the post took Vs from the input pins
  (after the 50 ohm) at the sampling instant, interpolated on the 1 ns print grid. The p1e
  edge's feedthrough and the strobe's kickback move the pins by up to 50 mV from 40 ps after
  that instant on, and where the nearest time points straddled the instant the interpolation
  added up to 50 uV to Vs, which the ideal doubles. The fast corner's faster edges put the
  disturbance nearer the instant. A run of the same conversions with 0.1 ns steps and
  reltol = 1e-4 gave 0.047 mV at the swing ends, and a longer read (the error read at 12, 16,
  18 and 19.45 ns into p2) showed no slow tail (0.057, 0.049, 0.048, 0.047 mV), so there is no
  doublet behind it. Fix: the post reads Vs from the bench's source behind the 50 ohm, which
  is the applied input, and the post's tests hold a record with a spike just after the
  sampling instant. What remains at fast is a settled error, not a tail: in the stage run with
  the extracted core, the bootstrapped sampling switches and the source-read Vs
  (`signoff sim signoff/stage.toml stage --corner fast`, Cs = Cf = 0.6 pF, no wire loads),
  the error at the swing ends read 0.06 mV 14 ns into p2 and 0.098 mV from 18 ns to the read
  instant, and over the 128 scored levels it follows the output with one slope in all three
  code regions (-0.23 mV per V, 0.109 mV worst). That is a static gain error, as from an
  effective gain near 80 dB in the stage against 89 dB from ota_gain at the swing ends. Its
  cause is not found yet; it holds 28 % of the 0.39 mV limit.

- **Output CM error at slow (attempt 1 of the R10 budget).** Symptom: 5.99 mV at the read
  instant at slow against the 5 mV budget (CI of commit 45e2ea9, extracted core). Attempt: sense
  caps from 2 x 150 fF to 2 x 300 fF, for k from 0.23 to 0.375, redrawn and extracted. Result:
  5.49 mV at slow, while the residue error at slow rose from 0.090 to 0.129 mV and at 40 MS/s
  from 0.353 to 0.528 mV, with a code error in the 40 MS/s sine (`signoff sim` stage, cm_loop and
  ota_loop at slow in a side worktree). Reverted. Cause, read from a 6-conversion transient of
  that run's deck at slow with the core's nodes saved: the error is not a static offset divided
  by k. The output CM falls about 28 mV when p2 starts, crosses vcm at 0.7 T and is still rising
  at the read instant (552.3 mV at 0.7 T, 557.0 mV at the read), with the CMFB node rising 1.1 mV
  over the same time, and the summing nodes' CM 14 mV under vcmi. In p1 the reset switches carry
  an imbalance of only 1.3 mV. The remaining error is a slow tail of the CM loop's recovery from
  the p2 kick, so the next attempt aims at that kick (the summing node's CM step at p1e and p2)
  rather than at k.

## OTA core layout (layout/ota_core.py, `signoff run signoff/ota_core.toml`)

- **LVS found vdda shorted to vss, and DRC 4,000 ContBar and latch-up errors.** Cause: the
  ntap1 and ptap1 PCells take their length along x from `w`, not `l`, so a 108 um `l` drew
  vertical tap columns through every row. Fix: `w` is the stripe's length and `l` 1 um.
- **pSD.b between neighbouring PMOS units** 0.4 um apart: each PCell draws its own pSD with
  0.18 um of margin, leaving 0.04 um gaps. Fix: one pSD rectangle over every PMOS row.
- **Cnt.d on the gate straps of the 0.2 um input devices.** Cause: the strap ended at the
  outer poly edge, 0.02 um from the contact centred on the finger. Fix: the strap reaches
  0.15 um past the outer contact centres.
- **LU.a in the top PMOS row**, its far devices more than 20 um from the ntap below its track
  band. Fix: a second ntap stripe above the top row.
- **NBL.b notches** once each PMOS row had its own well and tap length: the ntap1 PCell draws
  nBuLay around the stripe, and stripes of unequal length left notches under 1.5 um. Fix: one
  NWell over all PMOS rows and ntap stripes of one length.
- **LVS left five cap_cmim bottom plates on unnamed nets.** Cause: the first row's tap track
  and the capacitor band's vss track shared one key in the script's track table, so the
  Metal4 track was drawn at the tap's height. Fix: tap tracks have keys of their own.
- **ota_loop printed a main-loop margin of 433 deg on the extracted core** (typical and fast).
  Cause: the drawn core's small asymmetry puts a common-mode part at the break, which the
  single-ended ratios pick up at low frequency, so cph unwrapped from a phase one turn away
  (phc = 253 deg at crossover). Fix: every margin in ota_loop is folded into -180 to 180 deg;
  the schematic's figures are unchanged (74.4 deg at typical).
- **Unequal wiring capacitance on the two halves** (outp 80 fF, outn 62 fF) once the tracks of
  each row were mirrored about the supply track, since the nets of one side always sat farther
  from the devices. Fix: rows 2, 4 and 7 reverse the order, and supply trunks stand between the
  signal pairs' trunks: outp 68 fF, outn 72 fF; fnp 107 fF, fnn 98 fF.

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
  each dummy output gave +-99.75 mV again. Fix: node x now reaches the output through three
  inverters (2/0.5, 0.3/1 and 1.5/0.3 um P/N) and node y drives a dummy chain of the same
  sizes, so the wire loads only the last stage and x and y keep equal loads whatever the output
  drives. The comparator bench carries the 8 fF of wire on each output. With the wire
  (`comparator`, schematic, nominal) the thresholds are +-99.75 mV at typical, slow and fast
  and +-99.25 mV at slow_cold. Hand runs of the bench at slow with 0 and 30 fF on each output gave +-99.75 mV
  both. The two added stages cost about 40 ps, so the 10 mV decision takes 0.46 ns at
  slow_cold (0.42 ns with one loaded inverter), and at most 0.47 ns over 50 mismatch samples.
- **The comparator bench's clean-level check never ran.** Symptom: each run left an empty file
  named `0.8*0.54` in its folder. Cause: in `let okh = abs(oh - $vmid_s) > 0.8*$vmid_s` ngspice
  took `>` as an output redirection, so `okh` held the distance itself and was always true.
  Fix: the comparison is written `gt`. No run since has reported an output off a clean level.
- **DAC switches still on after p1 rises, with the wire loads.** Symptom: `dac_conflict_ns`
  20.3 at slow (0 before; 0 at typical and fast), `sel_latency_ns` 1.28 at slow (0.95 before)
  and 0.86 at typical (0.60 before). Cause: at slow the DAC gates
  cross vddd/2 0.29 to 0.45 ns after the period starts while p1i crosses it at 0.38 ns; the
  kit drivers (nor2_2, or2_2) now drive 11 fF of wire each on top of the switch gates, and p2i
  carries 21 fF, so p2 to DAC off takes about 0.7 ns against 0.63 ns from p2 to p1i. The same
  slow_cold deck without the wire loads reads 0 (and no code errors). The switches' off edge
  waited for p2d, the co-simulated select (0.13 ns) and a weak pull-up (a nor2_2's PMOS stack
  into 81 fF took 0.26 ns at slow). Fix: a DAC enable `p2dac`, the p2 pin through its own
  buf_8, enters the last cell of each PMOS gate (two nand2_2 in parallel) and the first cell
  of each NMOS gate (a nand2_2 for each select), so the switches open one or two cells after
  p2 falls. Hand runs of the stage deck (six conversions through all three codes, 10 ps
  steps) put the last DAC gate's vddd/2 crossing 0.24 ns before p1i's at slow and slow_cold
  and 0.38 ns before it at fast. `stage --corner slow` and `--corner slow_cold` then read
  `dac_conflict_ns` 0 and `sel_overlap_ns` 0. The extra cell on the turn-on path costs
  about 0.1 ns of select latency at slow (the stage's `sel_latency_ns` 1.38 ns at slow and
  1.39 ns at slow_cold; the same hand runs give 1.15 ns before and 1.27 ns after for code 0),
  which stays open with row `select_latency`.
- **Output CM error at slow_cold over the plan after Cs = Cf = 0.7 pF and the wire loads.**
  Symptom: `cm_error_mv` 6.25 at slow_cold (4.50 in the first cut), at the swing ends of pass B
  (a level after the opposite extreme); the median over the scored conversions is 0.1 mV.
  Cause: both changes add to a CM transient of the largest steps that is left at the read
  instant. Hand runs of the same slow_cold stage deck gave 5.39 mV with 0.7 pF and no wire
  loads, and 5.38 mV with the loads and 0.6 pF. Fix: open (row `output_cm_error`).
- **A mismatch sample found no operating point.** Symptom: `stage_mc` at slow_cold, sample 2,
  stopped with "Transient op failed, timestep too small" after gmin and source stepping failed
  (CI run of commit 2f3af71, the first with the core's fingers merged, which gives each
  transistor one mismatch draw in place of one a finger). Cause: convergence of the initial
  operating point with that draw, reported at the isolated p-well's diode of a bootstrap.
  Fix: `gshunt=1e-12` in the mismatch deck (1 pS to ground at every node; on the summing
  node that is 0.24 pA, a few nV over an amplify phase). The same sample then ran through.
- **The mismatch figure was refused as lacking its unit's prefix.** Symptom: a two-sample run of
  `stage_mc` at fast reported `residue_error_mismatch` not measured, since 0.0033 mV against a
  0.39 mV limit looked like a figure printed in V. Cause: with the fingers merged the fitted
  residue came to a few uV, two decades under its limit; CI passed only because one sample of
  ten at each corner was larger. Fix: the bench lists the figure in `as_printed`.

## Decision logic

- **A kit latch in the select path was too slow.** Symptom: with the decisions latched by a
  latch open while p2 is low (sg13g2_dllrq_1), the one-hot decode settled 0.27 ns after p2i rose
  at slow_cold with 10 mV of overdrive, and the old select reached 0.51 V for that time
  (select_timing, schematic). Cause: the comparator resolves 10 mV in 0.48 ns after its strobe
  and the latch adds 0.37 ns from D to Q, against 0.8 ns from the sampling instant to p2.
  Fix: the select decodes the comparator outputs directly, since each StrongARM holds its
  decision through p2. The decode then settles 58 ps before p2i at slow_cold.

- **The code disagreed with the DAC for a late decision.** Symptom: with the select decoded
  live from the comparators and the code registered at p2's rise, a decision that resolves
  after p2 rises left the code at the comparators' reset level while the DAC followed the
  decision, a full step between code and residue (found at the logic's review, shown by the
  logic testbench's late-decision case on a copy with the register). Cause: the select and the
  code no longer came from the same storage. Fix: the code is a latch open while p2 is high, so
  both follow the same decision and the code holds it from p2's fall.
- **The flow's timer borrowed through the code latch.** Symptom: setup slack near -20 ns at
  both corners after the code became a latch. Cause: the decisions' input delay of a full period
  less 0.3 ns put their arrival after the latch had opened, and the reset's path into the
  latch's data (Yosys maps its reset into the data and gate) arrived mid-window, so the timer
  borrowed through the latch towards the correction's register at the next conversion-clock
  edge. Fix: the decisions arrive 0.3 ns before p2's rise (a negative input delay), the reset is
  a false path to the p2-clocked logic, and the select is held to 0.5 ns after that same rise by
  a zero-cycle multicycle path. Port buffers then took 0.3 ns of the 0.8 ns from a decision to
  its select and left -68 ps at slow, so the flow does not buffer the ports.

## Logic testbench

- **Unknown outputs counted where there were none.** Symptom: the first run of
  `rtl/tb/logic_bench.sv` counted an unknown pipeline output at the first conversion after
  reset, while the printed code, stage codes and flash held only 0 and 1. Cause: Icarus 13
  evaluates `if ($isunknown({a, b}))` as true whatever the bits, while `$isunknown` of a single
  vector and `$isunknown(...) != 0` read correctly. Fix: every test goes through the bench's
  `has_unknown` function, and the bench checks that function on known, x and z bits before it
  starts.
- **A code off by one at an exact code edge.** Symptom: the pipeline gave 511 for vin = 0 where
  floor((vin/Vref + 1) * 512) gives 512. Cause: the flash and the comparators decide with a
  strict `>`, so an input exactly on a code edge goes to the lower code. Fix: none in the logic.
  The bench starts at a code centre and keeps every input within a quarter of an LSB of a
  centre, away from the edges.

## Model and pipeline

- **The pipeline's first conversion missed its input.** Symptom: the first `pipeline` run at
  typical gave SNDR 40.7 dB and SFDR 66.9 dB; without noise and draws, 2013 of 2048 sine codes
  were exact and the first was 143 codes off. Cause: the bench set each input on the rising
  edge of stage 1's p1e, and the edge of the first conversion comes from the clock's own
  initial block at time 0, before the bench's process waits on it, so conversion 0 sampled
  0 V. Fix: eight lead-in conversions of the same sine run ahead of the scored record, and
  the codes are taken from the ninth on. The same run then gave 58.5 dB.
- **The booster fault voided the model fit instead of moving it.** Symptom: with
  `tests/faults/booster_cut_off.patch` applied to a copy, `pipeline` at typical stopped in the
  fit, since `ota_loop`'s boost_n loop has no crossover and its measures fail, so no model
  figure could move. Cause: the fit ran the whole loop deck, whose booster margins the model
  never uses. Fix: the fit runs the deck up to the booster loops (main loop margin and
  crossover only); the booster margins stay with `ota_loop` itself. The code density also
  counted a code range that the converter no longer reaches as a bad input and stopped, where
  it is a measurement (missing codes). The faulted copy then printed a fitted gain of 19.5 dB
  (10.3 dB at the swing ends) and `static_error_mv` 128 mV.
- **The model fit lost its place in the loop deck.** Symptom: the model and pipeline commands
  stopped with "no line starting with * ---------------- boost_n loop" after the benches' ruled
  lines were replaced by plain labels. Then, with the plain label, ngspice stopped on a cut deck,
  because the same words open a comment of benches/amp_phase.inc, which the deck includes. Fix:
  the fit cuts at the plain label and only within the deck's control section.

## Capacitor array, comparators and their layouts (layout/mdac.py, layout/comparators.py)

- **The comparators' first layout missed the decision budget.** Symptom: 10 mV resolved in
  0.74 to 0.90 ns at slow_cold on the extraction (comparator_time), against 0.5 ns. Cause: a
  row-and-trunk arrangement put 10 to 15 fF of wiring on x, y and the inverter chains. Fix:
  each latch drawn in columns, an nmos under a pmos on one gate line with the drains joined
  across the gap, x and y on short Metal2 tracks in the gap: 0.495 ns (schematic 0.467 ns).
- **The drawn latches shift both thresholds the same way.** Symptom: 50 seeds at slow_cold
  gave thresholds near 95.8 and -101.1 mV on the extraction against 98.8 and -98.9 mV on the
  schematic. Cause: each latch's y track lies above its x track, so y carries 0.18 fF more
  than x. Attempt: x and y crossed over at the latch centre (0.06 fF apart, a midpoint of
  +0.3 mV over 10 seeds), which moved the slowest decision to the other side and took the
  decision row to 0.4995 ns, so the committed layout keeps the shift. It is within the plan's
  8 mV of systematic shift, and the worst threshold error on the extraction stays below the
  schematic's (17.0 against 21.4 mV at slow_cold). At typical it brings the nearest ramp level
  within 2.16 mV of the fitted upper threshold (4.51 mV before), and the model still chooses
  every code as the transistors do.
- **The DAC gates carried 18 fF of wiring inside the mdac.** Symptom: p2 to the applied DAC
  0.62 ns in the extracted stage at typical against 0.49 ns on the schematic. Cause: the DAC
  switch rows sat at the bottom of the switch block, far from the driver strip. Fix: the DAC
  rows at the top, next to the drivers, 4.4 fF a gate net, 0.57 ns.
- **The two Cs halves saw different parasitics from the summing node.** Symptom: 0.17 fF
  between the halves' fringe to xp. Cause: the summing-node trunk leaves the array past the
  lower units only. Fix: a matching TopMetal1 stub between the upper units, 0.04 fF.
- **The isolbox of the boot-gate cascode did not fit its schematic size.** Symptom: 6 x 4 um
  can't hold M8 and its well tie with the kit's 1.24 um of buried layer round the active area.
  Fix: drawn 7.6 x 4.8 um, and cells/switches.spice gives the drawn size.
- **The isolbox wells can be neither extracted nor compared by the sign-off.** Symptom:
  `signoff extract` stops with "Magic can't extract the isolbox", and the compare fails with
  "Xsw/Xgp/XI8 uses isolbox, which is neither a defined subcircuit nor a device of the kit".
  Fix: none in the design. The mdac is extracted and compared against its schematic less the
  four isolbox devices (signoff/mdac_stand_in.toml, which matches), and layout/add_isolbox.py
  writes them back into the extraction that the stage simulates; `mdac:lvs` stays open.
- **The largest output step settled worse on the extracted mdac.** Symptom: the last ramp
  level (Vs = +0.4 V after a conversion at -0.4 V) read -0.131 mV at typical against -0.071 mV
  on the schematic, the rest of the ramp unchanged. First taken for the mdac's clock wiring (74
  fF on p2, 60 fF on p2b, 26 fF between them), so p2's buffers were doubled (buf_8, inv_8): p2
  to the applied DAC fell from 0.573 to 0.487 ns, and the residue stayed at 0.131 mV. The cause
  was the input's coupling into the output (next entry).

## Stage and its benches on the extractions

- **A late decision turned a DAC switch on while its partner was on** (R28). Symptom: with the
  first cut's drivers, `benches/dac_drivers.sp` at slow reads 0.12 ns with both switches of a
  half on and a gate drive of 254 mV on the weaker one, for a select that moves after p2 rises.
  Cause: each gate followed its select alone. Fix: each half's gate pair interlocked in
  cells/dac_drivers.spice; the same bench reads 0 ns, and the weaker gate never comes within
  300 mV of turning on. tests/faults/dac_interlock_cut.patch restores the old behaviour.
- **The comparator search gave a threshold 1.35 mV off with two conversions a step.**
  Symptom: at slow, the upper threshold read 81.4 mV against 82.75 mV. Cause: the judged
  conversion followed the operating point rather than a conversion of the other code. Fix: the
  three conversions a step stay; the search saves its time with one step fewer (0.4 mV) and a
  2 ns largest step.
- **A 40 MS/s stage run at typical stopped with "timestep too small"** at the ladder node
  xdut.xcmp.r6, once, on the schematic mdac with the first cut's drivers. The same deck with the
  interlocked drivers ran through, and the run was not repeated with the old netlist.
- **The inputs coupled into each side's Cf bottom plate and output inside the mdac.** Symptom:
  in the extracted stage at typical the worst residue error rose from 0.077 to 0.131 mV at
  25 MS/s, on the last ramp level, whose amplify phase sees the sine take over the input; with
  the four couplings of vinp and vinn to bfp, bfn, voutp and voutn deleted from the extraction
  it read 0.075 mV. Cause: the input trunks ran beside the output and bottom-plate routes
  (vinp to bfp 2.29 fF, to voutp 1.25 fF, to p2b 6.8 fF), and bfp carried 56.7 fF, 17 fF of it
  to the Cs plates' routes under the array. Fix: the input trunk outermost with a vss trunk
  beside it, the bottom plates taken out along the gaps under the grounded Metal5, and a Metal4
  trim finger on each Cs unit for the ratio: vinp to voutp 0.03 fF, to p2b 0.03 fF, bfp
  41.5 fF, and 0.119 mV. The 2.05 fF left from vinp to bfp is the Cf sampling switch's own
  source and drain strips, which a lone 16 um switch extracts as 2.30 fF.
- **The inputs' own coupling to the Cf plate, once cancelled, still left 0.02 mV** (R30).
  Symptom: with a Metal4/Metal3 line from each input beside the other side's Cf plate trunk,
  matched to the plate and output within 0.002 fF, the slow 40 MS/s stage read 0.404 mV, not
  the 0.394 mV of the trial with the couplings deleted. Cause: the output switch's boot-gate
  nets follow the output in p2 and carried another 0.58 fF from the own input, and the first
  lines ran beside the boost-cap bottom-plate track (+0.28 fF on p, +0.16 fF on n). Fix: the
  lines leave their trunks clear of that track, the drop is longer, and the figure
  `cf_input_diff_ff` counts the boot-gate nets too: 0.0005 fF left and 0.382 mV (old core).
- **The cancelling lines loaded one input 3.3 fF more than the other.** Cause: the upper line
  ran 0.58 um from the vss bus. Fix: the lines at y = 79.2 and 79.8 um, 63.6 and 63.2 fF.

## Common-mode loop at 40 MS/s (R29)

- **The output CM read 17.9 mV at slow_cold, 40 MS/s.** Cause: the 0.5u refresh switch (about
  7 kohm on the 1.3 pF control node) left cmo 3 mV under vbn at the end of the 12 ns p1, after
  the p1 start had kicked the outputs' CM by up to +84 mV; the sense caps stored it, and p2
  balanced near +20 mV. The kick at p2's start (-30 to -50 mV, mostly the p1 bottom-plate
  switches' charge on the Cf plate) is recovered with a 4.5 ns time constant and is the smaller
  part. Fix: a 3u refresh switch (0.3 mV left) with a 2u dummy on an inverted p1 from an
  inverter in the core: 4.96 mV.
- **Control sinks at L = 0.5 um put the output CM at +220 mV** (trial). Cause: at L = 0.5 um the
  kit's NMOS carries 0.2 to 0.55 of the L = 1 um current at the same W/L, so the replica no
  longer matched. Not used: shorter control sinks need a replica of their own.
- **The first redraw with the dummy read -7 to -19 mV** (15.85 mV at slow_cold, 40 MS/s).
  Cause: the p1b track ran beside cmo in a source/drain band (4.5 fF) and the p1 trunk beside
  vcmi (6.8 fF). Fix: p1 and p1b trunks at the core's edge beside the CMFB devices, vss beside
  vcmi: cmo to p1b 0.025 fF, cmo to p1 0.12 fF, vcmi to p1 0.3 fF.
- **A half-width dummy left +1.6 mV at 40 MS/s on the drawn core.** Cause: the p1 wire's
  0.12 fF onto cmo and the real inverter's edge. Fix: a 2u dummy.

- **What is left at slow, 40 MS/s is a static CM current error** (7.40 mV at the read
  instant on the whole extraction). Cause: boost_n's sinks (on vbn, drains at bfn) do not copy
  the replica, because the replica cascode MNrc, whose drain is vbn, runs at a Vds of 54 mV at
  slow and 40 MS/s (157 mV at slow_cold, 25 MS/s), in triode. bfn - vfnref spreads from -23 to
  +24 mV over the corners and rates, and the booster's weak CM transconductance (about a third
  of one input device's gm) holds fn 19.9 mV under vfnref at slow, 40 MS/s (+4.5 mV at
  slow_cold, 25 MS/s). The sinks' gds turns each mV of fn error into 0.13 to 0.15 mV of cmi
  offset in p2, which the direct refresh divides by k (about 0.23): 3.8 mV on the reset
  switches in p1 and 7 to 10 mV at the read instant (schematic operating points).
- **boost_n's cascodes at the replica cascode's length made it worse** (attempt, schematic).
  MC1/MC2 at 3u/0.5u, MNrc's L and density: bfn - vfnref +7 to +49 mV, cmi offset up to 3.5 mV
  at slow, 40 MS/s. Cause: MNrc sits in triode, so a saturated device of its geometry has
  another Vgs. Reverted.
- **A cascode bias branch of boost_n's own was too fragile** (attempt, schematic). With MPb,
  MCb and MSb making MC1/MC2's gate and MR at 8u, the fn spread narrowed from 24 to 12 mV and
  the short slow 40 MS/s stage read -4.5 to -7.2 mV at the read instant, still past 5 mV, while
  fast at 25 MS/s got worse (cmi offset 0.79 to 1.85 mV); 8 % off in MSb moved fn by 35 mV,
  because the replica node works near the triode edge. Rejected.
- **A switched-capacitor CMFB that keeps its charge did not start** (attempt, schematic). 75 fF
  sense caps and two 75 fF switched caps: from the bench's operating point the output CM
  started at +430 mV and was still +295 mV after 16 conversions, because a saturated loop moves
  cmo only by charge sharing, about 12 % a conversion against the 1 pF of cmi gate; started
  with cmo on vbn it settled at +78 mV (switch charge and p1b feedthrough onto the floating
  cmo, not confirmed). Rejected: it needs a much smaller control-node capacitance or a start-up
  aid, and dummies.

## Benches and their cost (R31)

- **The stage post refused runs of its own old deck.** Cause: signoff runs the post from the
  working tree when the run ends, and the post had been changed while the run was in flight.
  The runs were scored with the committed post by hand; a post is never changed while its bench
  runs.
- **The first far-order ramp hid the input-moving case.** Symptom: opening the ramp with -0.4 V
  and +0.4 V put the 40 MS/s worst on a mid level (0.056 mV). Cause: the last ramp level, whose
  amplify phase sees the sine take over, had become a small-residue level. Fix: the full-scale
  pair ends the ramp, as in the pre-stepped plan, and the post checks it.
- **The first CI of the counted benches failed twice over.** Symptom: the model and pipeline
  benches stopped with "thresholds resolved to 0.8 mV, not 0.5 mV", so the booster_cut_off
  fault could catch nothing, and the count stopped on a planted fault's run.log without data
  rows. Cause: the comparator search had gone to seven steps, and the model's fit takes its
  nominal thresholds from the same deck; a fault's sign-off of its patched copy leaves a
  run.log.cmd like a deck's. Fix: the fit searches one step finer (0.4 mV), and the count skips
  a run.log.cmd that runs `signoff run` (its simulations lie below it) and fails on any other
  command than ngspice.
- **The project's CI of commit 3d26cb1 failed where the same commit passed here.** Symptom: on
  the CI machine the run ended with exit 2 after 1403 s and 241 counted runs, four fewer than
  the clean clone here (245): the planted cm_loop_open fault's patched copy ran none of its
  cm_loop runs. The next clean-clone CI here (commit 4b29eef) failed the same way on the other
  circuit fault: booster_cut_off's build stopped in KLayout with "No such file or directory:
  .../sg13g2_pycell_lib/ihp/via_stack_code.py". Cause: the kit's PCell library writes each
  preprocessed PCell module to TMPDIR as NAME_pre.py and deletes it once loaded, and signoff
  runs every tool with TMPDIR=/tmp, so the two faults' builds, drawing their leaves at the same
  moment, deleted each other's module (three KLayout runs at once sharing /tmp: 1 failure in
  18; each with its own TMPDIR: none in 18). Fix: every KLayout run of the Makefile has a
  TMPDIR of its own under build/tmp; each circuit fault rebuilds only the leaf its patch
  changes (`make redraw-ota_core`, 13 s, one extraction in place of three).

## Power-down (step 6, R22 to R24)

- **An identical gate ahead of every phase buffer cost the select latency.** Symptom: with a
  mux2_2 ahead of each buffer, select_latency read 0.528 ns at slow_cold (limit 0.5 ns), the
  break-before-make margin 76.8 ps. Cause: the mux adds two stages, 0.17 ns on p2's rise, and
  the select follows p2i. Fix: the hold gate is each buffer's first stage (nor2_2 on the p1
  side, nand2_2 on the p2 side): 0.444 ns and 80.5 ps (select_timing at slow_cold, kit cells
  on transistors, comparators extracted; 0.444 ns and 79.6 ps in CI).
- **The first standby window read the ladder's taps charging.** Symptom: vrefp delivered 1 to
  1.8 uA in every case, clocks running or stopped. Cause: once the ladder leaves vrefn its two
  1 pF tap capacitors charge to vrefp (0.4 pC) with a time constant of about 24 ns, and the
  window opened one conversion after entry. Fix: the window opens five conversions after entry
  (vrefp 0.012 uA at slow).
- **The host's bias was counted as the stage's vdda current.** Symptom: the stopped_high case,
  in which the host leaves ibias on, read 10.3 uA from vdda. Cause: the bench's bias source
  hung from vdda. Fix: it has a supply of its own, and the pin's current is printed apart.
- **The power-down register's clock drew 0.4 uA from vddd.** Symptom: 1.85 to 1.9 uA in
  standby with the clocks running, 0.43 uA of it from vddd. Cause: the flop's own clock
  buffers follow p1 although the flop is held in reset. Fix: its clock is enabled only once pd
  is low while p1 is low (two nor2_1 and an and2_1), so it stands still in power-down.
- **The clock sources' ammeters read with the supplies' sign.** Symptom: each clock source
  delivered about as much as it took back, so the figure looked right but counted the returned
  part. Cause: a 0 V ammeter from the source to the pin reads delivered current as positive,
  a supply from its node to ground as negative. Fix: the post takes each with its own sign, and
  a test delivers from a clock and returns the same from a supply.
- **A pd trunk beside the strobe ate the break-before-make margin.** Symptom: the margin at
  slow_cold fell from 59.5 to 56.1 ps with the comparators' pd line drawn. Cause: the trunk ran
  one column (0.8 um) from clk and added 1.4 fF to the strobe. Fix: four columns away (clk
  wiring 19.10 fF against 19.02).
- **The core's new PMOS unbalanced the inputs.** Symptom: inp carried 0.53 fF more than inn.
  Cause: with the vbp pull-up at the left end of its row, the pdb track crossed the row next
  to inp's gate track. Fix: both new PMOS at the right end of their row.
- **The flow timed pd's release from p2's rise.** Symptom: setup -12.5 ns and a clock-gating
  check at -1.83 ns on the code latch. Cause: a release timed from p2's rise arrives after the
  latch has closed, and the timer borrowed through it. Fix: the release is timed from p2's
  fall plus 0.6 to 1.6 ns, where the register releases it on p1's rise.
- **The model bench put every stage in reset.** Symptom: the model's codes read 0 throughout.
  Cause: Icarus zero-pads the old 4-bit input vector, so rstb landed in the pd slot. Fix: the
  model bench and the pipeline model tie pd low in the 5-bit vector.
- **The power-down register could power up set.** Symptom: the reference-load bench, with two
  warm-up conversions, scored residues of up to 234 mV in its first conversions (typical).
  Cause: a flop with a reset alone has no defined state at power-up, and set it holds the bias
  off until the first p1 rise, after which the bias takes about five conversions. Fix: a kit
  flop with set and reset (sg13g2_sdfbbp_1), cleared by rstb while pd is low.
- **The energy a conversion spread 12.8 to 17.1 % from 10 to 40 MS/s.** Symptom: energy_spread
  missed its 10 % at every corner (make rates-all before the change). Cause: the core's supply
  current per uA of ibias fell as ibias rose (typical 65.0, 59.1, 56.6 at 4, 10, 16 uA): the
  bias mirror's outputs sit at a Vds that differs from the diode's by an amount that changes
  with the current, and the tail's Vsd shrinks as the current rises, while the ladder's 0.5 pJ
  is the smaller part. Fix: the mirror at L = 6 um with a 600 ohm rppd under the diode, whose
  drop raises the outputs' drive as the current rises (62.2, 60.0, 59.5; 2.6 to 6.1 % over the
  corners, schematic and extracted alike). A longer mirror alone left 8.7 to 9.9 %, and a tail
  at L = 1 um on top of it 5.4 to 7.1 % for twice the tail's area.
- **A mirror diode split into fingers lost the trim.** Symptom: with the diode drawn as two
  6 um fingers, the extracted core drew 15 to 17 % more current than the schematic and the
  gain at the swing ends read 79.56 dB at slow (80 dB). Cause: in the kit's model the threshold
  falls as a finger widens (0.176 V at 6 um, 0.156 V at 12 um, slow), and the mirror's ratios
  and the 600 ohm were set with one 12 um finger. Fix: the diode is one 12 um finger, as in the
  schematic, with a comment in both files.
- **The reference deck ended at the last read instant.** Symptom: the first reference sweep's
  post stopped with "record ends before the last conversion's next idle instant". Cause: the
  charge a conversion draws is taken up to the next conversion's idle instant in p1, which lay
  past the transient. Fix: the reference deck runs half a conversion longer.
