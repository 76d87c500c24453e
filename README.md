# wander-stage

wander-stage is hard IP: the first stage of a 10-bit, 25 MS/s pipeline ADC on IHP SG13G2 at
1.2 V (1.08 to 1.32 V, 0 to 85 C), for the telemetry and equalizer-adaptation converter of an
optical-link transceiver. It is a fully differential, flip-around 1.5-bit MDAC (Cs = Cf =
0.7 pF a side, bottom-plate sampling, gain 2) around a gain-boosted folded-cascode OTA with a
PMOS input pair and a switched-capacitor CMFB, two StrongARM comparators at +-Vref/4 on an
rppd ladder, and a small SystemVerilog decision latch that drives the three-level DAC through
kit cells. Its headline figure is residue settling within a quarter of a 10-bit LSB (0.39 mV
at the output) inside one amplify phase at every corner. This is the first cut: the whole stage
on transistors, every transistor row with its bench. The OTA core is drawn, and every bench
that holds it simulates its extraction; the model and pipeline come later (`signoff/pending`).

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

Every figure in this table comes from the schematic (kit transistors, before the core was drawn), from
`signoff sim signoff/stage.toml BENCH --corner ...` runs of this commit's netlists on
2026-12-19; `make test` (`signoff run`) repeats them all. Limits in brackets; **bold** is
unmet (each is on the pending list).

| Row | Figure (bench) | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ota_dc_gain (>= 76 dB) | gain_db (ota_gain) | 87.9 | 84.9 | 89.3 | 89.4 |
| residue_error (<= 0.39 mV, 25 MS/s) | residue_error_mv (stage) | 0.070 | 0.085 | 0.051 | 0.109 |
| closed_loop_pm (>= 60 deg) | pm_deg (ota_loop) | 75.9 | 76.9 | 77.1 | 74.6 |
| cmfb_pm (>= 45 deg) | pm_deg (cm_loop) | 88.3 | 88.8 | 88.7 | 88.3 |
| comparator_threshold (<= 50 mV, 50 seeds) | threshold_error_mv (comparator) | (not a row corner) | 23.75 | 21.75 | 21.75 |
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
overdrive with 8 fF of output wire 0.46 ns at slow_cold; bootstrap Vgs 0.91 V (slow_cold) to 1.07 V (fast), its devices
at most 1.48 V (fast); sampling tau 0.77 ns at slow_cold; the stage bench takes 9 to 12 minutes
a corner (CI: mean 649 s, longest 739 s, whole CI 1091 s on 8 cores). With the wire loads and the
DAC turned off from the p2 pin (`p2dac`), the stage's own p2-to-DAC latency is 0.92 ns at
typical, 1.38 ns at slow, 1.39 ns at slow_cold and 0.68 ns at fast, and `dac_conflict_ns` and
`sel_overlap_ns` read 0 at all four (`stage` runs of 2026-12-20 with the 0.7 pF load). Hand runs of
the stage deck put the last DAC gate's turn-off 0.24 ns (slow, slow_cold), 0.33 ns (typical)
and 0.38 ns (fast) ahead of p1i. Under mismatch
(stage_mc, 10 seeds) the output CM error reaches 23.6 mV at slow_cold and 14.7 mV at fast. Power is a typical-only
row; the other corners' power is printed for information.
"none": at slow and fast the output CM settles within 2 conversions, but 6 to 8 mV off vcm,
outside the 5 mV band that defines the count.

## OTA core layout

`layout/ota_core.py` draws `ota_core` (ota_main, boost_n, boost_p and cmfb) with the kit's
PCells into `build/layout/ota_core.gds`, and `make layout` signs it off with
`signoff run signoff/ota_core.toml`: DRC, LVS, capacitance extraction and ota_dc_gain on the
extracted core at the four corners. The device sizes stand in one table at the top of the
script, copied from the cell files. The devices sit in rows of equal-size units, each row with
its ptap or ntap stripe, its source and drain tracks on Metal2 below and its gate tracks above.
Metal3 trunks join the rows, each differential pair mirrored about the vertical axis, and the
port pins (the five loop-break pairs included) are labelled on their trunks. From the bottom:
the bias row; the NMOS sinks in two rows, common-centroid in both directions with end dummies;
the NMOS cascodes (ABBA) with boost_n's NMOS; the input pair as a cross-coupled quad over two
rows, flanked by boost_n's input pair and the small PMOS sources; the PMOS sources interdigitated
with the tail; the PMOS cascodes (ABBA); boost_p's NMOS above the well; the cap_cmim row on top.
`make png` redraws `doc/ota_core_layout.png`.

No device is resized. Devices with several fingers are drawn as units of one or two fingers
(for example M1 and M2 as six units of two 10 um fingers each, the sinks as units of two 6 um
fingers), which LVS merges back to the schematic's total width. The core measures 88.9 x
195.1 um (17,338 um2), and its extraction holds 1.26 pF of wiring capacitance in all. The
tracks of each row are ordered so that the two halves' nets mirror about the supply track, and
the second sink row, the first input-pair row and the PMOS cascode row reverse that order.
Supply trunks stand between the trunks of the signal pairs. The two halves then differ by at
most 9 fF of wiring per node (fnp 107, fnn 98, outp 68, outn 73, fpp 63, fpn 69 fF).

Figures of the extracted core, from runs of this commit on 2026-12-20 (`signoff run
signoff/ota_core.toml` for ota_dc_gain; `signoff sim signoff/stage.toml BENCH --corner ...`
for the rest, with the switches still schematic), against the schematic table above:

| Figure (bench) | Corner | Extracted | Schematic |
|---|---|---|---|
| gain_db (ota_gain) | typical / slow / slow_cold / fast | 87.9 / 84.9 / 89.3 / 89.4 | 87.9 / 84.9 / 89.3 / 89.4 |
| gain_end_db (ota_gain) | slow | 81.9 | 81.9 |
| cpi_ff, beta, p2_mhz (ota_gain) | slow | 189, 0.432, 363 | |
| pm_deg (ota_loop) | typical / fast | 73.1 / 72.0 | 74.4 / 73.1 |
| boostn_pm_deg (ota_loop) | typical / fast | 66.4 / 65.9 | 65.7 / 64.8 |
| boostp_pm_deg (ota_loop) | typical / fast | 65.4 / 64.6 | 72.5 / 71.7 |
| pm_deg (cm_loop) | typical | 89.5 | 88.1 |
| input_noise_uv (noise) | typical, 27 C / 85 C | 170.0 / 186.7 | 175.2 / 192.5 |

The stage bench has not been run on the extracted core yet. The drawn core's small asymmetry
puts a common-mode part at the main loop's break, which the single-ended ratios of ota_loop
pick up where the differential signal is smallest. Its t0 (the loop gain at 10 Hz) reads
62.4 dB extracted against 60.1 dB on the schematic at typical, while the differential gain at
the break is the same in both (87.8 dB at 1 kHz), and the unwrapped phase started a turn away.
ota_loop therefore folds every margin into -180 to 180 deg.

## Use

    make stage                  # the whole stage on transistors at typical: ramp (two passes) and sine
    make stage CORNER=slow      # the same at another corner (slow, slow_cold, fast)
    make ota                    # ota_gain, ota_loop (with the booster loop margins), cm_loop
    make layout                 # draws the OTA core and signs it off (drc, lvs, extraction, gain)
    make gds                    # draws the OTA core only; the stage configuration needs its GDS
    make png                    # the layout picture in doc/
    make test                   # the tests, as CI runs them: signoff run, then the pending list
    python3 -m unittest discover -s tests -p 'test_*.py'   # the tests of the project's own posts

`.ci/run` installs what the tests use, checks each tool and runs `make test`.

Tools it needs: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and
`ivlng.so`, Icarus Verilog (iverilog, vvp), python3 with NumPy, KLayout (`klayout -zz`, for the
core's GDS and its picture), and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/stage.toml` ends with one line: only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
