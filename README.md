# wander-stage

wander-stage is hard IP: the first stage of a 10-bit, 25 MS/s pipeline ADC on IHP SG13G2 at
1.2 V (1.08 to 1.32 V, 0 to 85 C), for the telemetry and equalizer-adaptation converter of an
optical-link transceiver. It is a fully differential, flip-around 1.5-bit MDAC (Cs = Cf =
0.7 pF a side, bottom-plate sampling, gain 2) around a gain-boosted folded-cascode OTA with a
PMOS input pair and a switched-capacitor CMFB, two StrongARM comparators at +-Vref/4 on an
rppd ladder, and a small SystemVerilog decision latch that drives the three-level DAC through
kit cells. Its headline figure is residue settling within a quarter of a 10-bit LSB (0.39 mV
at the output) inside one amplify phase at every corner. This is the first cut: the whole stage
on transistors, every transistor row with its bench; the core is not drawn yet, and the model
and pipeline come later (`signoff/pending`).

```
 vinp/vinn ──┬──[switches: p1 bottom plates]──Cs (2 halves), Cf──┬── xp/xn ──[ota_core]──┬── voutp/voutn
  (50 ohm)   │   p2·sel: each Cs half to vrefp or vrefn          │   p1e: top plates      │   (next stage:
             │   p2: Cf to the output (bootstrapped NMOS)        │   to vcmi              │    0.7 pF a side)
             │   p1: outputs reset to vcm                        │                        │
             └──[comparators: +-Vref/4, strobe at p1e fall]──> stage_logic.sv (d_cosim, latched at p2 rise)
                                            ──> sp/sz/sn, gated by p2d ──[kit gates]──> DAC switches
                                            ──> d1, d0 (code D)
 ota_core = ota_main (+ all bias from ibias, vcmi) + boost_n + boost_p + cmfb (direct SC refresh in p1)
```

Blocks, one a file: `cells/switches.spice`, `cells/ota_main.spice`, `cells/boost_n.spice`,
`cells/boost_p.spice`, `cells/cmfb.spice`, `cells/comparators.spice`; levels above them:
`cells/ota_core.spice`, `cells/stage.spice`; logic: `rtl/stage_logic.sv`. The plan and every
change to it: `docs/architecture.md`. Review findings and the test of each: `docs/review.md`,
`doc/design_review.rst`. Design failures met: `docs/failures.md`.

## Results

Every figure comes from the schematic (kit transistors, no layout extracted yet), from
`signoff sim signoff/stage.toml BENCH --corner ...` runs. The rows that Cs = Cf = 0.7 pF and
the wire loads move (ota_gain, ota_loop, cm_loop, noise, stage at 25 MS/s, stage_mc) were run
again on 2026-12-20 with this commit's netlists; the comparator, switches and select_timing
figures are the first cut's runs of 2026-12-19, whose benches those changes do not reach.
`make test` (`signoff run`) repeats them all. Limits in brackets; **bold** is
unmet (each is on the pending list).

| Row | Figure (bench) | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ota_dc_gain (>= 76 dB) | gain_db (ota_gain) | 87.9 | 84.9 | 89.3 | 89.4 |
| residue_error (<= 0.39 mV, 25 MS/s) | residue_error_mv (stage) | 0.070 | 0.085 | 0.051 | 0.109 |
| closed_loop_pm (>= 60 deg) | pm_deg (ota_loop) | 75.9 | 76.9 | 77.1 | 74.6 |
| cmfb_pm (>= 45 deg) | pm_deg (cm_loop) | 88.3 | 88.8 | 88.7 | 88.3 |
| comparator_threshold (<= 50 mV, 50 seeds) | threshold_error_mv (comparator) | (not a row corner) | 23.75 | 21.25 | 21.75 |
| input_noise (<= 200 uV) | input_noise_uv (noise) | 162.5 (27 C), 178.7 (85 C) | | | |
| power (<= 1.2 mW, 25 MS/s) | power_mw (stage) | 0.763 | (0.638) | (0.626) | (0.910) |
| model_agreement (<= 0.23 mV) | agreement_mv (model) | **not built** | | | |
| residue_error_40ms (stretch, <= 0.39 mV) | residue_error_mv (stage, 40 MS/s) | (0.108, first cut) | **0.532** | (0.128, first cut) | (0.152, first cut) |
| boost_cm_pm (>= 45 deg) | boost_cm_pm_deg (ota_loop) | 83.4 | 86.0 | 84.5 | 81.2 |
| pipeline_sndr (stretch), ota_core_area | | not built | | | |
| own: gain at both swing ends (>= 80 dB) | gain_end_db (ota_gain) | 87.0 | 81.9 | 88.8 | 88.9 |
| own: closed-loop PM, plan (>= 65 deg) | pm_deg (ota_loop) | 75.9 | 76.9 | 77.1 | 74.6 |
| own: booster loop PM (>= 60 deg) | boostn / boostp_pm_deg (ota_loop) | 65.8 / 72.6 | 66.8 / 73.9 | 66.0 / 72.3 | 64.8 / 71.8 |
| own: booster CM loop PM, each | boostn / boostp_cm_pm_deg (ota_loop) | 86.0 / 83.4 | 86.9 / 86.0 | 84.6 / 84.5 | 86.1 / 81.2 |
| own: noise at 85 C, plan (<= 190 uV) | input_noise_uv (noise, typical) | 178.7 | | | |
| own: residue error under mismatch less a line per region (<= 0.39 mV, 10 seeds) | residue_error_fit_mv (stage_mc) | | | 0.014 | 0.073 |
| own: CM loop PM, plan (>= 55 deg) | pm_deg (cm_loop) | 88.3 | 88.8 | 88.7 | 88.3 |
| own: switch Ron, bottom plate (<= 1500 ohm) | ron_bottom_ohm (switches) | 309 | 709 | 1198 | 164 |
| own: top plate / Cf switch (<= 300 ohm) | ron_top_ohm / ron_cf_ohm | 128 / 113 | 222 / 171 | 220 / 168 | 92 / 86 |
| own: DAC to vrefp / vrefn (<= 300 ohm) | ron_dacp_ohm / ron_dacn_ohm | 171 / 104 | 209 / 217 | 234 / 241 | 135 / 65 |
| own: output CM error at the read instant (<= 5 mV) | cm_error_mv (stage) | 4.40 | **8.72** | **6.25** | **5.94** |
| own: warm-up from zero charge (<= 16) | warmup_conversions (stage) | 2 | **none** | 1 | **none** |
| own: select after decode (>= 0 ps) | select_margin_ps (select_timing) | 129 | 214 | 211 | 88 |
| own: select latency (<= 0.5 ns) | sel_latency_ns (select_timing) | **0.60** | **0.95** | **0.95** | 0.42 |

Other figures of the same runs: residue error per code region at typical -1: 0.063, 0: 0.034,
+1: 0.074 mV; pass A 0.068, pass B 0.074 mV (the second review's case 1); input gm 2.24 mS at
typical and 1.88 mS at slow; Cpi 213 fF, beta 0.425 and second pole 404 MHz at typical;
closed-loop crossover 108 MHz (typical), 86 MHz (slow); comparator resolution at 10 mV
overdrive 0.31 ns at slow_cold; bootstrap Vgs 0.91 V (slow_cold) to 1.07 V (fast), its devices
at most 1.48 V (fast); sampling tau 0.77 ns at slow_cold; the stage bench takes 9 to 12 minutes
a corner (CI: mean 649 s, longest 739 s, whole CI 1091 s on 8 cores). With the wire loads the
stage's own p2-to-DAC latency is 0.86 ns at typical and 1.28 ns at slow, and `dac_conflict_ns`
reads 20.3 at slow and 18.9 at slow_cold (0 at typical and fast; pending). Under mismatch
(stage_mc, 10 seeds) the output CM error reaches 23.6 mV at slow_cold and 14.7 mV at fast. Power is a typical-only
row; the other corners' power is printed for information.
"none": at slow and fast the output CM settles within 2 conversions, but 6 to 8 mV off vcm,
outside the 5 mV band that defines the count.

## Use

    make stage                  # the whole stage on transistors at typical: ramp (two passes) and sine
    make stage CORNER=slow      # the same at another corner (slow, slow_cold, fast)
    make ota                    # ota_gain, ota_loop (with the booster loop margins), cm_loop
    make test                   # the tests, as CI runs them: signoff run, then the pending list
    python3 -m unittest discover -s tests -p 'test_*.py'   # the tests of the project's own posts

`.ci/run` installs what the tests use, checks each tool and runs `make test`.

Tools it needs: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and
`ivlng.so`, Icarus Verilog (iverilog, vvp), python3 with NumPy, and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff run signoff/stage.toml` ends with one line: only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
