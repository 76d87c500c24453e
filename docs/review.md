# Review table

Each finding of the plan's design review (`../shared/design-review.md`, R1 to R10) and of the
second review (`doc/design_review.rst`, cases 1 and 2), the test or run that covers it, the
figure it gave, and its status. All figures are from the schematic (transistors of the kit; no
layout exists yet), from `signoff sim signoff/stage.toml BENCH --corner ...` runs of this
commit's netlists on 2026-12-19 (the README names each run); "worst" is over the corners named.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R1 switches at mid-rail | `switches` bench: worst Ron per position over the swing, rows `switch_ron_*` at all four corners; `ota_loop` with the closed p2 switches (bootstrapped Cf switch, DAC switches) in the loop | slow_cold: bottom plate 1198 ohm (1500), top plate 220 (300), Cf switch 168 (300), DAC to vrefp 234, to vrefn 241 (300); closed-loop PM 73.1 deg worst (fast) | met |
| R2 residue budget | `ota_gain` gain at both swing ends (row `ota_gain_swing_ends`, 80 dB); `stage` error per code region | gain at the swing ends 81.9 dB worst (slow); residue per region at typical: -1: 0.063, 0: 0.034, +1: 0.074 mV | met at typical; other corners: README |
| R3 ladder kickback | `comparator` bench: real ladder with 1 pF of cap_cmim on each tap, both latches strobed together, each threshold taken while the other latch regenerates; 50 seeds at slow, slow_cold, fast | worst threshold error 23.75 mV of 150 samples (50) | met |
| R4 AC and noise operating points | every AC and noise deck: noiseless bench-side DC paths (1e15 H), DC-only CM servo through an inductor, `out_cm_mv` printed; `noise` prints its two parts | out_cm 548.2 to 551.2 mV at every corner; noise at 85 C: amplifier 169.8 uV, kT/C 90.8 uV | met |
| R5 CM loop in p1 | `cm_loop` in the p1 and p2 configurations (rows `cmfb_pm` and `cmfb_pm_plan`, 55 deg); in p1 the outputs are reset to vcm and the CMFB's refresh switch holds the control node, so the p1 loop gain stays below 0 dB | p2 margin 88.2 deg worst (fast); p1 peak loop gain -9.2 dB worst (slow_cold); no CM ringing in p1 in the stage (CM within 6 mV from conversion 1) | met |
| R6 loops inside the extracted core | the break pins are ports of `ota_core` (cmo/cmi, bno/cgn, bpo/cgp), joined in `stage.spice`; `cm_loop` and the booster margins (`ota_loop`, rows `boost_n_pm`, `boost_p_pm`) break them | boost_n PM 64.8 deg, boost_p 71.7 deg worst (fast) on the schematic | met on the schematic; the extracted core is not drawn yet (pending `ota_core_layout`) |
| R7 40 MS/s | `residue_error_40ms` (stretch) at all four corners; ibias = 10 uA·fclk/25 MHz in every bench | typical: 0.108 mV; other corners: README | stretch, measured |
| R8 start-up | `stage` starts with p1 and p1e high from zero charge, 6 warm-up conversions, row `warmup_conversions` (16) | 2 conversions at typical | met at typical; other corners: README |
| R9 ramp levels off the thresholds | ramp levels -0.4 + k·0.8/63 in `stage`; the model half (differing codes, threshold fit) waits for the model | no ramp level nearer than 4.8 mV to +-100 mV; code_errors 0 | stage half met; model half pending (`review_R9_model`) |
| R10 CMFB error and headroom | `stage` row `output_cm_error` (5 mV at the read instant); `ota_gain` gain at both swing ends | CM error 4.48 mV at typical; gain at the swing ends 81.9 dB worst | met at typical; other corners: README |
| Case 1: ramp hides the worst step | `stage` pass B (each level after an unscored conversion at the opposite residue extreme); `residue_error_mv` is the larger of the two passes | typical: pass A 0.068 mV, pass B 0.074 mV | fixed |
| Case 2: old code at p2 rise | `select_timing` (kit latch and decode on transistors): old-select pulse with p2 gating; rows `select_break_before_make` (p2d after the decode, all corners) and `select_latency` (0.5 ns); `stage` checks one select at a time and no DAC conflict | old-select pulse with p2 gating 207 ps (typical); p2d margin 88 ps worst (fast); latency 0.60 ns typical, 0.95 ns slow | break-before-make fixed; latency pending |

Findings R13 to R15 of the review of the first cut, with Cs = Cf = 0.7 pF and the wire loads
in place (schematic, `signoff sim signoff/stage.toml BENCH --corner ...` runs of this commit's
netlists).

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R13 booster CM loops | `ota_loop` injects in phase at each booster's break pins (Middlebrook double injection, as for the differential loops) and prints each CM margin and `boost_cm_pm_deg`, the smaller; a CM loop with no crossover, or a break taking under 10 % of the injected current, prints no margin, so the row fails | smaller CM margin 83.4 deg typical, 86.0 slow, 84.5 slow_cold, 81.2 fast (45); CM crossovers 43 to 96 MHz | met |
| R14 mismatch in the amplifier path | `stage_mc` (3 warm-up, 23 levels: both swing ends and a level 30 mV inside each, two levels each side of each threshold), 10 fixed-seed samples at slow_cold and fast, row `residue_error_mismatch` (0.39 mV): residue error less a least-squares line in each code region, worst region | worst 0.014 mV (slow_cold), 0.073 mV (fast, at the positive swing end); output CM error at the read instant up to 23.6 mV (slow_cold) and 14.7 mV (fast) | met; the CM error is over the plan's 5 mV (pending `output_cm_error`) |
| R15 wire loads | estimated loads on every schematic net of `stage` (architecture, change 7), the same on the summing nodes, bottom plates and outputs of `amp_phase.inc`, `cm_loop` and `ota_gain`; row `input_noise_plan` (190 uV at 85 C) | noise at typical and 85 C 178.7 uV (Cs = Cf = 0.7 pF); closed-loop PM 74.6 deg worst (fast) | met; the loads moved the DAC turn-off (pending `dac_break_before_make_wires`); the comparator thresholds they moved are back at +-99.75 mV (slow) behind the three-inverter output buffers |
