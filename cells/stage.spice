* stage: 1.5-bit flip-around MDAC first stage on IHP SG13G2
.include cells/ota_core.spice
.include cells/mdac.spice
.include cells/comparators.spice
.include cells/dac_drivers.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt stage vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 pd rstb d1 d0 vdda vddd vss

* OTA core
* xp feeds inn and xn feeds inp, so outp is the p half's output.
* loop breaks joined: cmo/cmi on cmc, booster outputs to the cascode gates on bn_* and bp_*
Xota xn xp voutp voutn ibias p1i pdh vcmi cmc cmc bn_p bn_n bn_p bn_n
+ bp_p bp_n bp_p bp_n vdda vss ota_core

* capacitor array and switches
Xmdac vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1i p1bi p1ei p2i p2bi
+ rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss mdac

* comparators, strobed just after the sampling instant
Xcmp vinp vinn vrefp vrefn clk pdh outh outl vdda vss comparators

* power-down register
* pd sets it at once and p1's rise clears it, so the stage leaves power-down only at the start
* of p1. p2 is held low from the register; p1, p1e and the bias are held (pdh) only once p2bi
* reads p2 low, so with the clocks stopped in p2 the amplify phase ends before the reset.
* The register's clock is enabled (pden) once pd is low while p1 is low, so it never starts
* inside p1, and it stands still through power-down: its clock buffers drew 0.4 uA from vddd.
* rstb low with pd low clears it, so the stage powers up out of power-down (a flop with reset
* alone could power up in it and hold the bias off for the first conversion).
Xi_pd   pdb   pd   vddd vss sg13g2_inv_1
Xo_pd   pdrb  rstb pd   vddd vss sg13g2_or2_1
Xs_pd   pdx   p1   pd   vddd vss sg13g2_nor2_1
Xr_pd1  pden  pd   pdenb vddd vss sg13g2_nor2_1
Xr_pd2  pdenb pdx  pden vddd vss sg13g2_nor2_1
Xc_pd   pdck  p1   pden vddd vss sg13g2_and2_1
Xf_pd   pdq   pdqb pdck pd pdrb vss vss pdb vddd vss sg13g2_sdfbbp_1
Xa_pd   pdh   pdq  p2bi vddd vss sg13g2_and2_1

* clock buffers on vddd
* Each phase buffer's first stage is a 2-input gate that holds it in power-down: a nor2_2 on the
* p1 side (held high), a nand2_2 on the p2 side (held low). At slow_cold this moves the strobe by
* 0.07 ns and p2i's rise by 0.09 ns, so the select's break-before-make margin grows. A mux2_2
* ahead of each buffer moved every edge alike but put 0.17 ns on p2's rise and the select
* latency over its 0.5 ns.
* p1i drives the bootstrap clocks, the output reset and the CMFB refresh: ~0.1 pF
Xg_p1   p1g   p1   pdh  vddd vss sg13g2_nor2_2
Xb_p1   p1i   p1g  vddd vss sg13g2_inv_8   ; two stages, like p1ei, so the sampling gap holds
* bootstrap discharge and cap-bottom gates, 66 fF of mdac wiring: one stage, as the inv_4 was
Xg_p1b1 p1bi  p1   pdh  vddd vss sg13g2_nor2_2
Xg_p1b2 p1bi  p1   pdh  vddd vss sg13g2_nor2_2
Xg_p1e  p1eg  p1e  pdh  vddd vss sg13g2_nor2_2
Xb_p1e  p1ei  p1eg vddd vss sg13g2_inv_4   ; top-plate NMOS (2 x 8 um) and 56 fF of mdac wiring
* comparator strobe from the buffered p1e: it rises after the top plates have opened, so the
* comparators' kickback into the 50 ohm input lands after the sampling instant
Xi_clk  clk   p1ei vddd vss sg13g2_inv_4
* The mdac's extraction puts 74 fF of wiring on p2 and 60 fF on p2b, 26 fF of it between the
* two, so both are driven at twice the first cut's strength.
Xg_p2   p2g   p2   pdqb vddd vss sg13g2_nand2_2
Xb_p2   p2i   p2g  vddd vss sg13g2_inv_8   ; bootstrap control and the logic's enable
Xg_p2b1 p2bi  p2   pdqb vddd vss sg13g2_nand2_2
Xg_p2b2 p2bi  p2   pdqb vddd vss sg13g2_nand2_2
* The DAC switches open on p2dac, two cells after the p2 pin falls. Through p2i and the
* co-simulated select they opened about 0.7 ns later at slow, after p1i had risen.
Xg_p2d  p2dg  p2   pdqb vddd vss sg13g2_nand2_2
Xb_p2dac p2dac p2dg vddd vss sg13g2_inv_8  ; eleven nand2_2 inputs (~50 fF) and 60 um of wire

* decision logic (rtl/stage_logic.sv through d_cosim)
* The comparators hold their decisions through p2, so the decode has settled when p2i rises and
* the select follows p2i through the last AND alone. The co-simulation's output delay is that AND
* at the slow corner (and2_1, 0.13 ns in the kit's slow Liberty), and also keeps ngspice from
* stepping back past an Icarus event. The code latch adds its D-to-Q delay and xor2_1 (0.36 ns
* in all, at 1 fF in the slow Liberty).
Abr_in [rstb pdq p2i outh outl] [lrstb lpd lp2 lh ll] stage_br_in
.model stage_br_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
Alogic [lrstb lpd lp2 lh ll] [lsp lsz lsn ld1 ld0] stage_logic_cosim
.model stage_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stage_logic.vvp"]
+ delay=0.13n
Ad_d1 ld1 dd1 stage_dcode
Ad_d0 ld0 dd0 stage_dcode
.model stage_dcode d_buffer rise_delay=0.36n fall_delay=0.36n
Abr_out [lsp lsz lsn dd1 dd0] [sp sz sn d1 d0] stage_br_out
.model stage_br_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=20p t_fall=20p

* DAC gate drivers (kit cells, break before make)
Xdrv sp sz sn p2dac rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vddd vss dac_drivers

* wire loads between the leaves
* Routing capacitance of the nets between the drawn leaves and the kit cells, as plain
* capacitors to vss (a parasitic, so no kit device); the leaves' own nets get theirs from their
* extractions. Lengths come from the floorplan: the comparators (56 x 81 um) and the kit-cell
* strip side by side above the mdac (227 x 130 um, clocks, DAC gates and levels on its top edge
* near x = -89 .. -62 um for the p side and +77 .. +89 um for the n side, outputs and vcmi on its
* bottom edge), and the OTA core (89 x 195 um) centred below it, its pins on Metal3 trunks near
* its axis. Metal2/Metal3 at 0.4 um carry about 0.14 fF/um with neighbours (the kit's technology
* LEF: 12 to 18 aF/um2 plus 45 aF/um per edge, half again for neighbours), TopMetal1 at 1.64 um
* 0.11 fF/um.
Cw_xp    xp     vss 4f     ; 30 um TopMetal1 and a via stack to the core's gate trunk, crossing xn once
Cw_xn    xn     vss 4f
Cw_voutp voutp  vss 31f    ; 100 um Metal3 from the core's output trunk to the mdac's pin + 120 um to the next stage
Cw_voutn voutn  vss 31f
Cw_vinp  vinp   vss 20f    ; 140 um Metal3 from the pin to the mdac's pin and the comparators' input
Cw_vinn  vinn   vss 20f
Cw_vrefp vrefp  vss 17f    ; 100 um of 2 um Metal3 (0.17 fF/um) to the mdac and the ladder
Cw_vrefn vrefn  vss 17f
Cw_vcm   vcm    vss 6f     ; 40 um to the mdac
Cw_vcmi  vcmi   vss 13f    ; 95 um from the core's trunk to the mdac's bottom edge
Cw_ibias ibias  vss 7f     ; 50 um from the pin to the core
Cw_p1i   p1i    vss 55f    ; 60 um to the mdac + 330 um past the mdac to the core's CMFB switch
Cw_p1bi  p1bi   vss 8.5f   ; 60 um from the clock buffers to the mdac
Cw_p1ei  p1ei   vss 8.5f   ; 60 um to the mdac and the strobe inverter
Cw_clk   clk    vss 6f     ; 40 um to both comparators
Cw_p2i   p2i    vss 8.5f   ; 60 um to the mdac and the logic
Cw_p2bi  p2bi   vss 8.5f
Cw_rstb  rstb   vss 7f     ; 50 um from the pin to the logic strip
Cw_pd    pd     vss 7f     ; 50 um from the pin to the kit-cell strip
Cw_pdq   pdq    vss 6f     ; the hold gate and the logic, within the strip
Cw_pdqb  pdqb   vss 6f     ; four nand2_2 inputs, within the strip
Cw_pdh   pdh    vss 60f    ; four nor2_2 inputs, 390 um to the core's pin beside p1, 40 um to the comparators
Cw_p2dac p2dac  vss 8.5f   ; 60 um from the clock buffers to the driver strip
Cw_sp    sp     vss 3f     ; selects: 20 um in the logic strip
Cw_sz    sz     vss 3f
Cw_sn    sn     vss 3f
Cw_rphap rph_ap vss 7f     ; DAC gates: 50 um from the driver strip to the mdac, p and n lengths matched
Cw_rphbp rph_bp vss 7f
Cw_rphan rph_an vss 7f
Cw_rphbn rph_bn vss 7f
Cw_rnhap rnh_ap vss 7f
Cw_rnhbp rnh_bp vss 7f
Cw_rnhan rnh_an vss 7f
Cw_rnhbn rnh_bn vss 7f
Cw_outh  outh   vss 8f     ; 60 um of Metal4 over the comparators to the logic strip at their right edge
Cw_outl  outl   vss 3f     ; 20 um from their right edge
Cw_d1    d1     vss 14f    ; 100 um to the correction logic
Cw_d0    d0     vss 14f
.ends stage
