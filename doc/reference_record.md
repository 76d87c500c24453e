# Record of the stage_reference bench

Made by `make reference-load` from commit 7cd47e7 with uncommitted changes, run folder build/signoff/reference_load, recorded 2026-12-21 13:47 UTC. Written by benches/bench_record.py from the run folder; each figure is the one bench stage_reference printed at the condition. The view is signoff's word for the netlists, which reads schematic while any cell is, the kit's standard cells too; the leaves simulated from their extraction are listed below it.

| Figure | typical_fclk_25000000.0_rref_1m | typical_fclk_25000000.0_rref_25.0 | typical_fclk_25000000.0_rref_50.0 | typical_fclk_25000000.0_rref_70.0 | typical_fclk_25000000.0_rref_100.0 | typical_fclk_25000000.0_rref_200.0 | slow_fclk_25000000.0_rref_1m | slow_fclk_25000000.0_rref_25.0 | slow_fclk_25000000.0_rref_50.0 | slow_fclk_25000000.0_rref_70.0 | slow_fclk_25000000.0_rref_100.0 | slow_fclk_25000000.0_rref_200.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| view | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic | schematic |
| extracted leaves | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core | comparators mdac ota_core |
| time points | 6742 | 6768 | 6746 | 6754 | 6755 | 6747 | 6055 | 6061 | 6065 | 6065 | 6066 | 6072 |
| residue_error_mv | 0.0662035 | 0.0674147 | 0.12608 | 0.221448 | 0.387567 | 0.906461 | 0.0522776 | 0.065228 | 0.155013 | 0.267546 | 0.453643 | 1.01544 |
| residue_err_m1_mv | 0.0662035 | 0.0674147 | 0.113132 | 0.195665 | 0.345352 | 0.765959 | 0.0373641 | 0.0422434 | 0.142361 | 0.238263 | 0.366558 | 0.817799 |
| residue_err_0_mv | 0.0298908 | 0.0298827 | 0.0298643 | 0.0298536 | 0.0298325 | 0.0298943 | 0.0295873 | 0.0295422 | 0.0296164 | 0.0296019 | 0.0295773 | 0.0296771 |
| residue_err_p1_mv | 0.0638728 | 0.0649131 | 0.12608 | 0.221448 | 0.387567 | 0.906461 | 0.0522776 | 0.065228 | 0.155013 | 0.267546 | 0.453643 | 1.01544 |
| power_mw | 0.803997 | 0.803994 | 0.804004 | 0.803997 | 0.803984 | 0.803921 | 0.680989 | 0.681019 | 0.681023 | 0.681015 | 0.681002 | 0.680964 |
| cm_error_mv | 1.50623 | 1.50287 | 1.50871 | 1.51223 | 1.51661 | 1.52443 | 4.34293 | 4.3451 | 4.3497 | 4.35793 | 4.36036 | 4.3775 |
| warmup_conversions | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| code_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sel_latency_ns | 0.539383 | 0.539374 | 0.539371 | 0.539366 | 0.539362 | 0.53953 | 0.757157 | 0.757328 | 0.757514 | 0.757679 | 0.757939 | 0.749196 |
| sel_max_high | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sel_overlap_ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_conflict_ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cs_cf_drawn | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vref_pins_v | 0.4 | 0.399209 | 0.39836 | 0.397615 | 0.396461 | 0.392693 | 0.4 | 0.399286 | 0.398511 | 0.397822 | 0.39675 | 0.393253 |
| vref_pins_mean_v | 0.4 | 0.399081 | 0.398164 | 0.397432 | 0.39634 | 0.392736 | 0.4 | 0.399151 | 0.398302 | 0.397626 | 0.396614 | 0.393275 |
| ref_dc_p_ua | 15.6023 | 15.5707 | 15.5401 | 15.5164 | 15.4806 | 15.3528 | 14.0401 | 14.0144 | 13.9894 | 13.97 | 13.9406 | 13.8346 |
| ref_dc_n_ua | -16.0694 | -16.0383 | -16.0068 | -15.9815 | -15.943 | -15.809 | -14.4938 | -14.4685 | -14.4428 | -14.4222 | -14.3906 | -14.2793 |
| ref_charge_p_m1_min_pc | 0.0437489 | 0.0433876 | 0.04299 | 0.0426208 | 0.0420502 | 0.0403717 | 0.0346588 | 0.0343741 | 0.0340312 | 0.0337098 | 0.0332151 | 0.0316223 |
| ref_charge_p_m1_max_pc | 0.159829 | 0.159392 | 0.158867 | 0.158284 | 0.156683 | 0.154784 | 0.16281 | 0.161912 | 0.162432 | 0.160877 | 0.160094 | 0.157783 |
| ref_charge_p_0_min_pc | 0.21683 | 0.215997 | 0.215183 | 0.21444 | 0.213336 | 0.210378 | 0.228012 | 0.227062 | 0.22631 | 0.225318 | 0.224232 | 0.221503 |
| ref_charge_p_0_max_pc | 0.223335 | 0.222394 | 0.221594 | 0.221183 | 0.219584 | 0.2167 | 0.229116 | 0.227977 | 0.227331 | 0.226671 | 0.225602 | 0.222674 |
| ref_charge_p_p1_min_pc | 0.0436492 | 0.0433318 | 0.042942 | 0.0425306 | 0.0418824 | 0.0398936 | 0.0337328 | 0.0334017 | 0.0330562 | 0.0327291 | 0.0322111 | 0.030595 |
| ref_charge_p_p1_max_pc | 0.159606 | 0.158874 | 0.158361 | 0.157738 | 0.156819 | 0.154001 | 0.160751 | 0.160118 | 0.159757 | 0.159176 | 0.158156 | 0.155854 |
| ref_charge_n_m1_min_pc | -0.101162 | -0.100527 | -0.0997547 | -0.0992452 | -0.0986387 | -0.0966105 | -0.117003 | -0.116406 | -0.116042 | -0.115328 | -0.114607 | -0.112629 |
| ref_charge_n_m1_max_pc | 0.0168514 | 0.017182 | 0.0175158 | 0.017787 | 0.0181923 | 0.0195879 | 0.0118908 | 0.012203 | 0.0125168 | 0.0127681 | 0.0131532 | 0.014422 |
| ref_charge_n_0_min_pc | -0.166044 | -0.165126 | -0.164554 | -0.164438 | -0.162815 | -0.160204 | -0.18771 | -0.186969 | -0.186227 | -0.185412 | -0.184565 | -0.182021 |
| ref_charge_n_0_max_pc | -0.157699 | -0.156972 | -0.156223 | -0.155578 | -0.154639 | -0.152128 | -0.18405 | -0.183255 | -0.182526 | -0.181869 | -0.180855 | -0.179146 |
| ref_charge_n_p1_min_pc | -0.10206 | -0.101344 | -0.100728 | -0.100216 | -0.0994834 | -0.0972234 | -0.117725 | -0.117182 | -0.116577 | -0.116074 | -0.115324 | -0.113464 |
| ref_charge_n_p1_max_pc | 0.01613 | 0.0164658 | 0.0167873 | 0.0170689 | 0.0175044 | 0.0191238 | 0.0115252 | 0.0118649 | 0.0121836 | 0.0124454 | 0.0128525 | 0.0141861 |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue error against the reference at the pins (their difference at the read instants, averaged), each reference through 70 ohm with 100 pF to ground at the pins (the largest source resistance run that met the row at typical and slow), worst code region, output-referred, a 32-level ramp without the sine | at most 0.39 | 1.0154 | mV | slow fclk=25000000.0 rref=200.0 | 0.052278 | 1.0154 | missed on the schematic |
