# Reference load record

Made by `signoff sim signoff/stage.toml stage_reference --corner typical,slow --at rref=1m,25,50,70,100,200 -j 2 --out build/runs/reference_load3 (the command of make reference-load)` from the working tree of commit d5e9e95 with the changes committed as 3fb805b, run folder build/runs/reference_load3, recorded 2026-12-21 12:52 UTC. Written by benches/bench_record.py from the run folder; each figure is the one bench stage_reference printed at the condition. The view is signoff's word for the netlists, which reads schematic while any cell is, the kit's standard cells too; the leaves simulated from their extraction are listed below it.

| Figure | typical_fclk_25000000.0_rref_1m | typical_fclk_25000000.0_rref_25.0 | typical_fclk_25000000.0_rref_50.0 | typical_fclk_25000000.0_rref_70.0 | typical_fclk_25000000.0_rref_100.0 | typical_fclk_25000000.0_rref_200.0 | slow_fclk_25000000.0_rref_1m | slow_fclk_25000000.0_rref_25.0 | slow_fclk_25000000.0_rref_50.0 | slow_fclk_25000000.0_rref_70.0 | slow_fclk_25000000.0_rref_100.0 | slow_fclk_25000000.0_rref_200.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| view | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic |
| extracted leaves | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core |
| time points | 6846 | 6825 | 6824 | 6820 | 6820 | 6831 | 6237 | 6222 | 6225 | 6229 | 6239 | 6241 |
| residue_error_mv | 0.0623437 | 0.063577 | 0.12245 | 0.217644 | 0.383695 | 0.903844 | 0.0520563 | 0.0657562 | 0.15569 | 0.26758 | 0.452727 | 1.01477 |
| residue_err_m1_mv | 0.0623437 | 0.063577 | 0.112298 | 0.191087 | 0.341375 | 0.761148 | 0.0362662 | 0.0413838 | 0.145752 | 0.244356 | 0.362918 | 0.814277 |
| residue_err_0_mv | 0.0302518 | 0.0302481 | 0.0302557 | 0.0302697 | 0.0302912 | 0.0303318 | 0.0295255 | 0.0294404 | 0.0294826 | 0.0295701 | 0.0295467 | 0.0296038 |
| residue_err_p1_mv | 0.0614931 | 0.0623446 | 0.12245 | 0.217644 | 0.383695 | 0.903844 | 0.0520563 | 0.0657562 | 0.15569 | 0.26758 | 0.452727 | 1.01477 |
| power_mw | 0.791891 | 0.791885 | 0.791898 | 0.791893 | 0.791877 | 0.791814 | 0.662184 | 0.662199 | 0.662212 | 0.662206 | 0.662194 | 0.662147 |
| cm_error_mv | 1.30604 | 1.30246 | 1.30701 | 1.30973 | 1.31313 | 1.32459 | 3.792 | 3.79365 | 3.79736 | 3.80247 | 3.80771 | 3.82287 |
| warmup_conversions | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| code_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sel_latency_ns | 0.484006 | 0.482805 | 0.48058 | 0.480235 | 0.48012 | 0.481505 | 0.662681 | 0.662671 | 0.662668 | 0.658145 | 0.661197 | 0.657296 |
| sel_max_high | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sel_overlap_ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_conflict_ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cs_cf_drawn | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vref_pins_v | 0.4 | 0.399208 | 0.398359 | 0.397614 | 0.396459 | 0.392688 | 0.4 | 0.399285 | 0.398509 | 0.397819 | 0.396747 | 0.393245 |
| vref_pins_mean_v | 0.4 | 0.39908 | 0.398161 | 0.397428 | 0.396334 | 0.392725 | 0.4 | 0.39915 | 0.398299 | 0.397622 | 0.396609 | 0.393263 |
| ref_dc_p_ua | 15.6258 | 15.5942 | 15.5637 | 15.5401 | 15.5042 | 15.3762 | 14.0781 | 14.0525 | 14.0276 | 14.0083 | 13.9789 | 13.8728 |
| ref_dc_n_ua | -16.0896 | -16.0583 | -16.0267 | -16.0013 | -15.9626 | -15.828 | -14.5293 | -14.5038 | -14.478 | -14.4572 | -14.4254 | -14.3137 |
| ref_charge_p_m1_min_pc | 0.0471579 | 0.0467456 | 0.0462993 | 0.0461136 | 0.0451034 | 0.0438015 | 0.0370727 | 0.0368183 | 0.0364385 | 0.0361259 | 0.0355933 | 0.0339274 |
| ref_charge_p_m1_max_pc | 0.163298 | 0.16269 | 0.161879 | 0.161194 | 0.160185 | 0.157788 | 0.166097 | 0.165999 | 0.164919 | 0.164329 | 0.163078 | 0.16103 |
| ref_charge_p_0_min_pc | 0.220449 | 0.219605 | 0.218795 | 0.217851 | 0.216912 | 0.213946 | 0.231017 | 0.230156 | 0.229354 | 0.228619 | 0.227525 | 0.224457 |
| ref_charge_p_0_max_pc | 0.227209 | 0.22623 | 0.225416 | 0.224502 | 0.223535 | 0.220319 | 0.23265 | 0.231924 | 0.230898 | 0.230003 | 0.229043 | 0.22621 |
| ref_charge_p_p1_min_pc | 0.0471764 | 0.046729 | 0.046298 | 0.0459045 | 0.0452223 | 0.043353 | 0.0359876 | 0.0356468 | 0.0354904 | 0.0351716 | 0.0346628 | 0.0330364 |
| ref_charge_p_p1_max_pc | 0.163411 | 0.162833 | 0.161838 | 0.161194 | 0.160234 | 0.157693 | 0.164469 | 0.163897 | 0.163236 | 0.162394 | 0.161525 | 0.159126 |
| ref_charge_n_m1_min_pc | -0.0985877 | -0.0980252 | -0.0974596 | -0.0967934 | -0.0962548 | -0.0942126 | -0.113801 | -0.113384 | -0.112705 | -0.112124 | -0.111286 | -0.10939 |
| ref_charge_n_m1_max_pc | 0.0208842 | 0.0212058 | 0.0216236 | 0.0219689 | 0.0224189 | 0.0236376 | 0.0160198 | 0.0163007 | 0.0166135 | 0.0168662 | 0.01725 | 0.0185371 |
| ref_charge_n_0_min_pc | -0.165308 | -0.164082 | -0.163304 | -0.162644 | -0.161663 | -0.158956 | -0.185011 | -0.184136 | -0.183324 | -0.182787 | -0.181806 | -0.179172 |
| ref_charge_n_0_max_pc | -0.15627 | -0.15554 | -0.154779 | -0.15412 | -0.153176 | -0.15064 | -0.181825 | -0.180975 | -0.179861 | -0.179666 | -0.178711 | -0.176074 |
| ref_charge_n_p1_min_pc | -0.0994881 | -0.0989552 | -0.098457 | -0.0979323 | -0.0971786 | -0.0950837 | -0.114518 | -0.113963 | -0.113353 | -0.112766 | -0.11203 | -0.110096 |
| ref_charge_n_p1_max_pc | 0.0204245 | 0.0208236 | 0.021177 | 0.021467 | 0.0218773 | 0.0232761 | 0.0154031 | 0.0157297 | 0.0160953 | 0.0163658 | 0.0167889 | 0.0181987 |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue error against the reference at the pins (their difference at the read instants, averaged), each reference through 50 ohm with 100 pF to ground at the pins, worst code region, output-referred, a 32-level ramp without the sine | at most 0.39 | 1.0148 | mV | slow fclk=25000000.0 rref=200.0 | 0.052056 | 1.0148 | missed on the schematic |
