# Crossed corners

The locked corners pair slow transistors with worst-case passives at 1.08 V and fast ones with
best-case passives at 1.32 V and 0 C. The specification's ranges (1.08 to 1.32 V, 0 to 85 C)
and the kit's sections allow other crossings, which CI does not run. Each block's short bench
was run once at each crossing below, outside CI, on the schematic with Cs = Cf = 0.7 pF and the
wire loads: the deck that `signoff sim signoff/stage.toml BENCH --corner typical` wrote, with
its model sections (`cornerMOSlv`, `cornerMOShv`, `cornerRES`, `cornerCAP`, `cornerHBT`,
`cornerDIO`), `.temp` and supply lines changed, run by `ngspice -b` in a run folder. The same
procedure at the slow corner's settings gave the `signoff sim` figures of that corner exactly.
The comparator ran nominal and with the kit's mismatch sections at seeds 1 to 5.

| Crossing | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_1p32_0C | ss | 1.32 V | 0 C | wcs |
| ff_1p08_85C | ff | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 0 C | wcs |
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| sf_low, fs_low | sf, fs | 1.08 V | 0 C | typ |
| sf_high, fs_high | sf, fs | 1.32 V | 85 C | typ |

Worst figure of each bench over the crossings, and where it occurred:

| Bench | Figure | Limit | Worst | At | Result |
|---|---|---|---|---|---|
| switches | ron_bottom_ohm | 1500 | 708.6 | ss_bcs | pass |
| switches | ron_top_ohm, ron_cf_ohm | 300 | 221.9, 195.5 | ss_bcs | pass |
| switches | ron_dacp_ohm | 300 | 287.7 | ss_1p32_0C | pass (4 % margin) |
| switches | ron_dacn_ohm | 300 | 216.7 | ss_bcs | pass |
| switches | boot_vmax_v | 1.65 | 1.561 | ss_1p32_0C | pass |
| ota_gain | gain_db | 76 | 81.34 | ff_1p08_85C | pass |
| ota_gain | gain_end_db | 80 (plan) | 80.28 | ff_1p08_85C | pass (0.3 dB margin) |
| ota_loop | pm_deg | 60, 65 (plan) | 73.65 | ff_1p08_85C | pass |
| ota_loop | boostn_pm_deg, boostp_pm_deg | 60 | 65.14, 71.81 | ff_1p08_85C, ss_1p32_0C | pass |
| ota_loop | boost_cm_pm_deg | 45 | 81.89 | ss_1p32_0C | pass |
| cm_loop | pm_deg | 45, 55 (plan) | 87.39 | ff_wcs | pass |
| select_timing | select_margin_ps | 0 | 87.95 | ff_wcs | pass |
| select_timing | sel_latency_ns | 0.5 (plan) | 0.954 | ss_bcs | fail, as at the locked corners (pending `select_latency`) |
| noise | input_noise_uv | 200 (typical only) | 198.8 | ff_1p08_85C | pass |
| comparator | threshold_error_mv, 6 runs | 50 | 20.75 | ff_1p08_85C | pass |
| comparator | t_resolve_ns | 0.5 (plan) | 0.263 | ss_bcs | pass |

No crossing makes a block stop working or miss a row that it meets at the locked corners. The
thin ones are the DAC switch to vrefp at ss, 1.32 V and 0 C (its body sits at the higher
supply), the gain at the swing ends at ff, 1.08 V and 85 C, and the noise there, 1.2 uV under
the specification's 200 uV, which binds at the typical corner only.
