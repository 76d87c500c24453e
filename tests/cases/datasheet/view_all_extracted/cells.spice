* The cells of bench stage
* ota_core, extracted by the project
* ota_core
.subckt ota_core inp inn
.ends
* mdac, extracted by the project
* mdac
.subckt mdac xp xn
.ends
* comparators, extracted by the project
* comparators
.subckt comparators inp inn
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
