* netlists
* mdac, extracted by the project
.subckt mdac a b
.ends
