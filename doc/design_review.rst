Design review
=============

The findings of the plan's review (R1 to R10), of the second reading of the plan (cases 1 and
2), of the review of the first cut (R11 to R16), of the revised plan (R17 to R20), of the
crossed corners, of the logic and its flow, of the plan's steps 4 and 5 and the landed stage
(R21 to R28, of which R22 to R26 belong to the modes), of the 40 MS/s margin and the
sign-off's cost (R29 to R31), of the modes' own work and of the documents' stated conditions,
each with its failing case, severity, fix and the test or run that covers it.
Figures come from the run named in the last column. Up to the row "40 MS/s DAC overlap", "CI" is
the CI run of commit 31c09f0 (``make test`` in a clean clone), in which the OTA core is extracted
(capacitance) and everything else is schematic. From R21 on, "CI" is the CI run of the commit
named in the README, in which the OTA core, the mdac and the comparators are extracted and the
kit cells are schematic. "Worst" is over the corners of the row.

Severity: *high* breaks a row of the specification at some corner; *medium* takes a budget of
the plan or a margin that a row relies on; *low* costs a figure but no limit.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure and status
   * - R1
     - ss, 1.08 V, 0 C, output near vcm: signal switches at mid-rail have almost no overdrive,
       so the Cf switch and a D = 0 bottom-plate short are kilohms and add a feedback pole.
     - high
     - Cf-to-output NMOS with a bootstrapped gate; D = 0 splits Cs into halves on vrefp and
       vrefn; p1 bottom plates bootstrapped (R11); in-loop capacitance counted in C_L.
     - ``switches`` (rows ``switch_ron_*``, every corner); ``ota_loop`` with the closed p2
       switches in the loop.
     - CI: slow_cold, bottom plate 197 ohm (1500), top plate 220, Cf switch 126, DAC to vrefp 234, to vrefn 241 (300); closed-loop PM 74.1 deg worst (fast). Met.
   * - R2
     - Every residue item at budget at slow sums past 0.39 mV.
     - high
     - Budget of 0.10 mV static (G >= 80 dB at both swing ends), 0.15 linear settling, 0.05
       doublet, 0.09 other.
     - ``ota_gain`` gain at both swing ends (row ``ota_gain_swing_ends``); ``stage`` error per
       code region; ``pipeline`` static error of the fitted model (row ``model_static_error``,
       0.10 mV, the target of the booster fault).
     - CI: gain at the swing ends 81.9 dB worst (slow); residue per region at typical -1: 0.073,
       0: 0.032, +1: 0.076 mV; model static error 0.071 mV worst (slow). Met.
   * - R3
     - slow_cold, input near +Vref/4: the other latch kicks the shared bare ladder taps.
     - medium
     - Each tap decoupled by 1 pF of cap_cmim.
     - ``comparator``: real ladder, both latches strobed together, 50 seeds at slow,
       slow_cold and fast (row ``comparator_threshold``).
     - CI: worst threshold error 23.75 mV of 150 samples (50), with the 8 fF output wire in the bench. Met.
   * - R4
     - AC and noise decks had no valid operating point; a resistor across Cf added kT/Cf.
     - high
     - Noiseless bench-side DC paths (1e15 H) and a DC-only CM servo; each deck prints its
       output CM.
     - Every AC and noise deck (``out_cm_mv``); ``noise`` prints its two parts.
     - CI: output CM of the AC operating points 548.2 to 551.2 mV; noise at 85 C: amplifier 152.5 uV, 1/f extension 34.8 uV, kT/C 84.1 uV. Met.
   * - R5
     - fast, p1: the CM loop's load falls to about 0.2 pF and its margin to about 15 deg.
     - high
     - Outputs reset to vcm in p1 and the CMFB's refresh switch holds the control node.
     - ``cm_loop`` in p1 and p2 (rows ``cmfb_pm``, ``cmfb_pm_plan``).
     - CI: p2 margin 88.5 deg worst (typical and fast); p1 peak loop gain -9.3 dB worst (slow_cold). Met.
   * - R6
     - The extracted core has no split net for the CM and booster loop probes.
     - high
     - Each loop's break is a pin pair of ``ota_core``, joined in ``stage.spice`` and labelled
       on metal in the layout.
     - ``cm_loop`` and ``ota_loop`` on the extracted core (``signoff/stage.toml`` lists
       ``ota_core`` with its layout).
     - CI, extracted core: CM loop 88.5 deg, boost_n 65.2 deg, boost_p 64.4 deg worst (fast), all through the labelled break pins of the extraction. Met.
   * - R7
     - slow, 40 MS/s: tau about 1.8 ns in an 8.7 ns linear window.
     - low (stretch row)
     - ibias = 10 uA·fclk/25 MHz, so every current scales with the rate.
     - ``residue_error_40ms`` (stretch) at all four corners.
     - CI: 0.359 mV worst (slow); typical 0.076, slow_cold 0.125, fast 0.080 mV. Met.
   * - R8
     - Clocks start with every switch open; an SC CMFB needs tens of cycles.
     - medium
     - Direct refresh of the sense caps in p1 (architecture, change 1); decks start in p1 with
       warm-up conversions.
     - ``stage`` row ``warmup_conversions``; the power-up bench of R12.
     - CI: output CM within 5 mV after 1 to 3 conversions from zero charge at every corner (row ``warmup_conversions``). Met.
   * - R9
     - Ramp levels exactly on +-Vref/4 make the model and the transistors pick different codes.
     - high
     - Levels -0.4 + k·0.8/63, none nearer than 4.8 mV to a threshold.
     - ``stage`` (``code_errors``); ``model`` (``code_mismatches``, ``threshold_fit_error_mv``,
       ``ramp_distance_high_mv``, ``ramp_distance_low_mv``).
     - CI: ``code_errors`` 0 at every corner; the model and the transistors agree on every
       code at typical, the fitted thresholds are +-99.75 mV (fit error 0.25 mV) and every
       level stands 4.51 mV or more from them. Met.
   * - R10
     - slow_cold with +-20 mV of CM error leaves 0.31 V for two PMOS saturation voltages.
     - medium
     - Output CM within vcm +- 5 mV at the read instant; output-stack Vdsat <= 0.11 V.
     - ``stage`` row ``output_cm_error``; ``ota_gain`` gain at both swing ends.
     - CI: CM error at the read instant 3.31, 6.07, 2.16, 5.01 mV (typical, slow, slow_cold,
       fast); gain at the swing ends 81.9 dB worst. The CM budget is unmet at slow and fast
       (pending ``output_cm_error``, one attempt recorded in doc/failures.md); the gain at the
       swing ends holds.
   * - Case 1
     - The plain ramp never asks the amplifier for the largest step (a residue of one sign
       straight after the extreme of the other).
     - medium
     - Every ramp level follows a conversion at the opposite residue extreme, and both are
       scored (architecture, change 4).
     - ``stage``: ``residue_err_prestep_mv`` and ``residue_err_passb_mv``.
     - CI: typical, pre-steps 0.076 mV, levels 0.069 mV; slow 0.083 and 0.090 mV. Fixed.
   * - Case 2
     - Gated by p2 itself, each p2 rise first applies the previous code to the DAC.
     - high
     - First selects gated by p2d, p2 delayed past a latch and decode by kit delay cells (0.6 to
       0.95 ns of latency). Now the select is decoded straight from the comparators, which hold
       their decisions through p2, so the decode settles in p1 and p2 passes one AND
       (architecture, change 9).
     - ``select_timing`` with the real comparators at 10 mV of overdrive (rows
       ``select_break_before_make``, ``select_latency``); ``stage`` (``sel_overlap_ns``,
       ``dac_conflict_ns``).
     - CI: decode settled 58 ps before p2i at worst (slow_cold); p2 to the new select 0.36 ns
       at worst (0.5); no select overlap or DAC conflict in the stage at 25 MS/s. Met.
   * - R11
     - slow_cold, full-scale sine near Nyquist: transmission gates track with a delay that
       follows the signal, a third harmonic near -45 dBc.
     - high
     - Every p1 bottom-plate switch has a bootstrapped gate (one boosted gate a side drives
       the three bottom-plate NMOS).
     - ``stage``: continuous coherent sine of 13 cycles in 32 conversions from the 50 ohm
       source, -0.1 dBFS; own row ``sine_sfdr`` (66 dB, every corner). The same deck with the
       first cut's gates gave an SFDR of 46.3 dB at slow_cold (schematic, hand run).
     - CI: sine SFDR 91.2, 89.6, 92.0, 89.0 dB and SNDR 89.1, 85.8, 84.9, 84.1 dB (typical,
       slow, slow_cold, fast). Met.
   * - R12
     - Every stage deck started from the intended operating point; the boosted cascode has a
       second stable state.
     - high
     - Power-up bench from zero charge (``uic``), supplies, references and bias ramped from 0,
       clocks running, an input over all three code regions and both swing ends.
     - ``startup`` (locked row ``startup``, every corner), a 200 ns and a 1 us ramp, the worse
       count.
     - CI: 1, 2, 3 and 0 conversions (typical, slow, slow_cold, fast), set by the 200 ns ramp; 0 after the 1 us ramp. Met.
   * - R13
     - The boosters' CM loops were never measured; a poorly damped one rings at each p2 edge.
     - medium
     - ``ota_loop`` also injects in phase at each booster's break pins.
     - Locked row ``boost_cm_pm`` (45 deg), each booster's CM margin printed.
     - CI: smaller CM margin 78.6, 81.6, 79.7, 76.5 deg (typical, slow, slow_cold, fast); CM crossovers 35 to 90 MHz. Met.
   * - R14
     - Mismatch never reached the amplifier path (CMFB and booster references).
     - medium
     - ``stage_mc``: 3 warm-up conversions and 23 levels under fixed-seed mismatch, 10
       samples at slow_cold and at fast; residue error less a line fitted in each code region.
     - Own row ``residue_error_mismatch`` (0.39 mV, every sample).
     - CI: 0.0048 mV worst at slow_cold, 0.0198 mV at fast; output CM error up to 22.4 mV
       (slow_cold) and 24.0 mV (fast). Met; the output CM under mismatch is over the plan's 5 mV (pending
       ``output_cm_error``).
   * - R15
     - The schematic carried no wire loads; the noise margin at 85 C was 4 %.
     - medium
     - Estimated wire loads on every schematic net of ``stage`` (architecture, change 7), the
       same in the loop and noise decks; Cs = Cf = 0.7 pF (change 6); the core's own come from
       its extraction.
     - Own row ``input_noise_plan`` (190 uV at 85 C) on the extracted core; every stage row
       with the loads in place.
     - CI: noise at typical and 85 C 174.2 uV on the extracted core (190); every stage row holds with the loads. Met. The loads moved the comparator thresholds and the DAC turn-off, both
       mended (doc/failures.md).
   * - R16
     - The stage deck took 5 to 11 minutes a corner at eight conditions; a 2-core machine
       must end within 120 minutes.
     - medium
     - The plain ramp pass dropped (230 to 165 conversions); ``.ci/run`` prints the whole time
       and the summed bench time.
     - CI time and summed bench time (README).
     - CI: whole run 862 s on 8 cores (30 minutes), summed bench time 98 min (150) with the
       model, pipeline and logic benches. Met.
   * - R17
     - fast, 1.32 V: a boosted gate near 2.07 V over a bulk at vss, and a single discharge
       NMOS across 2.07 V.
     - high
     - Every switch and bootstrap terminal pair within 1.65 V, gate-to-bulk above it only
       while the channel is on; the discharge keeps its cascode, in an isolated p-well.
     - ``switches`` post reads every terminal pair of every device; own row
       ``switch_terminal_vmax`` (1.65 V, every corner).
     - CI: largest terminal pair 1.523 V at fast (1.65); gate to bulk while off 1.248 V. Met. The bootstrap PMOS's n-well sits on the boosted node and reaches
       1.91 V to the substrate at fast (``well_vmax_v``); it is printed, left out of the row
       as a well junction, and listed as pending ``switch_well_junction``.
   * - R18
     - The model's noise and capacitor draws would fail its agreement row.
     - high
     - The agreement run switches them off; the pipeline keeps them.
     - ``model``: ``agreement_mv`` with noise and draws off, ``model_output_noise_uv`` against
       ``implied_output_noise_uv``.
     - CI: agreement 0.049 mV at typical (0.23); model output noise 316.8 uV against 316.9 uV
       implied by the noise bench (ratio 0.9996). Met.
   * - R19
     - A ramp level can fall between the fitted and the real threshold.
     - high
     - Thresholds fitted in the stage's own context to 0.5 mV.
     - ``model``: ``threshold_fit_error_mv``, ``ramp_distance_high_mv``,
       ``ramp_distance_low_mv``; the fit runs the comparator deck, which is the stage's own
       context.
     - CI: fit error 0.25 mV; nearest ramp level 4.51 mV from each fitted threshold; no code
       differs. Met.
   * - R20
     - A core stuck at one rail reads a residue of 0 for Vs = 0, D = 0.
     - high
     - The power-up input visits all three code regions and both swing ends from the first
       clock; the count starts at the end of the ramp.
     - ``tests/test_startup_post.py``: a stuck output and a stuck core at zero input give no
       count and a non-zero exit.
     - 2 cases, both refused. Met.
   * - Crossed corners
     - Crossings of the specification's ranges that the locked corners leave out: ss at
       1.32 V and 0 C; ff at 1.08 V and 85 C; ff with wcs passives; ss with bcs passives; sf
       and fs at both supply and temperature ends.
     - low
     - None needed: no block stops working or misses a row there (doc/crossed_corners.md).
     - Each block's short bench once at each crossing, outside CI, schematic.
     - Thinnest: DAC switch to vrefp 287.7 ohm (300) at ss, 1.32 V, 0 C; gain at the swing
       ends 80.28 dB (80) and noise 198.8 uV (200, binding at typical only) at ff, 1.08 V,
       85 C; select latency 0.52 to 0.95 ns with the logic of that time. Not re-run after
       the select change, the comparator and DAC mends and the extraction.
   * - Fast residue
     - Residue error at fast three times that at typical and growing with abs(Vs) (first cut's
       CI: 0.183 mV).
     - low
     - None in the circuit: the post read Vs from the pins on a 1 ns grid across the p1e
       edge's feedthrough (doc/failures.md). It now takes Vs from the source behind the 50 ohm.
     - ``tests/test_stage_post.py``: a record with a kicked pin after the sampling instant.
     - Same outputs at the swing ends as pass A (0.055 mV); CI: fast 0.099 mV against typical 0.076 mV, a settled gain error (doc/failures.md).
   * - Logic 1
     - A decision that resolves after p2's rise (a few mV from a threshold at slow_cold): with
       the select decoded live and the code registered at p2's rise, the DAC follows the
       decision while the code keeps the comparators' reset level, a full step that no
       redundancy absorbs.
     - high
     - The code is a latch open while p2 is high, so code and select follow the same decision
       (architecture, change 9).
     - ``logic_bench``: 16 periods whose decision arrives 0.5 ns after p2 rises; it fails on a
       copy with the code register (26 failed checks).
     - CI: 0 failures. Met.
   * - Logic 2
     - The flow's timer borrowed through the code latch (decisions given a full period less
       0.3 ns of input delay; the reset mapped into the latch's data): setup slack near -20 ns.
     - medium
     - Decisions 0.3 ns before p2's rise, reset a false path to the p2 logic, the 0.8 ns from a
       decision to its select held by a zero-cycle multicycle path, no port buffers.
     - ``logic_flow`` (rows ``logic_setup_slack``, ``logic_hold_slack``, ``logic_route``).
     - CI: setup 0.195 ns (slow), hold 0.104 ns (fast), 0 routing violations, no fanout, slew or
       capacitance violation. Met.
   * - 40 MS/s DAC overlap
     - slow at 40 MS/s: a DAC half has both switches on for 0.115 ns in the ramp, where a level
       4.8 mV from a threshold resolves after p2's rise and its select moves to the
       neighbouring code.
     - low
     - None yet. 40 MS/s is a stretch rate, and its residue row is met (0.359 mV). Gating the
       select with the comparators' own completion would remove it.
     - ``stage`` at 40 MS/s (``dac_conflict_ns``).
     - CI: 0.115 ns at slow, 0 at the other corners and at 25 MS/s everywhere. Superseded by
       R28, whose interlocked drivers remove it.
   * - R21
     - After p1e opens, a net coupled to a floating summing node moves the output by Cc dV/Cf:
       0.5 fF from one DAC-gate net gives 0.94 mV at fast, four such nets 3.8 mV of opposite
       sign in the two outer regions; boot-gate nets give a gain error.
     - high
     - Summing nodes on TopMetal1 over grounded Metal5 with grounded neighbours, no DAC-gate or
       boot-gate wiring in the array's footprint, p and n mirrored (``layout/mdac.py``); the
       budgets read from the mdac's extraction.
     - ``mdac_coupling`` (rows ``sum_node_wiring``, ``sum_node_difference``,
       ``coupled_charge``, ``clock_coupling_difference``, ``ratio_parasitic``; the first also in
       ``signoff/mdac.toml``); ``stage`` on the whole extraction.
     - CI: summing-node wiring 28.23 fF a side (40 fF), p/n difference 0 (1 fF), coupled
       charge 15.6 aC (63 aC), all of it from the other side's bottom plates (0.019 fF each),
       none from a DAC-gate or boot-gate net; clock difference 0 (0.04 fF); ratio error
       0.00006 % (0.03 %); residue on the whole extraction 0.040 to 0.083 mV (0.39 mV). Met.
   * - R22
     - A nor2_2 for pd in the strobe path alone rises in 0.25 to 0.32 ns against an inverter's
       0.09 to 0.11 ns, so the decode settles after p2i rises and a select moves after it is
       applied (the margin was 59 ps at slow_cold).
     - high
     - Each phase buffer's first stage is the gate that holds it: nor2_2 on the hold-high side
       (p1i, p1bi, p1ei), nand2_2 on the hold-low side (p2i, p2bi, p2dac); the strobe keeps its
       inverter. An identical mux2_2 ahead of every buffer was tried first and put the latency
       at 0.528 ns (architecture, change 18).
     - ``select_timing`` (``select_break_before_make``, ``select_latency``) and
       ``dac_drivers`` through the same cells; ``stage`` at 40 MS/s, slow and slow_cold.
     - CI: margin 378 / 120 / 80 / 527 ps (59 ps at slow_cold before), latency 0.29 / 0.44 / 0.44 / 0.20 ns (0.5 ns) at typical / slow / slow_cold / fast; DAC drivers 0 ns; residue at 40 MS/s 0.054 / 0.316 / 0.101 / 0.068 mV (0.39 mV). Met.
   * - R23
     - With only p1 held, p2 follows its pin and the input reaches the output through the Cf
       switches and the reset switch; released in p2, the strobe and the enable rise together
       and a half has both DAC switches on for about 0.15 ns.
     - high
     - A kit flop (sdfbbp_1) set at once by pd and cleared on p1's rise once pd is low (its
       clock enabled only while p1 is low); p2i and p2dac held low at once, p1i and p1ei held
       high once p2bi reads p2 low; the logic's selects off and code 0 while the register is
       set.
     - ``startup`` (power-down cases entered and left in p1, in p2 and with the clocks stopped
       high and low; rows ``powerdown_dac_conflict``, ``powerdown_select_in_p1``,
       ``powerdown_phase_overlap``); ``logic_bench`` (pd cases beside its reset test).
     - CI: 0 ns of DAC conflict, of select in p1 and of p1 with p2 at every corner through the four entries and exits; logic bench 0 failures, 0 unknowns. Met.
   * - R24
     - The host's ibias (10 uA) and clocks switching 0.3 pF of buffers and bootstraps (about
       9 uA at typical, 25 MS/s) would count against the standby row.
     - medium
     - The host switches ibias off and the core clamps the pin; the clocks stop at each
       buffer's first gate; vbp to vdda and vbn to vss in the core, the ladder off vrefn; the
       register's own clock stands still in power-down.
     - ``startup`` (``standby_current``, every corner, clocks running and stopped; the ibias
       pin's current and voltage printed with the host's source left on).
     - CI: standby 1.58 / 1.87 / 1.21 / 1.90 uA with the clocks running, 0.29 / 0.80 / 0.16 / 0.34 uA stopped (2 uA); the ibias pin at 7.0 / 10.0 / 8.9 / 5.9 mV with the host's 10 uA left on. Met.
   * - R25
     - 10 MS/s at four corners and the power-down cases would add at least 20 minutes of bench
       time.
     - medium
     - 10 MS/s on the plain 64-level ramp at slow and slow_cold in CI (``stage_rates``), the
       four corners as ``make rates-all`` (doc/rates_record.md); power-down inside the startup
       bench's fast-ramp process.
     - CI's printed count.
     - CI: 781,820 time points in all (800,000), startup 93,933, stage_rates 44,809, stage_reference 12,819; 407,386 in the whole-stage benches (250,000) and 1999 s on 8 cores (30 min). Over the whole-stage and minutes budgets, pending (``ci_time_points``).
   * - R26
     - The references are ideal sources in every bench, so the stage tells an integrator
       nothing of the reference buffer it needs.
     - medium
     - ``stage_reference``: each reference through a series resistance with 100 pF at the
       pin, the residue against the reference at the pins; the ladder's current and each
       code's charge printed; a sweep of the resistance as ``make reference-load``
       (doc/reference_record.md).
     - ``stage_reference`` (``residue_error_reference_load``, typical and slow, 70 ohm).
     - CI: 0.221 / 0.268 mV at typical / slow with 70 ohm and 100 pF (0.39 mV); the sweep gives 0.388 / 0.454 mV at 100 ohm (doc/reference_record.md); ladder 15.6 / 14.0 uA, code 0 draws 0.22 pC a conversion from vrefp. Met.
   * - R27
     - The same CI took 109 minutes of summed bench time on one machine and 190 on another of
       the same kind; extracted leaves slow every stage-level bench.
     - medium
     - Merged fingers for every extraction; the comparator search in eight steps with a 2 ns
       largest step and its power from the search (the decision time on the drawn leaf's own
       bench); the stage bench's sine at 25 MS/s only and its forced time points 0.02 T apart;
       the AC benches' side array held on vcmi, whose operating point failed at slow_cold for
       15 minutes.
     - CI prints its summed bench time (from R31, its time points).
     - CI of commit d9432b9: 198 min of summed bench time (the plan's 110 min), of which the stage bench takes
       75 min in 8 runs, the comparator 24, start-up 19 and stage_mc 16; whole run 28.5 min on
       8 cores (30 min). Unmet for the bench time, pending.
   * - R28
     - slow, 25 MS/s, a level within about 0.6 mV of a threshold: the decision resolves after
       p2 rises, the select moves while the DAC is applied, and a half has both switches on for
       up to 0.225 ns.
     - medium
     - Each half's DAC gate pair interlocked (``cells/dac_drivers.spice``): a PMOS gate falls only
       once its NMOS gate reads low, an NMOS gate rises only once its PMOS gate reads high.
     - ``dac_drivers`` (row ``dac_driver_break_before_make``, decisions from before p2 to 2.5 ns
       after it, kit cells on transistors; fault ``dac_interlock_cut``); ``stage_edges`` (row
       ``dac_break_before_make``, 30 levels from 2.5 mV inward to 1 mV outward of each threshold
       found at the corner); ``stage`` (``dac_conflict_ns``).
     - CI: ``dac_drivers`` 0 ns at every corner, the weaker gate of a half at least 306 mV
       from turning on, a decision at 2.5 ns reaching its switch 0.4 to 0.9 ns later (p2i
       through the stage's buf_8 and the mdac's p2 load); ``stage_edges`` 0 ns at every
       corner, the latest decision 0.25 ns after p2 rises at slow_cold; ``stage`` 0 ns at 25 and 40 MS/s everywhere; fault ``dac_interlock_cut``
       caught. Met.
   * - Input to output
     - The extracted mdac couples each input to its side's Cf bottom plate and output (2.3 and
       1.25 fF), so an input that moves in the amplify phase moves the residue: the last ramp
       level, whose amplify phase sees the sine take over, read 0.131 mV at typical against
       0.077 mV on the schematic.
     - low
     - Input trunks outermost beside a vss trunk, bottom plates along the gaps under grounded
       Metal5 (doc/failures.md); 2.05 fF stays inside the Cf sampling switch itself.
     - ``stage`` on the whole extraction.
     - CI of commit d9432b9: worst residue 0.087 to 0.139 mV over the corners at 25 MS/s
       (0.119 mV at typical); at 40 MS/s and slow 0.446 mV against the stretch row's 0.39 mV.
       The coupling left inside the switch is R30.
   * - R29
     - slow and slow_cold, 40 MS/s: the output CM at the read instant reads 13.8 and 17.9 mV
       (5 mV budget, then checked at 25 MS/s only); it falls to about -28 mV after p2 rises and
       is still rising at the read instant, and the +-0.4 V residues follow it by 0.03 to
       0.037 mV a mV.
     - medium
     - The CMFB's refresh switch 3u/0.13u with a 1.6u dummy on an inverted p1 from an inverter
       in the core (the 0.5u switch left cmo 3 mV off vbn at the end of the 40 MS/s p1, which
       the sense caps stored); the core redrawn with p1 and p1b away from cmo and vcmi. What is
       left is a static CM current error of the core against its replica (boost_n holds the
       folding nodes up to 20 mV off vfnref, of opposite sign at slow and slow_cold); the
       dummy's width centres slow and slow_cold at 25 MS/s. Two more attempts on boost_n and a
       switched-capacitor CMFB were rejected (doc/failures.md).
     - ``stage`` (rows ``output_cm_error`` at 25 MS/s and ``output_cm_error_40ms``, every
       corner, on the whole extraction); ``cm_loop`` at both rates.
     - CI: output CM at the read instant at 25 MS/s 1.51 / 4.32 / 3.66 / 2.58 mV (typical /
       slow / slow_cold / fast, 5 mV), met; at 40 MS/s 3.35 / 10.32 / 5.05 / 4.37 mV, missed at
       slow and slow_cold, pending after three attempts (2.40 / 8.53 / 5.64 / 3.74 mV in the CI
       of commit 6f1cea2, before the bias mirror of the energy spread row). At slow_cold and 40 MS/s the CM still
       falls to about -64 mV after p2 rises and recovers with a 4.5 ns time constant, reading
       -12.8 mV in mid p2 and -4.7 mV at the read instant (conversion 30; before the change
       +4.0 and +13.6 mV); CMFB PM 88.6 deg worst. Open.
   * - R30
     - slow, 40 MS/s, the last ramp level, whose amplify phase sees the input move: each input
       couples 2.05 fF to its own Cf bottom plate inside the Cf sampling switch (and 0.58 fF to
       the output switch's boot-gate nets), which follow the output in p2; 0.446 mV against the
       stretch row's 0.39 mV.
     - low
     - A Metal4/Metal3 line from each input beside the other side's Cf plate trunk, matched from
       the extraction, so a moving input reaches both outputs alike (no device added); the
       stage bench's ramp ends with a full-scale step and the sine taking over in the last
       level's amplify phase at both rates.
     - ``mdac_coupling`` (``cf_input_coupling_diff`` in ``signoff/mdac.toml``, 0.1 fF);
       ``stage`` at 25 and 40 MS/s (the post checks the ramp's closing pair).
     - CI: own-less-other input coupling 0.0005 fF (0.1 fF); residue at 40 MS/s 0.054 / 0.316 /
       0.101 / 0.068 mV (typical / slow / slow_cold / fast; the stretch row's 0.39 mV met, the
       plan's 0.31 mV margin missed at slow with the output CM of R29, pending as
       ``residue_40ms_margin``), at 25 MS/s 0.066 / 0.067 / 0.040 / 0.083 mV. Met.
   * - R31
     - The same commit's CI summed 198 bench minutes on one machine and 128 on another; the
       whole-stage transients take about 420,000 of CI's 1,064,000 time points.
     - medium
     - CI prints each bench's runs, transient time points and minutes against the step 5
       budgets (``.ci/bench_points.py``, with tests). The stage ramp in far order without
       pre-steps, every conversion scored (101 conversions in place of 165 at 25 MS/s); the
       comparator search at reltol 1e-3 in seven steps; select_timing and switches with steps up
       to 0.1 ns between edges; each against the finer run.
     - CI's printed count.
     - CI: 781,820 time points in all (step 6's 800,000) and 407,386 in the whole-stage benches
       (250,000): stage 149,428 in 8 runs, startup 93,933 in 4, stage_mc 76,910 in 20,
       stage_rates 44,809 in 2, stage_edges 29,487 in 4, stage_reference 12,819 in 2, the
       comparator 220,832 in 150; 213.0 bench minutes, whole run 1999 s on 8 cores (30 min).
       Within the count in all, over the whole-stage count and the minutes, pending.
   * - Power-up state
     - A register with a reset alone can power up set, which holds the bias off through the
       first conversion; the reference-load bench, with two warm-up conversions, scored
       residues of up to 234 mV at typical.
     - high
     - The register is a flop with set and reset, cleared by rstb while pd is low.
     - ``stage_reference`` and ``stage`` (their warm-up); ``startup``.
     - CI: the reference bench's residue 0.221 mV at typical with two warm-up conversions; startup 1 / 2 / 3 / 0 conversions. Met.
   * - Energy spread
     - The core's current per uA of ibias fell from 65.0 to 56.6 at typical between 4 and
       16 uA, so the energy a conversion spread 12.8 to 17.1 % over 10 to 40 MS/s (10 %).
     - medium
     - The bias mirror at L = 6 um with a 600 ohm rppd under its diode (architecture, change
       21).
     - ``stage_rates`` (``energy_spread``, slow and slow_cold; four corners in
       doc/rates_record.md).
     - CI: 5.45 / 3.93 % at slow / slow_cold; make rates-all 5.68 / 5.45 / 3.93 / 6.98 % over the four corners (10 %). Met; it raised the output CM at 40 MS/s at slow from 8.53 to 10.32 mV (R29, pending).
   * - Code after release
     - In the routed logic, code_low's data changes about 0.26 ns before its gate closes when
       the register releases in p1, so d1 d0 read 00 (code -1) in place of 01 from the release
       to the next p2; the co-simulated RTL reads 01.
     - low
     - None: the code is stated valid from p2 for one period, and the correction samples it in
       p2 after the latch has opened.
     - ``logic_flow`` (its hold check cannot see it: +0.30 ns against p2's fall).
     - Accepted; the datasheet states the code invalid from power-down until the first p2.
   * - Stated conditions
     - The 40 MS/s residue with 70 ohm at each reference, and standby at ff, 1.32 V, 85 C, fail;
       the documents claimed both.
     - low
     - README and datasheet narrowed.
     - None: no bench runs them.
     - Stated as failing.
