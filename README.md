# wander-stage

wander-stage is hard IP: the first stage of a 10-bit, 25 MS/s pipeline ADC on IHP SG13G2 at
1.2 V (1.08 to 1.32 V, 0 to 85 C), for the telemetry and equalizer-adaptation converter of an
optical-link transceiver. It is a fully differential, flip-around 1.5-bit MDAC (Cs = Cf =
0.7 pF a side, bottom-plate sampling through bootstrapped switches, gain 2) around a
gain-boosted folded-cascode OTA with a PMOS input pair and a switched-capacitor CMFB, two
StrongARM comparators at +-Vref/4 on an rppd ladder, and a SystemVerilog decision latch that
drives the three-level DAC through kit cells. Its headline figure is residue settling within a
quarter of a 10-bit LSB (0.39 mV at the output) inside one amplify phase at every corner. The
OTA core (ota_main, boost_n, boost_p, cmfb) is drawn, and every bench that holds it simulates
its extraction; the switches, capacitors, comparators and drivers are schematic with estimated
wire loads. The real-number model, the pipeline and the logic's flow are not built yet
(`signoff/pending`).

```
 vinp/vinn ──┬──[switches: bootstrapped p1 bottom plates]──Cs a/b, Cf──┬── xp/xn ──[ota_core]──┬── voutp/voutn
  (50 ohm)   │   p2·sel: each Cs half to vrefp or vrefn                 │  p1e: top plates      │  (next stage:
             │   p2: Cf to the output (bootstrapped NMOS); p1: reset    │  to vcmi              │   0.7 pF a side)
             └──[comparators: +-Vref/4, strobe after p1e falls]──> stage_logic.sv (d_cosim)
                                          ──> sp/sz/sn gated by p2d, off with p2 ──[kit gates]──> DAC switches
                                          ──> d1, d0 (code D)
 ota_core = ota_main (+ all bias from ibias, vcmi) + boost_n + boost_p + cmfb      (drawn, extracted)
```

| Block | File | View in the benches |
|---|---|---|
| OTA core | `cells/ota_core.spice` (`ota_main`, `boost_n`, `boost_p`, `cmfb`), `layout/ota_core.py` | extracted (capacitance) |
| switches | `cells/switches.spice` | schematic, wire loads in `stage` |
| comparators | `cells/comparators.spice` | schematic, wire loads in `stage` |
| stage | `cells/stage.spice`: capacitors, kit clock buffers and DAC drivers, wire loads | schematic |
| decision logic | `rtl/stage_logic.sv` | co-simulated through d_cosim (Icarus) |

## Results

Every figure comes from the CI run of commit 45e2ea9 (`bash .ci/run` in a clean clone on 2026-12-20, 8 cores: whole run 1013 s, summed bench time 118 min; the run of commit d2d8b39 before it gave the same figures in 820 s and 95 min). The OTA core is extracted in every bench that holds
it; everything else is schematic with estimated wire loads. Limits in brackets; **bold** is
unmet and stands in `signoff/pending`.

| Row | Figure (bench) | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ota_dc_gain (>= 76 dB) | gain_db (ota_gain) | 87.9 | 84.9 | 89.3 | 89.4 |
| residue_error (<= 0.39 mV, 25 MS/s) | residue_error_mv (stage) | 0.076 | 0.090 | 0.050 | 0.095 |
| closed_loop_pm (>= 60 deg) | pm_deg (ota_loop) | 75.4 | 76.5 | 76.9 | 74.1 |
| cmfb_pm (>= 45 deg) | pm_deg (cm_loop) | 88.5 | 88.9 | 89.1 | 88.5 |
| comparator_threshold (<= 50 mV, 50 seeds) | threshold_error_mv (comparator) | | 23.75 | 21.75 | 21.75 |
| input_noise (<= 200 uV) | input_noise_uv (noise) | 158.5 (27 C), 174.2 (85 C) | | | |
| power (<= 1.2 mW, 25 MS/s) | power_mw (stage) | 0.771 | (0.645) | (0.633) | (0.919) |
| startup (<= 16 conversions) | startup_conversions (startup) | 1 | 2 | 3 | 0 |
| boost_n_pm, boost_p_pm (>= 60 deg) | boostn / boostp_pm_deg (ota_loop) | 65.9 / 65.2 | 66.4 / 66.7 | 66.4 / 64.7 | 65.2 / 64.4 |
| boost_cm_pm (>= 45 deg) | boost_cm_pm_deg (ota_loop) | 78.6 | 81.6 | 79.7 | 76.5 |
| residue_error_40ms (stretch, <= 0.39 mV) | residue_error_mv (stage, 40 MS/s) | 0.075 | 0.353 | 0.121 | 0.080 |
| ota_core_area (reported) | ota_core.area_um2 | 17,338 um2 | | | |
| model_agreement, logic rows, pipeline_sndr | | **not built** | | | |
| own: sine SFDR (>= 66 dB, 25 MS/s) | sine_sfdr_db (stage) | 91.4 | 88.7 | 91.0 | 89.0 |
| own: switch terminal pairs (<= 1.65 V) | terminal_vmax_v (switches) | 1.378 | 1.278 | 1.283 | 1.523 |
| own: residue error under mismatch less a line per region (<= 0.39 mV, 10 seeds) | residue_error_fit_mv (stage_mc) | | | 0.0052 | 0.0197 |
| own: noise at 85 C, plan (<= 190 uV) | input_noise_uv (noise) | 174.2 | | | |
| own: gain at both swing ends (>= 80 dB) | gain_end_db (ota_gain) | 87.0 | 81.9 | 88.8 | 88.9 |
| own: closed-loop PM, plan (>= 65 deg) | pm_deg (ota_loop) | 75.4 | 76.5 | 76.9 | 74.1 |
| own: CM loop PM, plan (>= 55 deg) | pm_deg (cm_loop) | 88.5 | 88.9 | 89.1 | 88.5 |
| own: switch Ron, bottom plate (<= 1500 ohm) | ron_bottom_ohm (switches) | 135 | 204 | 197 | 104 |
| own: top plate / Cf switch (<= 300 ohm) | ron_top_ohm / ron_cf_ohm | 128 / 92 | 222 / 135 | 220 / 126 | 92 / 72 |
| own: DAC to vrefp / vrefn (<= 300 ohm) | ron_dacp_ohm / ron_dacn_ohm | 171 / 103 | 209 / 217 | 234 / 241 | 135 / 65 |
| own: output CM error at the read instant (<= 5 mV) | cm_error_mv (stage) | 3.31 | **5.99** | 2.24 | 4.99 |
| own: warm-up from zero charge (<= 16) | warmup_conversions (stage) | 2 | 3 | 1 | 2 |
| own: select after decode (>= 0 ps) | select_margin_ps (select_timing) | 129 | 214 | 211 | 88 |
| own: select latency (<= 0.5 ns) | sel_latency_ns (select_timing) | **0.60** | **0.95** | **0.95** | 0.42 |

Other figures of the same run. Residue error per code region at typical -1: 0.073, 0: 0.032,
+1: 0.076 mV; pre-steps 0.076 and levels 0.069 mV. Sine at 25 MS/s (13/32 fclk, -0.1 dBFS): SNDR
89.2, 85.4, 84.3 and 84.1 dB (typical, slow, slow_cold, fast). In the stage, `dac_conflict_ns`
and `sel_overlap_ns` read 0 and `code_errors` 0 at every corner, and p2 to the last DAC switch
on takes 0.92 ns at typical and 1.39 ns at slow_cold (`sel_latency_ns` of the stage bench).
Operating point of the extracted core at typical (an `op` of that run's ota_gain deck): outputs 0.549 V, booster
outputs 0.538 V (boost_n) and 0.524 V (boost_p), CMFB control 0.280 V against vbn 0.279 V, vcmi
0.241 V, folding nodes 0.198 and 1.001 V, tail 0.744 V. Cpi 161 fF, beta 0.446 and second pole 478 MHz at typical; closed-loop crossover 99 MHz
(typical) and 78 MHz (slow). Booster CM margins, boost_n / boost_p: 85.5 / 78.6 deg at typical,
85.5 / 76.5 deg at fast. Noise at 85 C: amplifier 152.5 uV, its 1/f extension 34.8 uV, kT/C
84.1 uV. Sampling tau 0.14 ns at slow_cold. The bootstrap PMOS's n-well reaches 1.91 V to the
substrate at fast (`well_vmax_v`, pending `switch_well_junction`). Under mismatch the output CM
error reaches 22.2 mV at slow_cold and 24.0 mV at fast (`stage_mc`). Power is a typical-only row;
the other corners' power is printed for information.

## OTA core layout

`layout/ota_core.py` draws `ota_core` with the kit's PCells into `build/layout/ota_core.gds`.
The devices sit in rows of equal units, each row with its ptap or ntap stripe, its source and
drain tracks on Metal2 and its gate tracks above. Metal3 trunks join the rows, each
differential pair mirrored about the vertical axis, and every port is labelled on its trunk,
the five loop-break pairs included. From the bottom: the bias row; the NMOS sinks in two rows,
common-centroid in both directions with end dummies; the NMOS cascodes (ABBA) with boost_n's
NMOS; the input pair as a cross-coupled quad over two rows, flanked by boost_n's input pair;
the PMOS sources interdigitated with the tail; the PMOS cascodes (ABBA); boost_p's NMOS; the
cap_cmim row on top. No device is resized: devices with several fingers are drawn as units of
one or two fingers, which LVS merges back to the schematic's width. The core measures
88.9 x 195.1 um (17,338 um2). The two halves differ by at most 9 fF of wiring per node.

![OTA core layout](doc/ota_core_layout.png)

## Use

    make stage                  # the whole stage at typical: 64-level ramp after opposite-extreme steps, and a sine
    make stage CORNER=slow      # the same at another corner (slow, slow_cold, fast)
    make ota                    # ota_gain, ota_loop (booster differential and CM margins), cm_loop
    make layout                 # draws the OTA core and signs it off (drc, lvs, extraction, gain)
    make gds                    # draws the OTA core only; the stage configuration needs its GDS
    make png                    # the layout picture in doc/
    make test                   # as CI runs it: the posts' tests, signoff run on both configurations, the pending list

`.ci/run` installs what the tests use, checks each tool, runs `make test` and prints the whole
run time and the summed bench time. The posts' own tests (`tests/test_*.py`, inputs in
`tests/cases/`) run with `python3 -m unittest discover -s tests -p 'test_*.py'`.

Tools: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and `ivlng.so`,
Icarus Verilog (iverilog, vvp), python3 with NumPy, KLayout (`klayout -zz`, for the core's GDS
and its picture), and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` ends with one line:
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The plan and every change to it are in `doc/architecture.md`, the review findings with the
test of each in `doc/design_review.rst`, the design failures met in `doc/failures.md`, and the
crossed corners in `doc/crossed_corners.md`.
