* The cells of a bench
* comparators, extracted by the project
* comparators
.subckt comparators inp inn outh outl
R1 inp xh_dmy 1k
.ends
* ota_core
.subckt ota_core inp inn
R1 inp inn 1k
.ends
