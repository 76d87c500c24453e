# Real-number model of the stage

`model/stage_model.sv` is a real-number SystemVerilog model of one 1.5-bit flip-around MDAC
stage (Icarus, `iverilog -g2012`). Voltages are differential, in volts. Each side s (p, n)
holds its own Cs halves a and b and its own Cf, and the settled residue is

    a_s = ((Csa_s + Csb_s + Cf_s) v_s - Csa_s ra_s - Csb_s rb_s) / Cf_s
    k_s = (Csa_s + Csb_s + Cf_s + Cpi) / Cf_s
    Vout = (a_p/k_p - a_n/k_n) / (1/G + (1/k_p + 1/k_n)/2)

with v_p = Vs/2, v_n = -Vs/2, and each half's reference ra, rb at +Vref/2 (vrefp) or -Vref/2
(vrefn) about the common mode. Code +1 puts both p halves on vrefp and both n halves on vrefn,
code -1 the opposite, and code 0 one half of each side on each reference. With equal sides this
is the specification's residue equation

    Vout = (Vs(1 + Cs/Cf) - (Cs/Cf) Vdac) / (1 + (1 + Cs/Cf + Cpi/Cf)/G),  Vdac = D Vref.

The gain follows the output: 1/G(v) is the parabola through 1/G at 0 V and at +-0.4 V
differential output, and the settled output is found in three fixed-point steps. In the amplify
phase the output settles with a single pole from the value it holds at p2's rise (0 V, since
the output is reset to the common mode in p1) to that settled value,
Vout(t) = Vfinal + (V0 - Vfinal) exp(-t/tau), and is updated every `STEP_NS`. The settled value
is formed once the select from the logic arrives, shortly after p2 rises.

At p1e's fall the comparators decide on the input (outh above `THRESHOLD_HIGH`, outl above
`THRESHOLD_LOW`) and hold until p1e rises. The capacitors take the input plus one Gaussian draw
of the stage's input-referred noise (sampled kT/C and amplify phase together, as the noise bench
states it); the comparators see the input without it. Each of the six capacitors is its own
constant with its own draw at start-up, C = C0 (1 + sigma g), sigma = 1 %·um / sqrt(W·L) from
the kit's cap_cmim matching (after Daito, Collaborative Design Technology for Analog and Digital
Circuits in ADC, section 4.1). A Cs half is one 15.22 x 15.22 um unit (sigma 0.066 %), and Cf is
two units in parallel with its own area (sigma 0.046 %). `NOISE_ON` and `DRAWS_ON` switch each
off. A stage of `SCALE` 0.5 has half the capacitors and Cpi, so its draws widen by sqrt(2) and
its input-referred noise rises by sqrt(2).

| Parameter | Unit | Fitted from |
|---|---|---|
| `GAIN_MID`, `GAIN_POSITIVE`, `GAIN_NEGATIVE` | V/V | `ota_gain`: gain_db, gain_pos_db, gain_neg_db (outputs balanced, +0.4 V, -0.4 V) |
| `CPI` | F | `ota_gain`: cpi_ff, the input capacitance per side at 10 MHz |
| `TAU_NS` | ns | `ota_loop`: ugf_mhz, the crossover f_c of the main loop at the drawn feedback factor with the closed p2 switches; tau = 1/(2 pi f_c) |
| `THRESHOLD_HIGH`, `THRESHOLD_LOW` | V | `comparator`: th_hi_mv, th_lo_mv, in the stage's context (real ladder, 50 ohm source, both latches strobing) |
| `NOISE_RMS` | V rms | `noise`: input_noise_uv at the corner's temperature |
| `CS_HALF`, `CF`, `UNIT_AREA_UM2` | F, um2 | the cap_cmim instances of `cells/stage.spice` with the kit's area and edge terms of the corner's cap section |
| `SCALE`, `MATCHING_UM`, `VREF`, `SWING`, `STEP_NS`, `SEED`, `NOISE_ON`, `DRAWS_ON` | | set by the bench |

The loop crossover of a one-pole loop is the closed-loop bandwidth, the OTA's unity-gain
frequency times the feedback factor. As a cross-check the commands also print tau from
`ota_gain`'s open-loop unity-gain frequency (with its 1.13 pF bench load) times its beta
(`tau_check_ns`), which reads 5 to 13 % longer since that load is not the amplify phase's. The
fit runs `ota_loop` up to the booster loops, whose margins the model does not use and which
stay with that bench. The comparator deck's search brackets each threshold to 0.5 mV, so the
fit error is 0.25 mV.

## Fitted parameters

Fitted by the `pipeline` command (block decks on the extracted OTA core, schematic switches and
comparators), runs `build/signoff/pipeline_CORNER` of commit a3cc781. The model command's run
at typical fitted the same values, and so did the model and pipeline benches of the CI run of
commit 12d4fb6 at every corner.

| Corner | Gain mid / +0.4 / -0.4 V (dB) | Cpi (fF) | Loop f_c (MHz) | tau (ns) | tau check (ns) | Thresholds (mV) | Noise (uV) | Cs half (fF) |
|---|---|---|---|---|---|---|---|---|
| typical | 87.88 / 86.99 / 86.99 | 161.3 | 99.1 | 1.605 | 1.716 | +99.75 / -99.75 | 158.5 (27 C) | 349.9 |
| slow | 84.87 / 81.86 / 81.86 | 153.5 | 78.4 | 2.031 | 2.064 | +99.75 / -99.75 | 165.5 (85 C) | 384.7 |
| slow_cold | 89.32 / 88.79 / 88.79 | 157.2 | 94.5 | 1.684 | 1.710 | +99.25 / -99.25 | 144.3 (0 C) | 384.7 |
| fast | 89.38 / 88.90 / 88.89 | 168.4 | 118.1 | 1.348 | 1.523 | +99.75 / -99.75 | 160.5 (0 C) | 315.2 |

Cf is twice the Cs half at every corner, so the drawn Cs/Cf is 1.

## Model against the transistors

The `model` command (`benches/model_run.py`, `make model`) runs the four block decks and, beside
them, the transistor stage over the 64-level ramp Vs = -0.4 + k·0.8/63 V after three warm-up
conversions (`benches/stage_deck.py --plain-ramp`, no pre-steps and no sine). Each conversion's
Vs is read from the source behind the 50 ohm at the sampling instant, as the stage post reads
it, and fed to the fitted model with its noise and draws off. The residues are compared at the
read instant, 0.3 ns before p2 falls. The transistor stage has ideal references at its pins, as
in the stage bench, and the model has no reference source resistance.

| Figure | Meaning |
|---|---|
| agreement_mv | largest model-transistor residue difference over the ramp, output-referred (row model_agreement) |
| code_mismatches | conversions whose code differs |
| threshold_fit_error_mv | half the threshold search's bracket |
| ramp_distance_high_mv, ramp_distance_low_mv | smallest distance from a ramp level to each fitted threshold |
| model_output_noise_uv, implied_output_noise_uv, noise_ratio | output noise of the model alone (10,000 conversions at 50 mV, noise on, draws off) against the noise bench's input noise times 1 + Cs/Cf |
| fit_* | every fitted parameter, beside the block figure it came from |

At typical (run `build/signoff/stage.sim.model` of commit a3cc781, `make model`; extracted OTA
core, schematic switches and comparators) the model agrees with the transistors within
0.049 mV, worst at the +0.4 V level, with no differing code. Every ramp level stands at least
4.51 mV from each fitted threshold, and the model's output noise is 316.8 uV against 316.9 uV
from the noise bench (ratio 0.9996). The run took 2.5 minutes, the stage transient of 67
conversions being most of it. At slow (`build/signoff/model_slow`, same commit, for
information, since the row holds at typical) the agreement is 0.041 mV, worst at -0.4 V, again
with no differing code and a noise ratio of 0.9995.

## Pipeline

`model/pipeline.sv` cascades eight stage models, each with `rtl/stage_logic.sv`, a 2-bit flash
on the last residue (thresholds -Vref/2, 0, +Vref/2) and `rtl/correction.sv`. Stage 1 has the
fitted parameters, stages 2 to 8 are `BACK_SCALE` (0.5) of it with their own seeds. Odd stages
sample at T/2 - 0.55 ns and amplify from T/2 + 0.25 ns to T - 0.25 ns, even stages sample at
T - 0.55 ns and amplify in the first half of the next period, and the flash samples with the
odd stages. `OFFSET_MAX` adds a fixed pseudo-random offset within +-OFFSET_MAX to each stage's
two thresholds (`OFFSET_SEED`).

| Port | Direction | Meaning |
|---|---|---|
| vin | in, real | differential input |
| rstb | in | active-low reset of every stage_logic and of correction (each stage_logic's pd input is tied low) |
| clk | out | conversion clock, rising in the middle of stage 1's p2 |
| sample | out | stage 1's p1e; its fall is the sampling instant |
| stage_codes[15:0] | out | {d1, d0} of stage k at [2k-1:2k-2] |
| flash[1:0] | out | flash code 0 .. 3 |
| code[9:0] | out | corrected code of the conversion sampled LATENCY edges earlier |

The `pipeline` command (`model/pipeline_run.py`, `make pipeline`) fits stage 1 as the model
command does, without the stage transient, and runs the pipeline with noise and draws on and
fixed seeds. A coherent sine at -0.5 dBFS gives SNDR, SFDR and ENOB (no window, every bin but
DC and the signal counted), and a ramp from -0.41 to +0.41 V gives DNL and INL from the code
density, the end codes left out. The CI run takes 2048 sine and 4096 ramp conversions, 3.9 hits
a code, so its DNL and INL carry about +-0.5 LSB of counting scatter (`dnl_resolution_lsb`) and
serve as a check for missing codes and gross errors only. `make pipeline RECORD=1` runs 16,384
sine and 262,144 ramp conversions (250 hits a code, about 0.06 LSB) and writes
`doc/pipeline_record_CORNER.txt`. `static_error_mv` is the settled residue error of the fitted
stage 1 at +-0.4 V of output against the drawn-ratio ideal, the larger of the two ends (row
model_static_error, the plan's static budget of 0.10 mV).

| Corner | Record | sndr_db | sfdr_db | enob | dnl_lsb | inl_lsb | static_error_mv |
|---|---|---|---|---|---|---|---|
| typical | long | 58.52 | 74.14 | 9.43 | 0.38 | 0.37 | 0.040 |
| typical | CI | 58.53 | 73.11 | 9.43 | (0.79) | (0.98) | 0.040 |
| slow | long | 58.32 | 72.59 | 9.40 | 0.42 | 0.37 | 0.071 |
| slow | CI | 58.36 | 71.76 | 9.40 | (0.79) | (1.14) | 0.071 |
| slow_cold | long | 58.85 | 74.27 | 9.48 | 0.22 | 0.36 | 0.032 |
| slow_cold | CI | 58.93 | 73.24 | 9.50 | (0.79) | (0.84) | 0.032 |
| fast | long | 58.48 | 74.44 | 9.42 | 0.38 | 0.36 | 0.033 |
| fast | CI | 58.50 | 73.37 | 9.42 | (0.79) | (0.98) | 0.033 |

These are the model's figures. The CI records come from the runs `build/signoff/pipeline_CORNER`
(`pipeline_typ` at typical) of commit a3cc781, the long ones from `make pipeline RECORD=1`,
whose own files `doc/pipeline_record_CORNER.txt` name their commit and run. DNL and INL in
brackets come from the CI record of 3.9 hits a code and are within its counting scatter. The
SNDR of 58.5 dB at typical is about 3 dB under an ideal 10-bit converter at -0.5 dBFS. The first
stage's input-referred noise (158 uV) and that of the half-size stages behind it, referred to
the input, add about 0.22 mV rms to the 0.23 mV of quantization noise.
