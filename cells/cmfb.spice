* cmfb: switched-capacitor common-mode feedback with direct refresh
* In p1 the sense caps are charged to vcm - vbn (outputs reset to vcm, cmo on vbn, the sinks'
* balance), so every conversion starts at balance whatever the charge before. The error left at
* the read instant is the core's CM current error divided by gm(cmi) times the cap divider.
.subckt cmfb outp outn cmo vbn p1 vdda vss
* sense caps: 150 fF each (9.95 um square cap_cmim: 1.5 fF/um2 area + 0.04 fF/um edge); 2 x 150 fF
* against ~1 pF of controlled sink gate sets k; larger caps would load the outputs (C_L)
XCcp cmo outp cap_cmim w=9.95u l=9.95u
XCcn cmo outn cap_cmim w=9.95u l=9.95u

* refresh
* The p1 start moves the outputs by up to 90 mV and cmo with them, and the 40 MS/s p1 leaves
* about 5 ns after that to settle the ~1.3 pF control node. 3u/0.13u (1.2 kohm with vbn at
* 0.36 V, slow_cold) leaves 0.3 mV on cmo at the end of p1 where 0.5u left 3 mV, which the
* sense caps turned into 15 mV of output CM.
XMr cmo p1 vbn vss sg13_lv_nmos w=3u l=0.13u
* The switch's charge at p1 fall would move the output CM by q/(2 Cc), 5 mV at this width, so a
* dummy on cmo takes it back from the inverted clock. Its width centres what is left: the core's
* static CM current error puts the read-instant CM at about +2.8 mV at slow and -5.1 mV at
* slow_cold (25 MS/s, 2u), and each 0.5u moves every corner by about -1.6 mV, so 1.6u.
XMd cmo p1b cmo vss sg13_lv_nmos w=1.6u l=0.13u
* The dummy's clock is made here, not taken from the stage's p1bi, so that its edge follows
* the refresh switch's own p1 through one small inverter and the core needs no second clock pin.
XMip p1b p1 vdda vdda sg13_lv_pmos w=1u l=0.13u
XMin p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends cmfb
