# Rate record

Made by `signoff sim signoff/stage.toml stage_rates --corner slow,slow_cold,typical,fast -j 1 --out build/runs/rates_all2 (the command of make rates-all, one core)` from the working tree of commit d5e9e95 with the changes committed as 3fb805b, run folder build/runs/rates_all2, recorded 2026-12-21 12:52 UTC. Written by benches/bench_record.py from the run folder; each figure is the one bench stage_rates printed at the condition. The view is signoff's word for the netlists, which reads schematic while any cell is, the kit's standard cells too; the leaves simulated from their extraction are listed below it.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| view | configured | configured | configured | configured |
| extracted leaves | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core |
| time points | 24547 | 22816 | 23376 | 25759 |
| residue_error_mv | 0.0773525 | 0.0846085 | 0.0598878 | 0.0894395 |
| residue_err_m1_mv | 0.0773525 | 0.0846085 | 0.0598878 | 0.0894395 |
| residue_err_0_mv | 0.0342598 | 0.0379681 | 0.0280368 | 0.0386046 |
| residue_err_p1_mv | 0.0702163 | 0.0800865 | 0.0546057 | 0.0821711 |
| cm_error_mv | 1.56383 | 1.32809 | 1.57519 | 2.40819 |
| code_errors | 0 | 0 | 0 | 0 |
| sel_max_high | 1 | 1 | 1 | 1 |
| sel_overlap_ns | 0 | 0 | 0 | 0 |
| sel_latency_ns | 0.484589 | 0.664702 | 0.656245 | 0.389331 |
| power_mw | 0.348902 | 0.289155 | 0.282381 | 0.421351 |
| warmup_conversions | 1 | 1 | 1 | 1 |
| dac_conflict_ns | 0 | 0 | 0 | 0 |
| energy_10ms_pj | 34.8902 | 28.9155 | 28.2381 | 42.1351 |
| energy_25ms_pj | 31.6769 | 26.4875 | 25.9885 | 37.778 |
| energy_40ms_pj | 30.3708 | 25.5176 | 25.0376 | 35.9719 |
| energy_spread_pct | 14.881 | 13.3161 | 12.7828 | 17.1335 |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue error at the end of amplify against the drawn-ratio ideal at 10 MS/s, worst code region, output-referred, the 64-level ramp without the sine | at most 0.39 | 0.08944 | mV | fast | 0.059888 | 0.08944 | met |
| Output common mode at the read instant at 10 MS/s, largest distance from vcm over the scored conversions | at most 5 | 2.4082 | mV | fast | 1.3281 | 2.4082 | met |
| Time with a DAC half's two switches on together, or a DAC switch on in p1, summed over the 10 MS/s ramp and the 16-level ramps at 25 and 40 MS/s | at most 0 | 0 | ns | slow | 0 | 0 | met |
| Energy a conversion from every supply, reference, bias and clock source (the stage power over the ramp divided by fclk) at 10 MS/s on the 64-level ramp and at 25 and 40 MS/s on a 16-level ramp, largest less smallest in % of the smallest | at most 10 | 17.134 | % | fast | 12.783 | 17.134 | missed |
