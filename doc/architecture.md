# Architecture: 1.5-bit MDAC first stage, IHP SG13G2, 1.2 V

The plan of record for the IP in `specification.md`. Numbers here are budgets for the designers
to meet or beat, not results. A change to a port, a block boundary or a budget is recorded in this
file's project copy (`docs/architecture.md`) with its reason.

## 1. What it is

A fully differential, flip-around 1.5-bit MDAC (Cs = Cf, gain 2, bottom-plate sampling), with a
gain-boosted folded-cascode OTA, a switched-capacitor CMFB, two StrongARM comparators at +-Vref/4
and a small SystemVerilog decision latch that drives the three-level DAC through kit cells.

```
 vinp/vinn ──┬──[switches: p1 bottom plates]──Cs,Cf──┬── x (summing) ──[ota_core]──┬── voutp/voutn
  (50 ohm)   │   ^ p2·sel: Cs halves to vrefp/vrefn  │  ^ p1e: top plate to vcmi  │   (next stage:
             │   ^ p2: Cf bottom plate to output     │                            │    Cs/2+Cf/2)
             └──[comparators: +-Vref/4, strobe at p1e fall]──> stage_logic.sv (d_cosim)
                                                   ──> sel p/z/n ──[kit drivers]──> switches
 ota_core = ota_main (+bias, vcmi) + boost_n + boost_p + cmfb (SC)          d1,d0 ──> pipeline
```

## 2. Interface of `stage` (top level, `cells/stage.spice`)

| Port | Dir | Level | Notes |
|---|---|---|---|
| vinp, vinn | in | vcm +- 0.2 V | bench: each side from 50 ohm |
| voutp, voutn | out | vcm +- 0.2 V | residue; load = next stage's half-size sampling network |
| vrefp, vrefn | in | 0.75 V, 0.35 V | Vref = 0.4 V differential |
| vcm | in | 0.55 V | signal and output common mode (fixed, from the reference) |
| ibias | in | 10 uA·fclk/25 MHz into the pin | the only bias input; every current is mirrored from it, so power and speed scale with the sample rate (R7) |
| p1, p1e, p2 | in | 0/vddd, 100 ps edges | non-overlapping; p1e falls 0.3 ns before p1 |
| d1, d0 | out | 0/vddd | code D: 10 = +1, 01 = 0, 00 = -1, valid from p2 rise for one period |
| vdda, vddd, vss | supply | 1.08 to 1.32 V | vddd feeds the logic, kit drivers and clock buffers |

Clock plan, all from one deck parameter `fclk` (T = 1/fclk): p1 high 0.25 ns to T/2 - 0.25 ns;
p1e high with p1 but falls 0.3 ns earlier (the sampling instant); p2 high T/2 + 0.25 ns to
T - 0.25 ns. The residue is read 0.3 ns before p2 falls, the instant the next stage samples it:
the read window is T/2 - 0.8 ns (19.2 ns at 25 MS/s, 11.7 ns at 40 MS/s). A deck starts with
p1 and p1e high at t = 0, runs warm-up conversions at Vin = 0 until the output common mode has
settled within 5 mV of vcm (budget: <= 16 conversions from zero charge at every corner), and
takes every figure over whole cycles after them (R8). The ramp's 64 levels are
-0.4 V + k·0.8 V/63, k = 0..63: both ends at +-Vref, none closer than 4.8 mV to +-Vref/4 (R9).

## 3. Blocks: one leaf a file in `cells/`

| Leaf | Contents | Budget (typical unless said) |
|---|---|---|
| `switches` | all MDAC switches, both halves: p1 bottom-plate TGs (long L), p1e top-plate NMOS to vcmi, p2 Cf-to-output NMOS with a bootstrapped gate (Vgs = vddd <= 1.32 V, under the 1.65 V oxide limit), p2·sel DAC switches: each half of the split Cs to vrefp (PMOS) or vrefn (NMOS), p1 output reset to vcm (R1, R5) | at slow_cold, worst point of the swing: bottom plate <= 1.5 kohm, top plate <= 300 ohm, Cf-to-output and DAC <= 300 ohm, their capacitance counted in C_L |
| `ota_main` | input pair, folded cascode, SC-CMFB control input, bias from ibias (mirrors, cascode and booster biases, vcmi) | 0.55 mA; gm >= 1.5 mS at slow; G >= 80 dB at both ends of the swing vcm +- 0.2 V |
| `boost_n` | NMOS-side booster: PMOS-input folded cascode (it senses the low folding node), fully differential, own CM control | 50 uA; loop UGF between the closed-loop bandwidth and the main second pole |
| `boost_p` | PMOS-side booster: NMOS-input folded cascode, fully differential, own CM control | 50 uA; same placement |
| `cmfb` | switched-capacitor CMFB: sense and refresh cap_cmim, p1/p2 switches | loop PM >= 55 deg in both phases (p1 load is far lighter, R5); output CM within vcm +- 5 mV at the read instant (R10) |
| `comparators` | two StrongARM latches with a signal pair and a reference pair, thresholds from an rppd ladder between vrefp and vrefn (taps at vcm +- Vref/8), each tap decoupled by >= 0.5 pF of cap_cmim against kickback (R3) | sigma(threshold) <= 10 mV random + <= 8 mV systematic; 10 mV overdrive resolved <= 0.5 ns after the strobe at slow_cold; ladder <= 25 uA |

Levels above the leaves (included by the decks, never listed as cells): `cells/ota_core.spice`
(ota_main + boost_n + boost_p + cmfb) and `cells/stage.spice` (switches, Cs as two 0.35 pF halves
and Cf as cap_cmim, ota_core, comparators, kit inverters and buffers for clock phases and DAC
selects, and the d_cosim instance of `rtl/stage_logic.sv`). Once the core is drawn, `ota_core`
becomes the one listed leaf in its place. Its loops stay measurable after extraction because
each loop's break point is a pair of core pins joined in `stage.spice` and labelled in the
layout: the CMFB's control output and ota_main's CM-control input, and each booster output and
the cascode gates it drives (R6). D = 0 puts one half of each side's Cs on vrefp and the other
on vrefn, so no DAC switch sits at mid-rail (R1).

`rtl/stage_logic.sv`: latches both decisions at p2's rising edge, maps the thermometer pair to a
one-hot select (sp, sz, sn, each gated by p2) and to d1, d0. One input vector and one output
vector for d_cosim. Bridges and gates get explicit delays of 50 ps or less (the default is 1 ns).

Input-pair polarity, first cut: PMOS. Its low input common mode (vcmi near 0.25 V) lets the
top-plate switch be a strong NMOS at 1.08 V and 0 C, and puts NMOS cascodes at the folding node
(higher second pole). It costs about twice the input capacitance of an NMOS pair of equal gm
(feedback factor about 0.42 against 0.46). The OTA benches print Cpi, beta and the second pole so
that the datasheet can weigh the two.

## 4. Budgets

Voltage plan at the worst corner (slow_cold, vdd = 1.08 V): output 0.35 to 0.75 V per side, so
0.33 V above for two PMOS saturation voltages and 0.35 V below for the NMOS cascode and sink.
Minimum-length LV devices have |Vth| near 0.55 V at 0 C (process spec: VTN10x013 0.50 V, max
0.55 V; VTP10x013 -0.47 V, max -0.53 V, at 27 C), so a minimum-length TG has almost no overdrive
at mid-rail; long-channel devices sit far lower (VTN10x10 0.20 V, VTP10x10 -0.36 V). Switch
lengths are chosen for overdrive, not minimum.

Capacitors: Cs = Cf = 0.7 pF per side as cap_cmim (1.5 fF/um2, about 460 um2 each, change 6). The kit's
mismatch model gives sigma(dC/C) = 1 %·um / sqrt(area), so about 0.07 % on Cs/Cf: about 0.18 LSB
of first-stage DNL at one sigma, which the model carries.

| Error at the output, every corner (R2) | Budget |
|---|---|
| static: Vout·(1 + Cs/Cf + Cpi/Cf)/G at +-0.4 V: G >= 80 dB at both swing ends (the row's 76 dB would spend 0.15 mV alone) | 0.10 mV |
| linear settling of a 0.4 V step: >= 7.9 tau after slewing | 0.15 mV |
| booster doublet tail at the read instant | 0.05 mV |
| injection, feedthrough, Ron nonlinearity, CM-to-differential, offset | 0.09 mV |
| total (specification) | 0.39 mV |

Settling: the read window (19.2 ns at 25 MS/s) less <= 0.5 ns select latency and <= 1.5 ns
slewing leaves >= 17 ns, so tau <= 2 ns at slow and slow_cold. Load C_L = C_next (0.7 pF) +
Cf(Cs + Cpi)/(Cs + Cf + Cpi) + Cpo + CMFB sense + in-loop switch capacitance, about 1.2 pF with
wcs caps; beta = Cf/(Cs + Cf + Cpi), about 0.42; so gm >= 1.5 mS at slow, slew rate >= 0.4 V/tau.
At 40 MS/s (11.7 ns window, ibias scaled to 16 uA) tau <= 1.1 ns at every corner, gm >= 2.6 mS
at slow (R7). Sampling network: 50 ohm + both switches into 1.2 pF, tau <= 1.5 ns, since the
bottom plates step by up to 0.4 V at each p1 rise. Output stack devices: Vdsat <= 0.11 V at
slow_cold, so the gain holds at 0.35 and 0.75 V with the CM error included (R10).

Noise (85 C, input-referred): sampled 2kT/(Cs + Cf) about 90 uV; amplify phase
gamma·n·kT/(beta·C_L) per half, doubled for the two halves and divided by the gain squared (4),
about 150 uV with n = 4 noisy devices per half, 163 uV with n = 5; total 172 to 187 uV
against 200 uV. The margin is thin: where the folding sources' gm can't be held down within
the headroom of R10, Cs and Cf grow to 0.7 pF each (noise about 165 uV, gm and power +10 %).

| Power at typical, 25 MS/s | Budget |
|---|---|
| ota_main with bias | 0.66 mW |
| boost_n + boost_p | 0.12 mW |
| comparators + ladder | 0.04 mW |
| logic, kit drivers, clock buffers, switch gates and bootstrap | 0.10 mW |
| total (specification 1.2 mW) | 0.92 mW |

Stability: closed-loop PM >= 65 deg at the drawn beta with the real load and the closed p2
switches in the loop (R1); each boost loop PM >= 60 deg, its unity-gain frequency between the
closed-loop bandwidth and the main second pole, and no doublet tail above 0.05 mV at the read
instant; CM loop PM >= 55 deg in the p1 and the p2 configuration (R5).

## 5. Benches and targets

Plain ngspice decks in `benches/`, one row each where they can be, all clocks from `fclk`,
supplies from `{vdd}` and `{vddd}`, `set num_threads=1`, fixed seeds, saved nodes limited.

| Bench | Prints | Rows |
|---|---|---|
| `ota_gain` | gain_db (at vcm), gain at both swing ends, cpi_ff, beta, second pole | ota_dc_gain |
| `ota_loop` | pm_deg with the p2 switches and real load, crossover, each booster's differential and CM loop margin, boost_cm_pm_deg | closed_loop_pm, boost_n_pm, boost_p_pm, boost_cm_pm |
| `cm_loop` | pm_deg, the smaller of the p1 and p2 configurations | cmfb_pm |
| `stage` | residue_error_mv (ramp) and its part per code region, power_mw, output CM error, warm-up conversions, sine figures | residue_error, power, residue_error_40ms |
| `comparator` | threshold_error_mv, both thresholds, with the real ladder and both latches strobing | comparator_threshold |
| `switches` | worst Ron of each switch position over the swing | (budget of R1) |
| `noise` | input_noise_uv, its two parts | input_noise, input_noise_plan |
| `stage_mc` | residue_error_fit_mv (residue error less a line in each code region, 10 seeds at slow_cold and fast), cm_error_mv, the fitted lines | residue_error_mismatch |
| `model` (command) | agreement_mv, codes that differ, threshold fit error | model_agreement |
| `pipeline` (command) | sndr_db, dnl_lsb, inl_lsb | pipeline_sndr |

Capacitor-only nodes (summing nodes, the CMFB's control node) have no DC path, and ngspice
solves a fresh operating point before `.ac` and `.noise`. An AC or noise deck therefore gives
them noiseless bench-side DC paths (inductors of >= 1 GH, or resistors of >= 1 TOhm with
`noisy=0`) whose corners lie at or below 0.1 Hz, below the lowest frequency it reads; the CMFB
control node gets a bench-side servo, through such an inductor, that holds the output common
mode at vcm at DC only. Every such deck prints its operating point's output CM (R4).

Make targets: `stage` (CORNER=typical by default), `ota`, `layout`, `model`, `pipeline`, `test`
(the CI command: `signoff run` on every configuration, then the pending list).

## 6. Order of work

1. The whole stage as first-cut transistors doing its job at typical, every transistor row with
   its bench, README with diagram and results. The review findings R1 to R10
   (`design-review.md`) each get their test or run with the part they guard.
2. Corners and mismatch closed with margin, then the OTA core drawn (klayout.db script with the
   matching it needs), checked, extracted and back in the stage (kind analog configuration).
3. The fitted real-number model, the redundancy-correction logic with its OpenROAD flow, the
   pipeline figures and the datasheet.

## 7. Project record: ports of the leaves and levels (fixed at the first cut)

Changes to the plan are recorded below this line with their reason. Port lists are the
project's; every block is transistors of the kit (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd,
and sg13g2_* standard cells in `stage` only).

Net names used throughout:
- `xp`, `xn`: summing nodes (top plates) of the p and n halves. `xp` feeds `ota_core inn`, `xn`
  feeds `ota_core inp`; `ota_core outp` is the stage's `voutp` (flip-around: Cf of the p half
  closes from `xp` to `voutp`).
- Bottom plates: `bsap`, `bsbp` (halves a and b of Cs, p side), `bfp` (Cf, p side); `bsan`,
  `bsbn`, `bfn` on the n side. Cs halves and Cf are each built of equal 0.35 pF cap_cmim units
  (Cs = 2 units, Cf = 2 units), so the drawn ratio is the unit count.
- Clocks inside `stage`, from kit buffers and inverters on vddd: `p1`, `p1b`, `p1e`, `p1eb`,
  `p2`, `p2b`, and `p2d` (p2 delayed past the decision latch and decode, break-before-make).
- DAC gates for each Cs half h in {ap, bp, an, bn}: `rph_h` (active-low gate of the PMOS to
  vrefp) and `rnh_h` (gate of the NMOS to vrefn), from kit gates driven by the one-hot select.

| Block | Ports (in order) |
|---|---|
| `ota_core` | inp inn outp outn ibias p1 vcmi cmo cmi bno_p bno_n cgn_p cgn_n bpo_p bpo_n cgp_p cgp_n vdda vss |
| `switches` | vinp vinn xp xn bsap bsbp bfp bsan bsbn bfn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss |
| `comparators` | inp inn vrefp vrefn clk outh outl vdda vss |
| `stage` | vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 d1 d0 vdda vddd vss |

In `ota_core`, the pairs joined in `stage.spice` are the loop breaks of R6: `cmo`/`cmi` (CMFB
output to ota_main's CM-control input), `bno_p`/`cgn_p` and `bno_n`/`cgn_n` (boost_n outputs to
the NMOS cascode gates), `bpo_p`/`cgp_p` and `bpo_n`/`cgp_n` (boost_p outputs to the PMOS cascode
gates). `vcmi` is an output of ota_main's bias (the input common mode, near 0.25 V).
`comparators`: `outh` is high when vinp - vinn > +Vref/4, `outl` high when vinp - vinn > -Vref/4,
both valid from `clk` rising (the strobe, the inverse of p1e) until `clk` falls.

Leaf ports (each file's header says what each pin is): `ota_main inp inn outp outn cmi vcmi
ibias cgn_p cgn_n cgp_p cgp_n fnp fnn fpp fpn vbn vbp vbcn vbcp vfnref vfpref vdda vss`;
`boost_n fnp fnn bop bon vfnref vbn vbp vbcn vbcp vdda vss` (and `boost_p` alike with `fpp fpn`
and `vfpref`); `cmfb outp outn cmo vbn p1 vss`. Inside `stage.spice`, the clock phases are the
nets `p1i p1bi p1ei p1ebi p2i p2bi` (the pins are `p1 p1e p2`), and `p2delay p2i p2d vddd vss`
is a subcircuit of kit cells there, which `benches/select_timing.sp` also instantiates.

## 8. Changes to the plan, with their reasons

1. **CMFB refresh is direct, and a third of the sinks are controlled** (cmfb, ota_main,
   ota_core ports). The plan's refresh capacitors removed Cr/(Cc + Cr + Cg) of the control
   node's error per cycle; with 2 x 50 fF against 3 pF of sink gate that is 3 %, and the stage
   needed 50 to 70 conversions from zero charge (R8 budget: 16). Now the p1 switch puts the
   control node on vbn while the switches block holds the outputs on vcm, so the sense caps
   (2 x 150 fF) are refreshed in one phase: 1 to 2 conversions from zero charge. One third of
   each sink (96 of 288 um) hangs on the control node, so it settles within p1. `ota_core`
   lost the pins `vcm p1b p2 p2b`, which only the old CMFB used.
   The output CM error at the read instant (R10, 5 mV) is a CM current error of the core
   divided by gm(cmi)·k, k = 2Cc/(2Cc + Cg(cmi)); the split leaves that product about as it
   was (a trial with a sixth of the sinks and 2 x 200 fF gave 8.15 mV at slow against
   8.34 mV), so the error is 4.5 mV at typical but 8.3 mV at slow and 6.1 mV at fast: pending.
   Raising gm(cmi)·k needs sense caps that load the outputs (0.5 pF a side for 4x) or a
   controlled sink with more gm per gate area; the next issue weighs them.
2. **The DAC select is enabled by p2d, p2 delayed past the decision latch and decode** (second
   review, case 2). The co-simulated select follows p2d through the last AND's slow-corner delay
   (0.13 ns); the code bits d1, d0 follow p2 through the slow-corner latch + decode delay
   (0.49 ns). `benches/select_timing.sp` holds the kit cells of the latch and decode on
   transistors against the stage's own p2delay at every corner.
3. **Select latency budget (0.5 ns) is not met at typical or slow** and stays in the plan:
   p2d must wait out the latch and decode, which take 0.32 ns at typical and 0.51 ns at slow on
   transistors, so p2 to the select is 0.6 ns at typical and 0.95 ns at slow. The settling
   budget still closes because the closed-loop tau is about 1.1 ns at slow, not the 2 ns the
   plan allowed. A latch that is transparent while p2 is low (so the decode settles before p2
   rises) is the next issue's candidate; the row `select_latency` stays pending until then.
4. **The stage bench runs 230 conversions** (6 warm-up, 64 of pass A, 128 of pass B, 32 of the
   sine; second review, case 1) at reltol = 1e-3, which the deck checks against 1e-4. Its run
   time is over the plan's 5 minutes a corner (README gives the figure); pending.
5. **Noise integration band** (`benches/noise.sp`): the amplify-phase output noise is integrated
   from 10 kHz to 100 GHz, and the part from 1 Hz to 10 kHz is added back as a 1/f
   extrapolation (noise_lf_uv, an overestimate). Below about 1 kHz a static `.noise` loses the
   feedback, since the input gates leak about 1 nS into the summing node, which the circuit
   resets every cycle; from 1 Hz the figure would read about 1 mV, which no conversion sees.
6. **Cs = Cf = 0.7 pF a side** (0.35 pF cap_cmim units, w = l = 15.22 um), from 0.6 pF. With
   the wire loads in place the input-referred noise at 85 C was 191.1 uV (amplifier 168.2,
   kT/C 90.8) against the plan's 190 uV, which leaves room for the extracted core (R15). With
   0.7 pF it is 178.7 uV (amplifier 157.7, kT/C 84.1) at typical and 85 C, and 162.5 uV at
   27 C. The next stage's half-size sampling network grows with it to two 0.35 pF units a side
   in `amp_phase.inc`, `cm_loop` and `stage_mc` (with 0.6 pF there the noise reads 183.6 uV).
   The loop slows by about 10 %: closed-loop crossover 77.5 MHz at slow against 85.9 MHz, phase
   margin 76.9 deg (74.6 deg worst, fast). The stage's residue error at slow is 0.085 mV with
   the stage bench's 0.6 pF load and 0.090 mV with 0.7 pF. All figures are schematic, from
   `signoff sim signoff/stage.toml noise --corner typical --at temp=85`, `ota_loop` at each
   corner and `stage --corner slow` (the 0.7 pF load case: the same run's deck with the load
   units changed, by hand in ngspice).
7. **Estimated wire loads** on every net of `stage` that stays schematic, as plain capacitors
   to vss at the end of the subcircuit, each with its length and layer (R15). The figures come
   from the kit's technology LEF, about 0.095 fF/um for Metal2 and Metal3 over substrate and
   0.14 fF/um with neighbours, plus the Metal5 bottom plate of each cap_cmim unit (4.3 fF),
   which the kit's model leaves out. `amp_phase.inc`, `cm_loop` and `ota_gain` carry the same
   loads on the summing nodes, bottom plates and outputs. The core's inner nets get none,
   since its extraction will give them.
