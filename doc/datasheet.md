# wander-stage datasheet

wander-stage is the first stage of a 10-bit, 25 MS/s pipeline ADC, delivered as hard IP on IHP
SG13G2 at 1.2 V. It is a fully differential, flip-around 1.5-bit MDAC with a gain of 2. Each side
samples the input on Cs and Cf (0.7 pF each, bottom-plate sampling through bootstrapped
switches). In the amplify phase Cf closes the loop of a gain-boosted folded-cascode OTA and Cs is
switched to the reference that the stage's own code selects. Two StrongARM comparators on an
rppd ladder decide at +-Vref/4. A SystemVerilog block, co-simulated through ngspice's d_cosim,
decodes their decisions into the three-level DAC select and the code D.

The residue is

Vout = Vs (1 + Cs/Cf) - (Cs/Cf) D Vref, with D in {-1, 0, +1},

where Vs is the differential input at the sampling instant and Cs/Cf = 1 as drawn (two
0.35 pF cap_cmim units each). The thresholds at +-Vref/4 (+-100 mV) leave the back end a
redundancy of +-Vref/4, so a comparator error of up to 100 mV costs no code. The headline figure
is residue settling within a quarter of a 10-bit LSB, 0.39 mV at the output, inside one amplify
phase at every corner.

Three leaves are drawn, and every bench that holds one simulates its extraction (capacitance):
the OTA core (ota_main, boost_n, boost_p and the switched-capacitor CMFB), the mdac (the
capacitor array with every switch and bootstrap) and the comparators (both latches, the ladder
and its tap capacitors). The kit clock buffers, the DAC drivers and the co-simulated logic are
the kit's cells and the logic as they are, joined to the leaves by wire loads taken from the
floorplan.

## Pins

The pins are those of the subcircuit `stage` in `cells/stage.spice`, in order.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | input | vcm +- 0.2 V a side | Differential input. Full scale is 0.8 Vpp differential. |
| voutp, voutn | output | vcm +- 0.2 V a side | Residue, valid at the read instant. |
| vrefp, vrefn | input | 0.75 V, 0.35 V | References (Vref = 0.4 V differential) for the DAC switches and the comparator ladder. |
| vcm | input | 0.55 V | Output common mode and output reset level. |
| ibias | input | 10 uA x fclk/25 MHz into the pin | The only bias input. Every current of the core scales with it. The host switches it off in power-down, where the pin is clamped to vss. |
| p1 | input | 0 or vddd | Sample phase. |
| p1e | input | 0 or vddd | Early sample phase. Its fall, 0.3 ns before p1 falls, is the sampling instant and strobes the comparators. |
| p2 | input | 0 or vddd | Amplify phase. It enables the DAC select, and the code latch follows the decisions while it is high. |
| pd | input | 0 or vddd, active high | Power-down. It takes effect at once; the stage leaves it at the first rise of p1 after pd falls (see Modes). |
| rstb | input | 0 or vddd, active low | Reset of the decision logic. While it is low every DAC select is off and the code is 0, and with pd low it also clears power-down at once. |
| d1, d0 | output | 0 or vddd | Code D (10 = +1, 01 = 0, 00 = -1), valid about 0.5 ns after p2 rises, for one period; 01 in power-down, not valid from leaving it until the first p2. |
| vdda | supply | 1.08 to 1.32 V | Analog supply. |
| vddd | supply | equal to vdda | Supply of the logic, the kit drivers and the clock buffers. |
| vss | ground | 0 V | |

The DAC select is decoded straight from the comparators, which hold their decisions while their
strobe is high, from the sampling instant to the next p1. It is enabled by p2, so the select
turns the DAC switches on in p2 only, and a separate buffer of the p2 pin turns them off one or
two cells after p2 falls. Exactly one select is high in p2 and none in p1.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 85 | C |
| Conversion rate fclk | 10 | 25 | 40 (stretch) | MS/s |
| Source impedance, each input | | 50 | | ohm |
| Reference source resistance, each of vrefp and vrefn, with 100 pF at the pin, at 25 MS/s | | | 70 | ohm |
| Load, each output (next stage's half-size sampling network) | | 0.7 | | pF |
| Clock edges | | 100 | | ps |

At 40 MS/s the residue fails 0.39 mV with 70 ohm and 100 pF at each reference pin; the 40 MS/s
figures are those with ideal references (see Reference conditions).

The clock plan follows from the period T = 1/fclk.

| Event | Time within a period |
|---|---|
| p1 high | 0.25 ns to T/2 - 0.25 ns |
| p1e falls (sampling instant) | T/2 - 0.55 ns |
| p2 high | T/2 + 0.25 ns to T - 0.25 ns |
| residue read (next stage samples) | T - 0.55 ns |

The sign-off runs four corners. Slow corners take the kit's worst-case passives and fast ones its
best-case passives.

| Corner | MOS | Supply | Temperature |
|---|---|---|---|
| typical | tt | 1.20 V | 27 C |
| slow | ss | 1.08 V | 85 C |
| slow_cold | ss | 1.08 V | 0 C |
| fast | ff | 1.32 V | 0 C |

## Results

The section below is written by `doc/datasheet.py` (`make datasheet RUNS=... RUN="..."`) from
the sign-off run that it names, and is refreshed by that command only. The figures quoted in
the sections on power, area, start-up, the modes, the sine response and what is pending come from
the same run, the CI run of commit 14311a1, in which the OTA core, the mdac and the comparators ran as
their extractions. The sections on the changes from the origins and on the model quote the CI
run of commit 12d4fb6, which had the core extracted and the rest schematic, and name it.

<!-- generated by doc/datasheet.py from here: edit the script, not this text -->

Every figure in this section comes from the run "CI of commit 14311a1". The view column says what ran: the leaves that ran as their extractions (ota_core, mdac, comparators) and what ran as schematic (the kit cells are the kit's transistors), the drawn layout or the model. The stage bench and every other whole-stage bench drive vrefp and vrefn from ideal sources at the pins; only stage_reference, which makes the reference row, has a source resistance.

### Rows

Every row of the specification and of the plan, with its figure at each corner (the worst sample where the row runs under mismatch).

| Row (bench: figure) | Limit | typical | slow | slow_cold | fast | View | Status |
|---|---|---|---|---|---|---|---|
| ota_dc_gain (ota_gain: gain_db) | >= 76 dB | 87.85 | 84.83 | 89.19 | 89.37 | ota_core extracted | met |
| residue_error (stage: residue_error_mv) | <= 0.39 mV | 0.06628 | 0.0673 | 0.03956 | 0.08279 | ota_core, mdac, comparators extracted, kit cells schematic | met |
| closed_loop_pm (ota_loop: pm_deg) | >= 60 deg | 76.13 | 76.99 | 77.27 | 75 | mdac, ota_core extracted | met |
| cmfb_pm (cm_loop: pm_deg) | >= 45 deg | 88.59 | 89.01 | 89.25 | 88.57 | mdac, ota_core extracted | met |
| comparator_threshold (comparator: threshold_error_mv) | <= 50 mV |  | 17.2 (worst of 50) | 15.6 (worst of 50) | 17.2 (worst of 50) | comparators extracted | met |
| input_noise (noise: input_noise_uv) | <= 200 uV | 156.4 (27 C), 171.9 (85 C) |  |  |  | mdac, ota_core extracted | met |
| power (stage: power_mw) | <= 1.2 mW | 0.804 |  |  |  | ota_core, mdac, comparators extracted, kit cells schematic | met |
| model_agreement (model: agreement_mv) | <= 0.23 mV | 0.03046 |  |  |  | model | met |
| residue_error_typical (stage: residue_error_mv) | <= 0.39 mV | 0.06628 |  |  |  | ota_core, mdac, comparators extracted, kit cells schematic | met |
| startup (startup: startup_conversions) | <= 16 conversions | 1 | 2 | 3 | 0 | mdac, ota_core, comparators extracted | met |
| boost_n_pm (ota_loop: boostn_pm_deg) | >= 60 deg | 65.88 | 66.35 | 66.34 | 65.18 | mdac, ota_core extracted | met |
| boost_p_pm (ota_loop: boostp_pm_deg) | >= 60 deg | 65.3 | 66.73 | 64.72 | 64.56 | mdac, ota_core extracted | met |
| boost_cm_pm (ota_loop: boost_cm_pm_deg) | >= 45 deg | 78.55 | 81.58 | 79.79 | 76.48 | mdac, ota_core extracted | met |
| logic_bench (logic_bench: failures) | <= 0 failures | 0 |  |  |  | logic around the model | met |
| logic_reset (logic_bench: reset_unknowns) | <= 0 outputs | 0 |  |  |  | logic around the model | met |
| logic_setup_slack (logic_flow: setup_slack_ns) | >= 0 ns | 0.2006 |  |  |  | routed logic | met |
| logic_hold_slack (logic_flow: hold_slack_ns) | >= 0 ns | 0.1014 |  |  |  | routed logic | met |
| logic_route (logic_flow: route_violations) | <= 0 violations | 0 |  |  |  | routed logic | met |
| pipeline_sndr (pipeline: sndr_db) | >= 57 dB | 58.58 | 58.35 | 58.93 | 58.57 | model | met (stretch) |
| residue_error_40ms (stage: residue_error_mv) | <= 0.39 mV | 0.0542 | 0.3157 | 0.1009 | 0.06836 | ota_core, mdac, comparators extracted, kit cells schematic | met (stretch) |
| ota_core_area (ota_core: area_um2) | reported (um2) | 18,458 |  |  |  | drawn layout | measured (stretch) |
| standby_current (startup: standby_ua) | <= 2 uA | 1.576 | 1.87 | 1.213 | 1.897 | mdac, ota_core, comparators extracted | met |
| powerdown_recovery (startup: recovery_conversions) | <= 16 conversions | 5 | 6 | 7 | 5 | mdac, ota_core, comparators extracted | met |
| powerdown_dac_conflict (startup: pd_dac_conflict_ns) | <= 0 ns | 0 | 0 | 0 | 0 | mdac, ota_core, comparators extracted | met |
| powerdown_select_in_p1 (startup: pd_select_p1_ns) | <= 0 ns | 0 | 0 | 0 | 0 | mdac, ota_core, comparators extracted | met |
| powerdown_phase_overlap (startup: pd_phase_overlap_ns) | <= 0 ns | 0 | 0 | 0 | 0 | mdac, ota_core, comparators extracted | met |
| switch_ron_bottom (switches: ron_bottom_ohm) | <= 1500 ohm | 138.7 | 209.4 | 202.1 | 106 | schematic | met |
| switch_terminal_vmax (switches: terminal_vmax_v) | <= 1.65 V | 1.389 | 1.275 | 1.28 | 1.533 | schematic | met |
| switch_well_junction (switches: well_vmax_v) | <= 4.6 V | 1.81 | 1.717 | 1.719 | 1.897 | schematic | met |
| switch_ron_top (switches: ron_top_ohm) | <= 300 ohm | 128.5 | 221.9 | 219.8 | 92.31 | schematic | met |
| switch_ron_cf (switches: ron_cf_ohm) | <= 300 ohm | 93.51 | 138.2 | 129.1 | 73.55 | schematic | met |
| switch_ron_dacp (switches: ron_dacp_ohm) | <= 300 ohm | 170.9 | 209.5 | 233.6 | 135.4 | schematic | met |
| switch_ron_dacn (switches: ron_dacn_ohm) | <= 300 ohm | 103.5 | 216.7 | 241.2 | 65.11 | schematic | met |
| ota_gain_swing_ends (ota_gain: gain_end_db) | >= 80 dB | 86.9 | 81.56 | 88.6 | 88.9 | ota_core extracted | met |
| closed_loop_pm_plan (ota_loop: pm_deg) | >= 65 deg | 76.13 | 76.99 | 77.27 | 75 | mdac, ota_core extracted | met |
| cmfb_pm_plan (cm_loop: pm_deg) | >= 55 deg | 88.59 | 89.01 | 89.25 | 88.57 | mdac, ota_core extracted | met |
| output_cm_error (stage: cm_error_mv) | <= 5 mV | 1.506 | 4.318 | 3.661 | 2.58 | ota_core, mdac, comparators extracted, kit cells schematic | met |
| output_cm_error_40ms (stage: cm_error_mv) | <= 5 mV | 3.349 | 10.32 | 5.054 | 4.369 | ota_core, mdac, comparators extracted, kit cells schematic | missed, pending |
| sine_sfdr (stage: sine_sfdr_db) | >= 66 dB | 93.54 | 86.58 | 85.04 | 93.03 | ota_core, mdac, comparators extracted, kit cells schematic | met |
| warmup_conversions (stage: warmup_conversions) | <= 16 conversions | 2 | 2 | 1 | 2 | ota_core, mdac, comparators extracted, kit cells schematic | met |
| select_break_before_make (select_timing: decision_margin_ps) | >= 0 ps | 378.2 | 119.7 | 79.55 | 527.3 | comparators extracted, kit cells schematic | met |
| select_latency (select_timing: sel_latency_ns) | <= 0.5 ns | 0.2866 | 0.4428 | 0.4445 | 0.2033 | comparators extracted, kit cells schematic | met |
| input_noise_plan (noise: input_noise_uv) | <= 190 uV | 171.9 |  |  |  | mdac, ota_core extracted | met |
| residue_error_mismatch (stage_mc: residue_error_fit_mv) | <= 0.39 mV |  |  | 0.008783 (worst of 10) | 0.005175 (worst of 10) | ota_core, mdac, comparators extracted, kit cells schematic | met |
| dac_driver_break_before_make (dac_drivers: dac_conflict_ns) | <= 0 ns | 0 | 0 | 0 | 0 | schematic | met |
| dac_break_before_make (stage_edges: dac_conflict_ns) | <= 0 ns | 0 | 0 | 0 | 0 | mdac, ota_core, comparators extracted | met |
| residue_error_10ms (stage_rates: residue_error_mv) | <= 0.39 mV |  | 0.08753 | 0.06256 |  | mdac, ota_core, comparators extracted | met |
| output_cm_error_10ms (stage_rates: cm_error_mv) | <= 5 mV |  | 1.439 | 1.13 |  | mdac, ota_core, comparators extracted | met |
| dac_break_before_make_rates (stage_rates: dac_conflict_ns) | <= 0 ns |  | 0 | 0 |  | mdac, ota_core, comparators extracted | met |
| energy_spread (stage_rates: energy_spread_pct) | <= 10 % |  | 5.451 | 3.931 |  | mdac, ota_core, comparators extracted | met |
| residue_error_reference_load (stage_reference: residue_error_mv) | <= 0.39 mV | 0.2214 | 0.2675 |  |  | ota_core, mdac, comparators extracted, kit cells schematic | met |
| sum_node_wiring (mdac_coupling: sum_node_wiring_ff) | <= 40 fF | 28.23 | 28.23 | 28.23 | 28.23 | mdac extracted | met |
| sum_node_difference (mdac_coupling: sum_node_diff_ff) | <= 1 fF | 0 | 0 | 0 | 0 | mdac extracted | met |
| coupled_charge (mdac_coupling: coupled_charge_ac) | <= 63 aC | 15.55 | 15.55 | 15.55 | 15.55 | mdac extracted | met |
| clock_coupling_difference (mdac_coupling: clock_diff_ff) | <= 0.04 fF | 0 | 0 | 0 | 0 | mdac extracted | met |
| ratio_parasitic (mdac_coupling: ratio_error_pct) | <= 0.03 % | 5.716e-05 | 5.716e-05 | 5.716e-05 | 5.716e-05 | mdac extracted | met |
| comparator_threshold_plan (comparator: threshold_error_mv) | <= 35 mV |  | 17.2 (worst of 50) | 15.6 (worst of 50) | 17.2 (worst of 50) | comparators extracted | met |
| model_static_error (pipeline: static_error_mv) | <= 0.1 mV | 0.04033 | 0.07356 | 0.03279 | 0.03255 | model | met |

### Further figures

Figures that the benches print beside the rows.

| Figure | Bench: name | Unit | typical | slow | slow_cold | fast | View |
|---|---|---|---|---|---|---|---|
| Input capacitance per side, Cpi | ota_gain: cpi_ff | fF | 161.8 | 154.3 | 158.2 | 168.6 | ota_core extracted |
| Feedback factor Cf/(Cs + Cf + Cpi) at the drawn Cs = Cf | ota_gain: beta |  | 0.4459 | 0.4481 | 0.4469 | 0.444 | ota_core extracted |
| Equivalent second pole (open-loop phase at -135 deg) | ota_gain: p2_mhz | MHz | 482.2 | 417.9 | 498.2 | 517.9 | ota_core extracted |
| Open-loop unity-gain frequency, bench load | ota_gain: ugf_mhz | MHz | 209.8 | 175.3 | 214.1 | 234.5 | ota_core extracted |
| Closed-loop crossover | ota_loop: ugf_mhz | MHz | 93.56 | 74.99 | 91.27 | 109.5 | mdac, ota_core extracted |
| boost_n common-mode margin | ota_loop: boostn_cm_pm_deg | deg | 85.6 | 86.96 | 84.12 | 85.55 | mdac, ota_core extracted |
| boost_p common-mode margin | ota_loop: boostp_cm_pm_deg | deg | 78.55 | 81.58 | 79.79 | 76.48 | mdac, ota_core extracted |
| Residue error, code -1 region | stage: residue_err_m1_mv | mV | 0.06628 | 0.03936 | 0.03956 | 0.08279 | ota_core, mdac, comparators extracted, kit cells schematic |
| Residue error, code 0 region | stage: residue_err_0_mv | mV | 0.03183 | 0.02879 | 0.02618 | 0.03796 | ota_core, mdac, comparators extracted, kit cells schematic |
| Residue error, code +1 region | stage: residue_err_p1_mv | mV | 0.06574 | 0.0673 | 0.0382 | 0.07633 | ota_core, mdac, comparators extracted, kit cells schematic |
| Codes unlike the ideal thresholds over the ramp | stage: code_errors |  | 0 | 0 | 0 | 0 | ota_core, mdac, comparators extracted, kit cells schematic |
| Sine SNDR (13/32 fclk, -0.1 dBFS) | stage: sine_sndr_db | dB | 86.87 | 85.23 | 82.9 | 88.84 | ota_core, mdac, comparators extracted, kit cells schematic |
| Sine SFDR (13/32 fclk, -0.1 dBFS) | stage: sine_sfdr_db | dB | 93.54 | 86.58 | 85.04 | 93.03 | ota_core, mdac, comparators extracted, kit cells schematic |
| p2 to the last DAC switch on, in the stage | stage: sel_latency_ns | ns | 0.54 | 0.7543 | 0.7413 | 0.428 | ota_core, mdac, comparators extracted, kit cells schematic |
| Drawn Cs/Cf | stage: cs_cf_drawn |  | 1 | 1 | 1 | 1 | ota_core, mdac, comparators extracted, kit cells schematic |
| Amplify-phase noise, input-referred, 27 C | noise: noise_amp_uv | uV | 136.2 |  |  |  | mdac, ota_core extracted |
| Amplify-phase noise, input-referred, 85 C | noise: noise_amp_uv | uV | 149.9 |  |  |  | mdac, ota_core extracted |
| Of which the 1/f extension below 10 kHz, 85 C | noise: noise_lf_uv | uV | 35.27 |  |  |  | mdac, ota_core extracted |
| Sampled kT/C, 85 C | noise: noise_ktc_uv | uV | 84.06 |  |  |  | mdac, ota_core extracted |
| Comparators and ladder power, largest sample | comparator: comp_power_uw | uW |  | 12.69 | 12.03 | 18.6 | comparators extracted |
| Start-up after the 200 ns supply ramp | startup: startup_fast_conversions | conversions | 1 | 2 | 3 | 0 | mdac, ota_core, comparators extracted |
| Start-up after the 1 us supply ramp | startup: startup_slow_conversions | conversions | 0 | 0 | 0 | 0 | mdac, ota_core, comparators extracted |
| Standby current, clocks running at 25 MHz | startup: standby_running_ua | uA | 1.576 | 1.87 | 1.213 | 1.897 | mdac, ota_core, comparators extracted |
| Standby current, clocks stopped | startup: standby_stopped_ua | uA | 0.2892 | 0.8013 | 0.1594 | 0.3435 | mdac, ota_core, comparators extracted |
| Standby current from vdda, worst case | startup: standby_vdda_ua | uA | 0.1107 | 0.157 | 0.1207 | 0.1065 | mdac, ota_core, comparators extracted |
| ibias pin in power-down with the host's 10 uA left on | startup: ibias_pin_mv | mV | 7.032 | 10.03 | 8.856 | 5.874 | mdac, ota_core, comparators extracted |
| Energy a conversion at 10 MS/s | stage_rates: energy_10ms_pj | pJ |  | 28.39 | 27.97 |  | mdac, ota_core, comparators extracted |
| Energy a conversion at 25 MS/s | stage_rates: energy_25ms_pj | pJ |  | 27.24 | 27.11 |  | mdac, ota_core, comparators extracted |
| Energy a conversion at 40 MS/s | stage_rates: energy_40ms_pj | pJ |  | 26.93 | 26.92 |  | mdac, ota_core, comparators extracted |
| Ladder current from vrefp (70 ohm, 100 pF) | stage_reference: ref_dc_p_ua | uA | 15.52 | 13.97 |  |  | ota_core, mdac, comparators extracted, kit cells schematic |
| Reference at the pins, mean (70 ohm, 100 pF) | stage_reference: vref_pins_mean_v | V | 0.3974 | 0.3976 |  |  | ota_core, mdac, comparators extracted, kit cells schematic |

### Model, pipeline and logic benches

Every figure that each of these benches prints, at each corner that it ran.

Bench model (view: model):

| Figure | typical |
|---|---|
| agreement_mv | 0.03046 |
| agreement_worst_level_v | -0.3365 |
| code_mismatches | 0 |
| threshold_fit_error_mv | 0.2 |
| ramp_distance_high_mv | 1.762 |
| ramp_distance_low_mv | 5.737 |
| model_output_noise_uv | 312.7 |
| implied_output_noise_uv | 312.8 |
| noise_ratio | 0.9996 |
| fit_gain_db | 87.85 |
| ota_gain_gain_db | 87.85 |
| fit_gain_pos_db | 86.9 |
| fit_gain_neg_db | 86.9 |
| fit_cpi_ff | 161.8 |
| fit_tau_ns | 1.701 |
| loop_ugf_mhz | 93.56 |
| loop_pm_deg | 76.13 |
| tau_check_ns | 1.701 |
| ota_gain_beta | 0.4459 |
| fit_threshold_high_mv | 97 |
| fit_threshold_low_mv | -102.2 |
| fit_noise_input_uv | 156.4 |
| noise_temp_c | 27 |
| fit_cs_half_ff | 349.9 |
| fit_cf_ff | 699.8 |
| fit_cs_cf | 1 |
| fit_unit_area_um2 | 231.6 |

Bench pipeline (view: model):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| static_error_mv | 0.04033 | 0.07356 | 0.03279 | 0.03255 |
| sndr_db | 58.58 | 58.35 | 58.93 | 58.57 |
| sfdr_db | 72.85 | 71.36 | 72.99 | 73.18 |
| enob | 9.438 | 9.401 | 9.497 | 9.437 |
| dnl_lsb | 0.7939 | 0.7934 | 0.7939 | 0.7939 |
| inl_lsb | 0.9801 | 1.141 | 0.8436 | 0.9801 |
| missing_codes | 0 | 0 | 0 | 0 |
| hits_per_code | 3.902 | 3.903 | 3.902 | 3.902 |
| dnl_resolution_lsb | 0.5062 | 0.5062 | 0.5062 | 0.5062 |
| sine_conversions | 2048 | 2048 | 2048 | 2048 |
| sine_cycles | 811 | 811 | 811 | 811 |
| sine_amplitude_dbfs | -0.5 | -0.5 | -0.5 | -0.5 |
| ramp_conversions | 4096 | 4096 | 4096 | 4096 |
| fit_gain_db | 87.85 | 84.83 | 89.19 | 89.37 |
| ota_gain_gain_db | 87.85 | 84.83 | 89.19 | 89.37 |
| fit_gain_pos_db | 86.9 | 81.56 | 88.6 | 88.9 |
| fit_gain_neg_db | 86.9 | 81.56 | 88.6 | 88.9 |
| fit_cpi_ff | 161.8 | 154.3 | 158.2 | 168.6 |
| fit_tau_ns | 1.701 | 2.122 | 1.744 | 1.453 |
| loop_ugf_mhz | 93.56 | 74.99 | 91.27 | 109.5 |
| loop_pm_deg | 76.13 | 76.99 | 77.27 | 75 |
| tau_check_ns | 1.701 | 2.026 | 1.663 | 1.529 |
| ota_gain_beta | 0.4459 | 0.4481 | 0.4469 | 0.444 |
| fit_threshold_high_mv | 97 | 97 | 97 | 97.4 |
| fit_threshold_low_mv | -102.2 | -102.2 | -101.8 | -102.2 |
| threshold_fit_error_mv | 0.2 | 0.2 | 0.2 | 0.2 |
| fit_noise_input_uv | 156.4 | 163.8 | 143 | 158 |
| noise_temp_c | 27 | 85 | 5.684e-14 | 5.684e-14 |
| fit_cs_half_ff | 349.9 | 384.7 | 384.7 | 315.2 |
| fit_cf_ff | 699.8 | 769.3 | 769.3 | 630.3 |
| fit_cs_cf | 1 | 1 | 1 | 1 |
| fit_unit_area_um2 | 231.6 | 231.6 | 231.6 | 231.6 |

Bench logic_bench (view: logic around the model):

| Figure | typical |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| checks | 800756 |

Bench logic_flow (view: routed logic):

| Figure | typical |
|---|---|
| setup_slack_ns | 0.2006 |
| hold_slack_ns | 0.1014 |
| setup_slack_slow_ns | 0.2006 |
| hold_slack_slow_ns | 0.2994 |
| setup_slack_fast_ns | 0.3418 |
| hold_slack_fast_ns | 0.1014 |
| route_violations | 0 |
| logic_cells | 263 |
| logic_area_um2 | 5688 |

### Drawn leaves

| Item | ota_core | mdac | comparators |
|---|---|---|---|
| Area (bounding box) | 18,458 um2 | 29,444 um2 | 4563 um2 |
| Wiring capacitance (extraction) | 1401 fF | 1068 fF | 191.6 fF |
| DRC | pass: no violation | pass: no violation | pass: no violation |
| LVS | pass: 70 devices and 20 ports match | open: in the schematic, Xsw/Xgp/XI8 uses isolbox, which is neither a defined subcircuit nor a device of the kit; in the schematic, Xsw/Xgn/XI8 uses isolbox, which is neither a defined subcircuit nor a device of the kit; in the schematic, Xsw/Xbsp/Xg/XI8 uses isolbox, which is neither a defined subcircuit nor a device of the kit; in the schematic, Xsw/Xbsn/Xg/XI8 uses isolbox, which is neither a defined subcircuit nor a device of the kit | pass: 63 devices and 10 ports match |
| Extraction | pass: 1401 fF and 0 resistors of wiring | pass: 1068 fF and 0 resistors of wiring | pass: 191.6 fF and 0 resistors of wiring |
| LEF | pass: 0 pieces of metal under no PIN or OBS; 20 pins; 88.86 by 207.72 um | pass: 0 pieces of metal under no PIN or OBS; 26 pins; 227.02 by 129.7 um | pass: 0 pieces of metal under no PIN or OBS; 10 pins; 56.4 by 80.91 um |
| ota_dc_gain, typical | 87.85 dB |  |  |
| ota_dc_gain, slow | 84.83 dB |  |  |
| ota_dc_gain, slow_cold | 89.19 dB |  |  |
| ota_dc_gain, fast | 89.37 dB |  |  |
| Verdict of the configuration | PASS | OPEN | PASS |
| sum_node_wiring, typical |  | 28.23 fF |  |
| sum_node_wiring, slow |  | 28.23 fF |  |
| sum_node_wiring, slow_cold |  | 28.23 fF |  |
| sum_node_wiring, fast |  | 28.23 fF |  |
| cf_input_coupling_diff, typical |  | 0.00054 fF |  |
| cf_input_coupling_diff, slow |  | 0.00054 fF |  |
| cf_input_coupling_diff, slow_cold |  | 0.00054 fF |  |
| cf_input_coupling_diff, fast |  | 0.00054 fF |  |
| decision_time, slow_cold |  |  | 0.4961 ns |

### Plots

![residue error](residue_error.png)

Residue error of the scored ramp conversions against the ideal from the drawn Cs/Cf, at each corner (stage bench, every leaf extracted, kit cells schematic). Dashed: the limit of 0.39 mV. Dotted: the thresholds at +-Vref/4.

![ota bode](ota_bode.png)

Open-loop differential gain of the OTA core (ota_gain) and the main loop gain of the amplify phase at the drawn feedback factor (ota_loop), at each corner, extracted core and mdac. Phase is folded into -360 to 0 deg. The loop gain is shown from 100 kHz, because below it the bench's DC paths and the input gates' leakage shape the static AC response, which then departs from the open-loop gain times beta.

![comparator thresholds](comparator_thresholds.png)

Both comparator thresholds of every fixed-seed mismatch sample (comparator bench, comparators extracted, real ladder). Dashed: the limit of 50 mV about +-Vref/4.

![pipeline](pipeline.png)

Spectrum of the 10-bit pipeline of the fitted stage model at the typical corner (pipeline bench, model), and DNL and INL of the long record of that corner (doc/pipeline_record_typical.txt, make pipeline RECORD=1, 250 hits a code, so a code's counting scatter is about 0.06 LSB).

<!-- generated by doc/datasheet.py up to here -->

## Power

The stage draws 0.804 mW at typical and 25 MS/s from every supply, reference and bias source,
averaged over whole conversion cycles of the ramp (CI of commit 14311a1, stage bench, every leaf
extracted, kit cells schematic). The limit is 1.2 mW. The other corners draw 0.681 mW (slow),
0.678 mW (slow_cold) and 0.943 mW (fast) in the same run, which the specification does not
bound. At 40 MS/s the stage draws 1.271 mW at typical, its currents scaled with ibias.

The stage bench measures the total only. The split by block below is the plan's budget, except
for the comparators, whose own bench measures them at the corners where it runs.

| Block | Budget at typical | Measured |
|---|---|---|
| OTA core with its bias | 0.78 mW | not measured alone |
| Comparators and ladder | 0.04 mW | 12.7, 12.0 and 18.6 uW at slow, slow_cold and fast, the largest of 50 mismatch samples each (CI of commit 14311a1, comparator bench, drawn comparators extracted) |
| Logic, drivers, clock buffers, switch gates and bootstraps | 0.12 mW | not measured alone |
| Total | 0.94 mW | 0.804 mW (stage bench, typical) |

The measured total is below the core's budget alone, so the budget split overstates at least one
block. The sizing comments of `cells/ota_main.spice` and the boosters give about 0.51 mA from
vdda for ota_main and about 80 uA for the two boosters at typical, as design values.

## Area

| Leaf | Size | Area (bounding box) | Sign-off |
|---|---|---|---|
| ota_core | 88.9 x 207.7 um | 18,458 um2 | PASS: DRC, LVS, extraction, LEF, DC gain 84.9 to 89.4 dB on the extraction alone |
| mdac | 227.0 x 129.7 um | 29,444 um2 | OPEN: the command's LVS (isolbox, see below), its stand-in matches; DRC, extraction, LEF, 28.2 fF of summing-node wiring and 0.0005 fF of input coupling difference pass |
| comparators | 56.4 x 80.9 um | 4,563 um2 | PASS: DRC, LVS, extraction, LEF, 10 mV decided in 0.495 ns at slow_cold (0.5 ns) |

The comparators and the strip of kit cells (clock buffers, DAC drivers, the logic's pins) lie
side by side above the mdac, and the core is centred below it, so the stage's floorplan is about
227 x 428 um, 97,000 um2 by its bounding box, of which the leaves take 52,465 um2. The strip is
not drawn. Areas are from the leaves' own sign-off runs in the CI run of commit 14311a1 (drawn layouts).

The mdac's eight 0.35 pF units sit in a 6 x 4 array with a ring of 16 grounded dummies, each
side's Cs halves and Cf units on one common centroid and the sides mirrored; the summing nodes
leave the array on TopMetal1 over grounded Metal5 toward the core. Its extraction puts
28.2 fF on each summing node outside the cap_cmim devices (the plan's budget 40 fF), the same
on both sides, and no DAC-gate or boot-gate net couples to either. Each input runs beside the
other side's Cf plate trunk, so the two inputs couple alike to every net that follows an output
in p2 (the Cf plate, the output and the output switch's boot-gate nets): the difference is
0.0005 fF a side, where the Cf sampling switch's own strips give 2.05 fF.

![OTA core layout](ota_core_layout.png)

![mdac layout](mdac_layout.png)

![comparators layout](comparators_layout.png)

## Start-up

From zero charge, with supplies, references and bias ramped from 0 V and the clocks running, every
residue is within 0.39 mV after 1, 2, 3 and 0 conversions at typical, slow, slow_cold and fast
(CI of commit 14311a1, startup bench, every leaf extracted, kit cells schematic). The count is taken
from the end of the supply ramp with an input that visits all three code regions and both swing
ends, and the worse of a 200 ns and a 1 us ramp is reported. The limit is 16 conversions. The
1 us ramp gives 0 conversions at every corner. The output common mode settles within 5 mV of vcm
after at most 2 conversions from zero charge (stage bench, same run and view).

## Modes

### Power-down

pd high puts the stage in power-down at once, in any phase and with the clocks running or
stopped. A kit flop holds the state: p2's buffers are held low at once, so an amplify phase in
progress ends, and once p2 reads low p1 and p1e are held high, so the outputs rest on vcm
through the reset switches and the strobe stays low. The core's bias is off (ibias clamped to
vss, the PMOS bias rail on vdda, the NMOS rail on vss), the ladder is disconnected from vrefn,
every DAC select is off and the code reads 0. The host switches its ibias source off. The
stage leaves power-down at the first rise of p1 after pd has fallen while p1 was low, so never
inside a phase; with the clocks stopped it waits for them. rstb low with pd low clears power-down
at once, which defines the state at power-up.

| Corner | Standby, clocks running | Standby, clocks stopped | Recovery | ibias pin, host's 10 uA left on |
|---|---|---|---|---|
| typical | 1.58 uA | 0.29 uA | 5 conversions | 7.0 mV |
| slow | 1.87 uA | 0.80 uA | 6 conversions | 10.0 mV |
| slow_cold | 1.21 uA | 0.16 uA | 7 conversions | 8.9 mV |
| fast | 1.90 uA | 0.34 uA | 5 conversions | 5.9 mV |

Standby is the current from every supply, reference and clock source (vdda, vddd, vrefp, vrefn,
vcm, p1, p1e, p2, pd and rstb) with the host's ibias off, the worst of entry in p1 and in p2
with the clocks running at 25 MHz and of entry with them stopped in p1 and in p2; the limit is 2 uA.
Standby is under 2 uA at the four sign-off corners and fails 2 uA at ff, 1.32 V and 85 C, with
the clocks running and stopped: leakage at fast transistors and 85 C, a corner of the operating
range that the sign-off does not run, since it pairs ff with 0 C (a review's run; no bench of
the project runs that corner). A clock source counts the charge it delivers. With the
clocks running most of it is the clock pins' gate load (0.6, 0.15 and 0.5 uA on p1, p1e and p2
at typical), which scales with the clock rate; with the clocks stopped it is leakage, mostly
through the outputs' reset switches from vcm and the core from vdda. On entry the ladder's tap
capacitors charge to vrefp (0.4 pC, about 25 ns), so the figure is taken from five conversions
after entry. If the host leaves its ibias source on, the clamp holds the pin at 6 to 10 mV and
sinks the whole current, which the table prints apart. Recovery counts the conversions from pd's
fall until every residue is within 0.39 mV and stays there, with the bias restarting from zero
and the input visiting all three code regions and both swing ends; the limit is 16. No DAC half
has both switches on, no select is high in p1 and p1 and p2 never overlap inside the stage
through entry, standby and exit in p1, in p2 and with the clocks stopped high and low. The code
reads 01 in power-down and is not valid from leaving it until the first p2: in the routed logic
the code latch can read 00 there. All figures are from the CI run of commit 14311a1 (startup
bench, every leaf extracted, kit cells schematic).

### Conversion rate

ibias = 10 uA x fclk/25 MHz sets every current of the core, so the stage runs from 10 to
40 MS/s with the same clock plan.

| Corner | Energy at 10 / 25 / 40 MS/s | Spread | Residue at 10 MS/s | Output CM at 10 MS/s |
|---|---|---|---|---|
| typical | 33.58 / 32.16 / 31.78 pJ | 5.68 % | 0.081 mV | 1.67 mV |
| slow | 28.39 / 27.24 / 26.93 pJ | 5.45 % | 0.088 mV | 1.44 mV |
| slow_cold | 27.97 / 27.11 / 26.92 pJ | 3.93 % | 0.063 mV | 1.13 mV |
| fast | 39.68 / 37.72 / 37.09 pJ | 6.98 % | 0.088 mV | 2.60 mV |

The energy a conversion is the power from every supply, reference, bias and clock source
divided by fclk, at 10 MS/s over the 64-level ramp and at 25 and 40 MS/s over a 16-level ramp.
It stays within 7 % over the range at every corner (the plan's budget is 10 %), because the
core's bias mirror keeps its current within 2.6 to 6.1 % of ibias from 4 to 16 uA; the ladder's
fixed 14 to 18 uA is the rest of the spread. At 10 MS/s every residue is within 0.09 mV and no
DAC half has both switches on at any corner. The table comes from `make rates-all`
(doc/rates_record.md, every leaf extracted, kit cells schematic); CI runs the same bench at slow
and slow_cold. The 25 and 40 MS/s residue rows are the stage bench's.

### Reference conditions

The references carry the ladder's DC current and the DAC's charge in each amplify phase.
At typical the ladder draws 15.6 uA from vrefp and 16.1 uA flows into vrefn (14.0 and 14.5 uA
at slow). On top of it each conversion draws from the pins:

| Code | vrefp, typical (slow) | vrefn, typical (slow) |
|---|---|---|
| -1 | 0.044 to 0.160 pC (0.035 to 0.163) | -0.101 to +0.017 pC (-0.117 to +0.012) |
| 0 | 0.217 to 0.223 pC (0.228 to 0.229) | -0.166 to -0.158 pC (-0.188 to -0.184) |
| +1 | 0.044 to 0.160 pC (0.034 to 0.161) | -0.102 to +0.016 pC (-0.118 to +0.012) |

A negative charge is returned to the pin. The spread within a code follows the input, which
sets the bottom plates' voltage at the end of p1. At 25 MS/s, driven from a source through a
series resistance with 100 pF to ground at each pin, the residue against the reference at the
pins stays within 0.39 mV up to 70 ohm: 0.221 mV at typical and 0.268 mV at slow (0.067 and
0.065 mV at 25 ohm, 0.388 and 0.454 mV at 100 ohm). The DC drop across 70 ohm lowers the
reference at the pins by 2.6 mV. The residue is stated against the reference at the pins, so
that drop is a gain that the reference source holds or the back end calibrates.
The sweep comes from `make reference-load` (doc/reference_record.md, 25 MS/s, a 32-level ramp,
every leaf extracted, kit cells schematic); CI holds the 70 ohm case at typical and slow.
At 40 MS/s the same 70 ohm fails 0.39 mV in codes +1 and -1, where each Cs takes its charge
from one reference pin and that charge follows the input: the pins recover with
70 ohm x 100 pF = 7 ns, about half of a 40 MS/s amplify phase, so a signal-dependent error is
left at the read instant (a review's run; no bench of the project runs 40 MS/s with a reference
source resistance).

## Sine response

The stage bench drives a continuous coherent sine of 13 cycles in 32 conversions (13/32 fclk,
-0.1 dBFS) from the 50 ohm source and reconstructs the input from the residue and the code. At
25 MS/s the reconstructed output has an SFDR of 93.5, 86.6, 85.0 and 93.0 dB and an SNDR of
86.9, 85.2, 82.9 and 88.8 dB at typical, slow, slow_cold and fast (CI of commit 14311a1, stage
bench, every leaf extracted, kit cells schematic), with ideal references at the pins; 70 ohm
with 100 pF at each reference pin gives a lower SFDR (a review's run; no bench of the project
runs the sine with a reference source resistance). The record is a transient without device
noise, so the SNDR holds distortion, settling error and the simulation's own error, which time
points every 0.8 ns put near -85 dBc at typical (90.1 against 92.8 dB of SFDR with points every
0.4 ns). The input moves through every amplify phase of the sine, and each input's coupling to
the nets that follow its output in p2 is matched by the other input's (above), so it reaches the
residue only as a common mode. The input-referred noise is stated separately in the results.

## What changed from the 0.18 um and 90 nm origins

The stage keeps the architecture of its 0.18 um and 90 nm origins, a 1.5-bit flip-around MDAC
around a gain-boosted folded-cascode OTA. Four choices were made again for this kit at 1.08 V.

### Input-pair polarity

The input pair is PMOS (120 um / 0.2 um a side at about 1 uA/um) and folds into NMOS sinks and
NMOS cascodes. The summing nodes sit at vcmi, about 0.25 V, which leaves a PMOS tail its
headroom at 1.08 V and lets the top-plate switches be plain NMOS. A PMOS pair needs more gate area
than an NMOS pair for the same gm and speed, and its gate capacitance Cpi lowers the feedback
factor Cf/(Cs + Cf + Cpi).
In exchange the non-dominant pole sits at the NMOS folding node, where the faster device sets it.
At typical, Cpi is 161 fF a side and beta is 0.446 against 0.5 with no Cpi. The equivalent second
pole is at 478 MHz, about 4.8 times the closed-loop crossover of 99 MHz, which gives a closed-loop
phase margin of 75.4 deg (CI of commit 12d4fb6, ota_gain and ota_loop, extracted core). At slow
the second pole falls to 411 MHz and the crossover to 78 MHz, and the margin is 76.5 deg. The
worst margin is 74.1 deg at fast against a limit of 60 deg. The short channel (0.2 um) keeps Cpi
and the folding-node capacitance low. It is 0.2 um rather than 0.13 um for the pair's output
resistance at the folding node, which the gain needs. The trade of polarity against beta and
second pole follows Analog/Mixed-Signal Circuit Design and Simulation Techniques (Matsuzawa),
section Folded-cascode op-amp.

### Output and sampling-switch headroom at 1.08 V when cold

At slow_cold the output swings 0.35 to 0.75 V a side from a 1.08 V supply. The PMOS sources and
cascodes keep about 0.2 V and 0.13 V at a 0.75 V output, and the NMOS sinks and cascodes keep
about 0.2 V and 0.15 V at 0.35 V, because each booster holds its folding nodes on a reference
0.2 V from the rail. The sinks and sources run near weak inversion for a low saturation voltage.
The OTA's gain at both swing ends is 81.9 dB at slow and 88.8 dB at slow_cold against the plan's
80 dB (CI of commit 12d4fb6, ota_gain, extracted core).

Minimum-length devices of this kit have a threshold near 0.55 V at 0 C, so a transmission gate
at mid-rail has almost no overdrive at 1.08 V. Its on-resistance then follows the signal, and a
moving input is sampled with a delay that depends on the signal. The first cut's transmission
gates gave an SFDR of 46.3 dB at slow_cold with the stage bench's sine (hand run, schematic). Every
switch that carries the signal in track mode now has a bootstrapped gate. One boosted gate a
side drives the three bottom-plate NMOS switches and holds their gate-source voltage within 3 mV
of 0.92 V over a track phase at slow_cold. The Cf-to-output switch of the amplify phase is a
bootstrapped NMOS as well. At slow_cold the bottom-plate switch is at most 197 ohm, the top-plate
switch 220 ohm and the Cf switch 126 ohm, and the sine SFDR is 92.0 dB (CI of commit 12d4fb6,
switches and stage benches, schematic switches). The largest voltage across any terminal pair of
a switch or bootstrap device is 1.523 V at fast, within the plan's 1.65 V.

### cap_cmim sizing

The kit's MIM capacitor matches with sigma(dC/C) = 1 % x um / sqrt(W x L). A unit of
15.22 x 15.22 um (0.35 pF) has a sigma of 0.066 %. With Cs and Cf each made of two units the
ratio Cs/Cf has the same sigma, 0.066 %. The ratio error reaches the output as
d(Cs/Cf) x (Vs - D Vref), at most 0.3 V, so a 3-sigma ratio error gives 0.59 mV at the output, or
0.38 LSB of the 9 bits behind the stage. The method is that of Analog/Mixed-Signal Circuit Design and
Simulation Techniques (Matsuzawa), section Calculation of capacitor mismatch (1.5 b).
To keep a 3-sigma ratio error under half of that LSB, matching alone would allow units of about 0.2 pF (11.5 um square), so noise, not matching, sets the size.

The plan of record had 0.6 pF (0.3 pF units), with a noise plan of 190 uV input-referred at 85 C
to leave room for the extraction under the specification's 200 uV. With the estimated wire loads
in place the schematic read 191.1 uV, because the summing-node wire lowers beta. Cs and Cf grew
to 0.7 pF a side, and the sampled kT/C of the drawn capacitors fell from about 91 uV to 84 uV at
85 C. The extracted core gives 174.2 uV at 85 C and 158.5 uV at 27 C (CI of commit 12d4fb6, noise
bench, extracted core with the rest schematic). Of the 174.2 uV, the amplify phase gives
152.5 uV and kT/C 84.1 uV. The figure is an estimate from `.noise` plus sampled kT/C, because
ngspice has no periodic noise analysis. The next stage's half-size network grew with Cs and Cf
to two 0.35 pF units a side.

### Booster current

Each booster is a fully differential PMOS-input folded cascode with its own common-mode control.
boost_n draws 39 uA and boost_p about 41 uA from vdda at typical (design values from the cells),
about a sixth of the main OTA's 0.51 mA. The input devices run at about 8.5 uA each in weak
inversion for the most gm per current. The current is set by where each booster loop must cross.
Its crossover must lie above the closed-loop bandwidth, or the booster's doublet settles slowly
inside the amplify phase, and below the main folding-node pole near 330 MHz, or its margin
collapses. Compensation of 25 fF (boost_n) and 50 fF (boost_p) on the booster outputs places the
crossovers at 103 and 139 MHz at typical, against a closed-loop crossover of 99 MHz. The
differential margins are 65.2 deg (boost_n) and 64.4 deg (boost_p) at worst, at fast, and the
common-mode margins 76.5 deg at worst (CI of commit 12d4fb6, ota_loop, extracted core with the
rest schematic). Every current scales with ibias, so the boosters track the conversion rate.

## Real-number model and pipeline

The real-number SystemVerilog model of the stage (`make model`) uses the residue equation

Vout = (Vs (1 + Cs/Cf) - (Cs/Cf) Vdac) / (1 + (1 + Cs/Cf + Cpi/Cf)/G),

single-pole settling, the two comparator thresholds and the stage's noise. Each parameter is
fitted from that corner's block runs only: G and Cpi from ota_gain, the settling from ota_loop,
the thresholds in the stage's own context and the noise from the noise bench. The agreement run
switches the noise and the capacitor draws off, because the transistor transient is noiseless,
and compares the model's residue with the transistors' over the ramp at typical, on the stage
bench with ideal references; the model has no reference source resistance. The model bench
prints `agreement_mv` (the specification's 0.23 mV), the codes on which the two differ and the
threshold fit error. The pipeline (`make pipeline`) cascades eight model stages and a 2-bit flash
through the redundancy correction into a 10-bit converter, with noise and capacitor draws, and
prints `sndr_db`, `dnl_lsb` and `inl_lsb`. The results section lists whatever the model, pipeline
and logic benches print in the run it names, and plots the pipeline's spectrum, DNL and INL at
typical.

At typical the model agrees with the extracted stage within 0.049 mV over the ramp, with no code
that differs, and its own output noise is within 0.04 % of what the noise bench implies (CI of
commit 12d4fb6, model bench). The pipeline of the model gives an SNDR of 58.5, 58.4, 58.9 and
58.5 dB at typical, slow, slow_cold and fast (same run, model), against a stretch target of
57 dB. Its long records of 262,144 ramp conversions give a DNL of 0.38 LSB and an INL of 0.37 LSB
at typical (`make pipeline RECORD=1`, doc/pipeline_record_typical.txt, model). The model, its
parameters and the block run that each comes from are described in `doc/model.md`.

## Unmet and pending

The items below stand in `signoff/pending`. No release is cut while one stands. Figures are from
the CI of commit 14311a1, with every leaf extracted, kit cells schematic.

| Item | State |
|---|---|
| output_cm_error_40ms | Unmet. At 40 MS/s the output common mode at the read instant is 10.32 mV from vcm at slow and 5.05 mV at slow_cold against the plan's 5 mV (3.35 mV at typical, 4.37 mV at fast); at 25 MS/s it is within 4.32 mV at every corner. What is left is a static CM current error of the core against its replica, of opposite sign at slow and slow_cold, and the tail of the kick at the start of p2 (about -60 mV), which the CM loop recovers with a 4.5 ns time constant. The bias mirror that keeps the energy a conversion flat over the rate range raised it at slow (8.53 mV before). Three attempts are recorded in `doc/failures.md`. |
| residue_40ms_margin | The plan's 20 % margin on the 40 MS/s residue (0.31 mV) is missed at slow, 0.316 mV; the stretch row's 0.39 mV is met at every corner. It follows the output CM at 40 MS/s above (0.279 mV with 8.53 mV before the bias change). |
| mdac LVS | Open for the sign-off command: its compare does not know the kit's isolbox device, which the mdac's four boot-gate cascode wells are. The same layout matches its schematic less those four devices (`signoff/mdac_stand_in.toml`), and the kit's LVS deck finds the four wells. |
| CI time | 781,820 transient time points in all, within the plan's 800,000, and 407,386 in the benches that simulate the whole stage against 250,000. The whole CI took 1999 s (33.3 min) on 8 cores against 30 min. |

No DAC half has both switches on at any corner, at 25 and 40 MS/s, and for levels on and
within 2.5 mV of each threshold found at the corner (stage_edges), where the latest decision
comes 0.25 ns after p2 rises at slow_cold; with decisions up to 2.5 ns after p2 the drivers'
weaker gate stays at least 306 mV from turning on (dac_drivers).
