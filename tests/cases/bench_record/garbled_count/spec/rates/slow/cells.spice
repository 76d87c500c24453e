* netlists
* mdac, extracted by the project
.subckt mdac a b
.ends
* ota_core, extracted by the project
.subckt ota_core a b
.ends
