* boot_gate with its cascode's isolated well
.subckt boot_gate s g ck ckb vddd vss
XM8  g vddd gc gc sg13_lv_nmos w=6u l=0.13u
.ends boot_gate
