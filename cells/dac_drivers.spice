* dac_drivers: the eight DAC switch gates from the one-hot select, kit cells on vddd
.subckt dac_drivers sp sz sn p2dac rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vddd vss
* PMOS to vrefp (36 um, ~70 fF gate) is on when rph_h is low; NMOS to vrefn (14 um, ~25 fF)
* is on when rnh_h is high. The select turns a switch on; p2dac turns it off, in the last
* cell of each gate.
* Each half's pair is interlocked: its PMOS gate falls only once an inverter reads its NMOS gate
* low, and its NMOS gate rises only once an inverter reads its PMOS gate high. A decision that
* resolves after p2 rises moves the select while the DAC is applied, and without the interlock
* one half had both switches on for up to 0.225 ns at slow.
* PMOS gates: enable (select and partner off) in two cells, then a nand2 with p2dac, two
* nand2_2 in parallel (4.5 um pull-down like an inv_4)
Xe_ap    ez_ap  sp sz nlo_ap vddd vss sg13g2_o21ai_1  ; p side, half a to vrefp: sp or sz
Xn_ap    en_ap  ez_ap         vddd vss sg13g2_inv_2   ; four nand2_2 inputs (~18 fF)
Xg_rph_ap1 rph_ap p2dac en_ap vddd vss sg13g2_nand2_2
Xg_rph_ap2 rph_ap p2dac en_ap vddd vss sg13g2_nand2_2
Xe_bp    en_bp  sp nlo_bp     vddd vss sg13g2_and2_2  ; p side, half b to vrefp: sp
Xg_rph_bp1 rph_bp p2dac en_bp vddd vss sg13g2_nand2_2
Xg_rph_bp2 rph_bp p2dac en_bp vddd vss sg13g2_nand2_2
Xe_an    ez_an  sn sz nlo_an vddd vss sg13g2_o21ai_1  ; n side, half a to vrefp: sn or sz
Xn_an    en_an  ez_an         vddd vss sg13g2_inv_2
Xg_rph_an1 rph_an p2dac en_an vddd vss sg13g2_nand2_2
Xg_rph_an2 rph_an p2dac en_an vddd vss sg13g2_nand2_2
Xe_bn    en_bn  sn nlo_bn     vddd vss sg13g2_and2_2  ; n side, half b to vrefp: sn
Xg_rph_bn1 rph_bn p2dac en_bn vddd vss sg13g2_nand2_2
Xg_rph_bn2 rph_bn p2dac en_bn vddd vss sg13g2_nand2_2
* NMOS gates: each select gated by p2dac (gp, gz, gn low while it is high in p2), then one cell
* that also waits for its half's PMOS gate to read high
Xe_p     gp     p2dac sp     vddd vss sg13g2_nand2_2  ; a nor2_2 and an a21oi_2 input each
Xe_z     gz     p2dac sz     vddd vss sg13g2_nand2_2
Xe_n     gn     p2dac sn     vddd vss sg13g2_nand2_2
Xg_rnh_ap rnh_ap gn phi_ap       vddd vss sg13g2_nor2_2   ; p side, half a to vrefn: sn
Xg_rnh_bp rnh_bp gz gn phi_bp    vddd vss sg13g2_a21oi_2  ; p side, half b to vrefn: sz or sn
Xg_rnh_an rnh_an gp phi_an       vddd vss sg13g2_nor2_2   ; n side, half a to vrefn: sp
Xg_rnh_bn rnh_bn gz gp phi_bn    vddd vss sg13g2_a21oi_2  ; n side, half b to vrefn: sz or sp
* interlock senses, at the driver end of each gate line (phi high while the PMOS may be on,
* nlo high while the NMOS is off)
Xs_pap phi_ap rph_ap vddd vss sg13g2_inv_1
Xs_pbp phi_bp rph_bp vddd vss sg13g2_inv_1
Xs_pan phi_an rph_an vddd vss sg13g2_inv_1
Xs_pbn phi_bn rph_bn vddd vss sg13g2_inv_1
Xs_nap nlo_ap rnh_ap vddd vss sg13g2_inv_1
Xs_nbp nlo_bp rnh_bp vddd vss sg13g2_inv_1
Xs_nan nlo_an rnh_an vddd vss sg13g2_inv_1
Xs_nbn nlo_bn rnh_bn vddd vss sg13g2_inv_1

* wire loads inside the driver strip
Cw_ezap  ez_ap  vss 1.5f   ; 10 um between neighbouring cells
Cw_ezan  ez_an  vss 1.5f
Cw_enap  en_ap  vss 1.5f
Cw_enbp  en_bp  vss 1.5f
Cw_enan  en_an  vss 1.5f
Cw_enbn  en_bn  vss 1.5f
Cw_phap  phi_ap vss 1.5f
Cw_phbp  phi_bp vss 1.5f
Cw_phan  phi_an vss 1.5f
Cw_phbn  phi_bn vss 1.5f
Cw_nlap  nlo_ap vss 1.5f
Cw_nlbp  nlo_bp vss 1.5f
Cw_nlan  nlo_an vss 1.5f
Cw_nlbn  nlo_bn vss 1.5f
Cw_gp    gp     vss 3f     ; gated selects: 20 um
Cw_gz    gz     vss 3f
Cw_gn    gn     vss 3f
.ends dac_drivers
