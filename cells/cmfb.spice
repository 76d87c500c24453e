* cmfb: switched-capacitor common-mode feedback of the main OTA.
* Sense caps Cc (2 x 150 fF) hold the output CM on the control node cmo. In p1 the switches
* block resets both outputs to vcm, and the p1 switch here puts cmo on vbn, the sinks' balance
* voltage from the replica in ota_main: the sense caps are refreshed to (vcm - vbn) in one
* phase, so every conversion starts with the output CM at vcm and the control at its balance,
* whatever the charge before (R8: one conversion from zero charge). In p2 the outputs move and
* the caps carry their CM to cmo: output CM up -> cmo up -> the controlled sinks pull harder ->
* CM down. cmo drives ota_main's cmi (one third of the sinks) through the cmo/cmi break pair
* (R6). The CM error left at the read instant is a CM current error of the core (the gap
* between vbn and the true balance, the switch's charge injection) divided by gm(cmi) k,
* k = 2Cc/(2Cc + Cg(cmi)) ~ 0.23 (R10): 4.5 mV at typical, 8.3 mV at slow (README).
*
* Ports (in order):
*   outp outn   OTA outputs (sensed)
*   cmo         control output (to ota_main cmi through the R6 break pair)
*   vbn         sink bias reference from ota_main (the control node's value at balance)
*   p1          sample phase (vddd levels): refresh
*   vss
.subckt cmfb outp outn cmo vbn p1 vss
* sense caps: 150 fF each (9.95 um square cap_cmim: 1.5 fF/um2 area + 0.04 fF/um edge); 2 x 150 fF
* against ~1 pF of controlled sink gate sets k; larger caps would load the outputs (C_L)
XCcp cmo outp cap_cmim w=9.95u l=9.95u
XCcn cmo outn cap_cmim w=9.95u l=9.95u
* refresh switch: vbn ~0.28 V, so one NMOS with ~0.9 V of drive; smallest width that settles
* the ~1.3 pF control node within p1 (Ron ~2 kohm, tau ~3 ns, 19 ns phase) for the least
* charge injection (divided by k at the output CM)
XMr cmo p1 vbn vss sg13_lv_nmos w=0.5u l=0.13u
.ends cmfb
