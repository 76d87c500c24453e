ngspice -b run.sp
