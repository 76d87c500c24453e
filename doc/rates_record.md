# Record of the stage_rates bench

Made by `make rates-all` from commit 7cd47e7 with uncommitted changes, run folder build/signoff/rates_all, recorded 2026-12-21 13:47 UTC. Written by benches/bench_record.py from the run folder; each figure is the one bench stage_rates printed at the condition. The view is signoff's word for the netlists, which reads schematic while any cell is, the kit's standard cells too; the leaves simulated from their extraction are listed below it.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| view | configured | configured | configured | configured |
| extracted leaves | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core |
| time points | 24247 | 22284 | 22525 | 25504 |
| residue_error_mv | 0.0808043 | 0.0875266 | 0.0625566 | 0.0882617 |
| residue_err_m1_mv | 0.0808043 | 0.0875266 | 0.0625566 | 0.0882617 |
| residue_err_0_mv | 0.0352735 | 0.0380932 | 0.0285024 | 0.038234 |
| residue_err_p1_mv | 0.0753424 | 0.0833451 | 0.0577723 | 0.0807068 |
| cm_error_mv | 1.66868 | 1.43926 | 1.12958 | 2.60196 |
| code_errors | 0 | 0 | 0 | 0 |
| sel_max_high | 1 | 1 | 1 | 1 |
| sel_overlap_ns | 0 | 0 | 0 | 0 |
| sel_latency_ns | 0.54038 | 0.871403 | 0.742971 | 0.428187 |
| power_mw | 0.3358 | 0.283947 | 0.279749 | 0.396814 |
| warmup_conversions | 1 | 1 | 1 | 1 |
| dac_conflict_ns | 0 | 0 | 0 | 0 |
| energy_10ms_pj | 33.58 | 28.3947 | 27.9749 | 39.6814 |
| energy_25ms_pj | 32.1613 | 27.2395 | 27.1072 | 37.7151 |
| energy_40ms_pj | 31.7756 | 26.9271 | 26.9169 | 37.0938 |
| energy_spread_pct | 5.67875 | 5.45062 | 3.93068 | 6.97586 |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue error at the end of amplify against the drawn-ratio ideal at 10 MS/s, worst code region, output-referred, the 64-level ramp without the sine | at most 0.39 | 0.088262 | mV | fast | 0.062557 | 0.088262 | met |
| Output common mode at the read instant at 10 MS/s, largest distance from vcm over the scored conversions | at most 5 | 2.602 | mV | fast | 1.1296 | 2.602 | met |
| Time with a DAC half's two switches on together, or a DAC switch on in p1, summed over the 10 MS/s ramp and the 16-level ramps at 25 and 40 MS/s | at most 0 | 0 | ns | typical | 0 | 0 | met |
| Energy a conversion from every supply, reference, bias and clock source (the stage power over the ramp divided by fclk) at 10 MS/s on the 64-level ramp and at 25 and 40 MS/s on a 16-level ramp, largest less smallest in % of the smallest | at most 10 | 6.9759 | % | fast | 3.9307 | 6.9759 | met |
