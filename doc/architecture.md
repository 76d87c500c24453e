# Architecture: 1.5-bit MDAC first stage, IHP SG13G2, 1.2 V

The plan of record, as revised at the review of the first cut, with the project's record of
ports (section 7) and every change made to it, with its reason (section 8). Numbers in
sections 1 to 6 are budgets, not results; where section 8 changes one, section 8 holds.

## 1. The design

A fully differential, flip-around 1.5-bit MDAC (Cs = Cf = 0.6 pF a side as 0.3 pF cap_cmim
units, Cs split in two halves, gain 2, bottom-plate sampling) around a gain-boosted folded-cascode
OTA with a PMOS input pair and a switched-capacitor CMFB. Two StrongARM comparators on an rppd
ladder decide at +-Vref/4. A SystemVerilog decision latch drives the three-level DAC select
through kit cells, and a second SystemVerilog block corrects the redundant codes of the whole
converter.

```
 vinp/vinn ──┬──[switches: bootstrapped p1 bottom-plate switches]──Cs a/b, Cf──┬── xp/xn ──[ota_core]──┬── voutp/voutn
  (50 ohm)   │   p2·sel: each Cs half to vrefp or vrefn                        │  p1e: top plates      │  (next stage:
             │   p2: Cf to the output (bootstrapped NMOS); p1: output reset    │  to vcmi              │   0.6 pF a side)
             └──[comparators: +-Vref/4, strobe after p1e falls]──> stage_logic.sv (d_cosim, reset rstb)
                                          ──> sp/sz/sn gated by p2d ──[kit gates]──> DAC switches; d1, d0
 ota_core = ota_main (+ all bias from ibias, vcmi) + boost_n + boost_p + cmfb      (the drawn core)
 pipeline (model): stage model x 8 + 2-bit flash ──> correction.sv ──> 10-bit code
```

## 2. Interface of `stage` (`cells/stage.spice`)

| Port | Dir | Level | Notes |
|---|---|---|---|
| vinp, vinn | in | vcm +- 0.2 V | bench: each side from 50 ohm |
| voutp, voutn | out | vcm +- 0.2 V | residue; load is the next stage's half-size sampling network |
| vrefp, vrefn | in | 0.75 V, 0.35 V | Vref = 0.4 V differential |
| vcm | in | 0.55 V | output reset level |
| ibias | in | 10 uA·fclk/25 MHz | the only bias input, so power and speed scale with the rate |
| p1, p1e, p2 | in | 0/vddd, 100 ps edges | non-overlapping; p1e falls 0.3 ns before p1 |
| pd | in | 0/vddd | power-down, high: every static current off, selects off, code 0 (section 8, change 18) |
| rstb | in | 0/vddd | active-low reset of the decision logic; the selects are off and the code is 0 while it is low |
| d1, d0 | out | 0/vddd | code D: 10 = +1, 01 = 0, 00 = -1, valid from p2 for one period |
| vdda, vddd, vss | supply | 1.08 to 1.32 V | vddd feeds the logic, kit drivers and clock buffers |

Clock plan from one deck parameter `fclk` (T = 1/fclk): p1 high 0.25 ns to T/2 - 0.25 ns, p1e
falls 0.3 ns earlier (the sampling instant), p2 high T/2 + 0.25 ns to T - 0.25 ns. The residue is
read 0.3 ns before p2 falls, the instant the next stage samples it.

## 3. Blocks, one leaf a file in `cells/`

| Leaf | Contents | Budget (every corner unless said) |
|---|---|---|
| `switches` | bootstrapped p1 bottom-plate switches (R11), p1e top-plate NMOS to vcmi, bootstrapped p2 Cf-to-output NMOS, DAC switches (PMOS to vrefp, NMOS to vrefn), p1 output reset | stage SFDR >= 66 dB with a near-Nyquist sine; gate-source, gate-drain, drain-source and junctions within 1.65 V, gate-to-bulk above it only while the channel is on (R17) |
| `ota_main` | input pair, folded cascode, CM-control sinks, whole bias from ibias | G >= 80 dB at both swing ends |
| `boost_n`, `boost_p` | fully differential folded-cascode boosters with their own CM control | differential loop PM >= 60 deg, CM loop PM >= 45 deg (R13) |
| `cmfb` | switched-capacitor CMFB with direct refresh in p1 | CM loop PM >= 55 deg in p1 and p2; output CM within 5 mV at the read instant |
| `comparators` | two StrongARM latches, rppd ladder with decoupled taps | threshold within 50 mV under mismatch; 10 mV resolved within 0.5 ns at slow_cold |

`cells/ota_core.spice` (ota_main, boost_n, boost_p, cmfb) is the block that gets drawn. Its loop
breaks (cmo/cmi, bno/cgn, bpo/cgp) stay pin pairs, labelled in the layout and joined in
`cells/stage.spice` (R6). Once drawn, `ota_core` is the listed leaf in place of its four parts.
`cells/stage.spice` holds the capacitors, switches, comparators, kit clock buffers and DAC
drivers, the d_cosim instance of the logic, and the estimated wire loads of every net that stays
schematic (R15).

Logic in `rtl/`: `stage_logic.sv` latches both decisions, decodes the one-hot select gated by
p2d and the code d1, d0, and clears to code 0 with every select off under rstb or pd (the
registered power-down, change 18). `correction.sv`
aligns the codes of eight 1.5-bit stages and a 2-bit flash with registers on the conversion
clock and adds them with the one-bit overlap into the 10-bit output. Both are synthesisable, go
through the kit's stock OpenROAD flow by one short script, and are checked by one self-checking
bench around the stage model, with a reset test that fails on any unknown output.

## 4. Budgets

Voltage plan at slow_cold (1.08 V): output 0.35 to 0.75 V per side. Minimum-length LV devices
have |Vth| near 0.55 V at 0 C, so a transmission gate at mid-rail has almost no overdrive. Its
on-resistance then follows the signal, and a moving input is sampled with a signal-dependent
delay (R11). Every switch that carries the signal in track mode has a bootstrapped gate.

| Residue error at the output, every corner (R2) | Budget |
|---|---|
| static: G >= 80 dB at both swing ends | 0.10 mV |
| linear settling after slewing | 0.15 mV |
| booster doublet tail at the read instant | 0.05 mV |
| injection, feedthrough, CM-to-differential, offset drift | 0.09 mV |
| total (specification) | 0.39 mV |

Noise at 85 C, input-referred: sampled 2kT/(Cs + Cf) about 91 uV and the amplify phase about
170 uV give 192 uV on the schematic against 200 uV. Extraction lowers beta and raises it, so the
extracted core must hold 190 uV or less. Cs and Cf may grow to 0.7 pF each, or the folding
sources and sinks lose gm within the headroom.

| Power at typical, 25 MS/s | Budget |
|---|---|
| ota_core with bias | 0.78 mW |
| comparators and ladder | 0.04 mW |
| logic, drivers, clock buffers, switch gates and bootstraps | 0.12 mW |
| total (specification 1.2 mW) | 0.94 mW |

Stability: closed-loop PM >= 65 deg at the drawn beta with the closed p2 switches; each booster
>= 60 deg differential and >= 45 deg common mode; CM loop >= 55 deg in p1 and p2. Start-up:
from zero charge with the supplies ramped from 0 V, every residue within 0.39 mV after at most
16 conversions, counted from the end of the supply ramp, with an input that visits all three
code regions and both swing ends, for a fast ramp and one of at least 1 us (R12, R20). Select
latency, p2 to the new DAC select: 0.5 ns. CI: at most 30 minutes on 8 cores, and at most 150
minutes of summed bench time, so that a 2-core machine ends within its 120 minutes; from step 5
the budget is a count, at most 650,000 transient time points, 250,000 of them in the benches that
simulate the whole stage (change 17).

## 5. Benches, targets and the drawn core

Plain ngspice decks in `benches/`, one row each where they can be, clocks from `fclk`, supplies
from `{vdd}` and `{vddd}`, one thread, fixed seeds, only the needed nodes saved.

| Bench | Prints | Rows |
|---|---|---|
| `ota_gain` | gain_db, gain at both swing ends, cpi_ff, beta, second pole | ota_dc_gain |
| `ota_loop` | pm_deg, each booster's differential and CM margin | closed_loop_pm, boost_* |
| `cm_loop` | pm_deg, smaller of p1 and p2 | cmfb_pm |
| `stage` | residue_error_mv per code region over the ramp (passes A and B), power_mw, output CM error; a continuous coherent sine near Nyquist: the stage's SNDR and SFDR from its reconstructed output (R11) | residue_error, residue_error_typical, power, residue_error_40ms |
| `startup` | startup_conversions after a power-up from zero charge (R12) | startup |
| `stage_mc` | a short stage run under mismatch: residue error less a line fitted in each code region, output CM error (R14) | own |
| `comparator` | threshold_error_mv with the real ladder, both latches strobing | comparator_threshold |
| `noise` | input_noise_uv and its two parts | input_noise |
| `model` (command) | agreement_mv, differing codes, threshold fit error (R9) | model_agreement |
| `pipeline` (command) | sndr_db, dnl_lsb, inl_lsb | pipeline_sndr |
| `logic_bench` (command, one run) | failures, reset_unknowns | logic_bench, logic_reset |
| `logic_flow` (command, one run) | setup_slack_ns, hold_slack_ns at slow and fast with 5 % derate, route_violations | logic_setup_slack, logic_hold_slack, logic_route |

The drawn core comes from `layout/ota_core.py`, a short klayout.db script with the kit's PCells.
It places the input pair in a common-centroid quad, interdigitates each mirror, sink and source
array with end dummies, matches the booster pairs, the CMFB sense capacitors and the loop-break
pins across the axis of symmetry, and ties every body by metal to its supply. `make layout`
draws it, and `signoff/ota_core.toml` (kind analog, the locked `ota_core.limits.toml`) checks
DRC, LVS and the gain row on the extracted netlist. The models configuration then lists
`ota_core` with its layout, so every bench that holds the core runs on its extraction
(capacitance only).

The model (`model/`) is a real-number SystemVerilog stage with the specification's residue
equation, single-pole settling from the loop bench, the two thresholds, the stage's noise and
Daito-style capacitor draws. Its parameters are fitted by the model command from that corner's
block runs only, the thresholds in the stage's own context to 0.5 mV (R19). The agreement run
switches the noise and the draws off, since the transient is noiseless (R18); the pipeline keeps
both and cascades the model into a 10-bit converter through `correction.sv`.

## 6. Order of work

1. First cut on transistors, every row measured (done).
2. Corners and mismatch closed, findings R11 to R17 and R20 repaired, then the OTA core drawn,
   checked, extracted and back in the stage.
3. The fitted model (R18, R19), the pipeline, the logic with reset and correction, its OpenROAD
   flow, the datasheet.
4. The whole stage drawn: the capacitor array with its switches (`mdac`) and the comparators,
   each checked, extracted and back in the stage (R21, R27, R28).

## 7. Project record: ports of the leaves and levels (fixed at the first cut)

Changes to the plan are recorded below this line with their reason. Port lists are the
project's; every block is transistors of the kit (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd,
and sg13g2_* standard cells in `stage` only).

Net names used throughout:
- `xp`, `xn`: summing nodes (top plates) of the p and n halves. `xp` feeds `ota_core inn`, `xn`
  feeds `ota_core inp`; `ota_core outp` is the stage's `voutp` (flip-around: Cf of the p half
  closes from `xp` to `voutp`).
- Bottom plates: `bsap`, `bsbp` (halves a and b of Cs, p side), `bfp` (Cf, p side); `bsan`,
  `bsbn`, `bfn` on the n side. Cs halves and Cf are each built of equal 0.35 pF cap_cmim units
  (Cs = 2 units, Cf = 2 units), so the drawn ratio is the unit count.
- Clocks inside `stage`, from kit buffers and inverters on vddd: `p1`, `p1b`, `p1e`, `p2`,
  `p2b` (the nets `p1i p1bi p1ei p2i p2bi`), `p2dac` for the DAC drivers and `clk`, the
  comparators' strobe.
- DAC gates for each Cs half h in {ap, bp, an, bn}: `rph_h` (active-low gate of the PMOS to
  vrefp) and `rnh_h` (gate of the NMOS to vrefn), from kit gates driven by the one-hot select.

| Block | Ports (in order) |
|---|---|
| `ota_core` | inp inn outp outn ibias p1 pd vcmi cmo cmi bno_p bno_n cgn_p cgn_n bpo_p bpo_n cgp_p cgp_n vdda vss |
| `mdac` | vinp vinn xp xn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss |
| `switches` (inside `mdac`) | vinp vinn xp xn bsap bsbp bfp bsan bsbn bfn voutp voutn vcm vcmi vrefp vrefn p1 p1b p1e p2 p2b rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vdda vddd vss |
| `dac_drivers` (kit cells) | sp sz sn p2dac rph_ap rph_bp rph_an rph_bn rnh_ap rnh_bp rnh_an rnh_bn vddd vss |
| `comparators` | inp inn vrefp vrefn clk pd outh outl vdda vss |
| `stage` | vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 pd rstb d1 d0 vdda vddd vss |

In `ota_core`, the pairs joined in `stage.spice` are the loop breaks of R6: `cmo`/`cmi` (CMFB
output to ota_main's CM-control input), `bno_p`/`cgn_p` and `bno_n`/`cgn_n` (boost_n outputs to
the NMOS cascode gates), `bpo_p`/`cgp_p` and `bpo_n`/`cgp_n` (boost_p outputs to the PMOS cascode
gates). `vcmi` is an output of ota_main's bias (the input common mode, near 0.25 V).
`comparators`: `outh` is high when vinp - vinn > +Vref/4, `outl` high when vinp - vinn > -Vref/4,
both valid from `clk` rising (the strobe, the inverse of p1e) until `clk` falls.

Leaf ports (each file's header says what each pin is): `ota_main inp inn outp outn cmi vcmi
ibias cgn_p cgn_n cgp_p cgp_n fnp fnn fpp fpn vbn vbp vbcn vbcp vfnref vfpref vdda vss`;
`boost_n fnp fnn bop bon vfnref vbn vbp vbcn vbcp vdda vss` (and `boost_p` alike with `fpp fpn`
and `vfpref`); `cmfb outp outn cmo vbn p1 vdda vss`. The drawn leaves are `ota_core`, `mdac` and
`comparators`; `stage.spice` holds their instances, the kit clock buffers, `dac_drivers`, the
co-simulated logic and the wire loads of the nets between them.

## 8. Changes to the plan, with their reasons

1. **CMFB refresh is direct, and a third of the sinks are controlled** (cmfb, ota_main,
   ota_core ports). The plan's refresh capacitors removed Cr/(Cc + Cr + Cg) of the control
   node's error per cycle; with 2 x 50 fF against 3 pF of sink gate that is 3 %, and the stage
   needed 50 to 70 conversions from zero charge (R8 budget: 16). Now the p1 switch puts the
   control node on vbn while the switches block holds the outputs on vcm, so the sense caps
   (2 x 150 fF) are refreshed in one phase: 1 to 2 conversions from zero charge. One third of
   each sink (96 of 288 um) hangs on the control node, so it settles within p1. `ota_core`
   lost the pins `vcm p1b p2 p2b`, which only the old CMFB used.
   The output CM error at the read instant (R10, 5 mV) is a CM current error of the core
   divided by gm(cmi)·k, k = 2Cc/(2Cc + Cg(cmi)); the split leaves that product about as it
   was (a trial with a sixth of the sinks and 2 x 200 fF gave 8.15 mV at slow against
   8.34 mV), so the error is 4.5 mV at typical but 8.3 mV at slow and 6.1 mV at fast: pending.
   Raising gm(cmi)·k needs sense caps that load the outputs (0.5 pF a side for 4x) or a
   controlled sink with more gm per gate area; the next issue weighs them.
2. **The DAC select is enabled by p2d, p2 delayed past the decision latch and decode** (second
   review, case 2). The co-simulated select follows p2d through the last AND's slow-corner delay
   (0.13 ns); the code bits d1, d0 follow p2 through the slow-corner latch + decode delay
   (0.49 ns). `benches/select_timing.sp` holds the kit cells of the latch and decode on
   transistors against the stage's own p2delay at every corner.
3. **Select latency budget (0.5 ns) is not met at typical or slow** and stays in the plan:
   p2d must wait out the latch and decode, which take 0.32 ns at typical and 0.51 ns at slow on
   transistors, so p2 to the select is 0.6 ns at typical and 0.95 ns at slow. The settling
   budget still closes because the closed-loop tau is about 1.1 ns at slow, not the 2 ns the
   plan allowed. A latch that is transparent while p2 is low (so the decode settles before p2
   rises) is the next issue's candidate; the row `select_latency` stays pending until then.
4. **The stage bench runs 101 conversions** (R16, R31): 4 warm-up conversions at Vs = 0, the
   64 ramp levels, all scored, and a continuous coherent sine of 13 cycles in 32 conversions
   (fin = 13/32 fclk, -0.1 dBFS) from the 50 ohm source after one lead-in conversion (R11). Each
   level follows one whose residue has the opposite sign, the largest residues alternating with
   the smallest, so the load holds a far residue without a pre-step of its own (the 165
   conversions of the pre-stepped plan scored the same levels after the opposite extreme). The
   ramp ends with -0.4 V and then +0.4 V at every rate: the first sees a full-scale input move
   through its amplify phase, the second follows the other residue extreme and sees the sine
   take over through its amplify phase (R30).
   The deck runs at reltol = 1e-3 with forced time points every 0.02 T through the sine (a
   1 ns step alone left a numerical floor near -80 dBc a bin). The post takes Vs from the
   bench's source behind the 50 ohm, the applied input (doc/failures.md, the fast corner's
   residue).
5. **Noise integration band** (`benches/noise.sp`): the amplify-phase output noise is integrated
   from 10 kHz to 100 GHz, and the part from 1 Hz to 10 kHz is added back as a 1/f
   extrapolation (noise_lf_uv, an overestimate). Below about 1 kHz a static `.noise` loses the
   feedback, since the input gates leak about 1 nS into the summing node, which the circuit
   resets every cycle; from 1 Hz the figure would read about 1 mV, which no conversion sees.
6. **Cs = Cf = 0.7 pF a side** (0.35 pF cap_cmim units, w = l = 15.22 um), from 0.6 pF. With
   the wire loads in place the input-referred noise at 85 C was 191.1 uV (amplifier 168.2,
   kT/C 90.8) against the plan's 190 uV, which leaves room for the extracted core (R15). With
   0.7 pF it is 178.7 uV (amplifier 157.7, kT/C 84.1) at typical and 85 C, and 162.5 uV at
   27 C. The next stage's half-size sampling network grows with it to two 0.35 pF units a side
   in `amp_phase.inc`, `cm_loop` and `stage_mc` (with 0.6 pF there the noise reads 183.6 uV).
   The loop slows by about 10 %: closed-loop crossover 77.5 MHz at slow against 85.9 MHz, phase
   margin 76.9 deg (74.6 deg worst, fast). The stage's residue error at slow is 0.085 mV with
   the stage bench's 0.6 pF load and 0.090 mV with 0.7 pF. All figures are schematic, from
   `signoff sim signoff/stage.toml noise --corner typical --at temp=85`, `ota_loop` at each
   corner and `stage --corner slow` (the 0.7 pF load case: the same run's deck with the load
   units changed, by hand in ngspice).
7. **Estimated wire loads** on every net of `stage` that stays schematic, as plain capacitors
   to vss at the end of the subcircuit, each with its length and layer (R15). The figures come
   from the kit's technology LEF, about 0.095 fF/um for Metal2 and Metal3 over substrate and
   0.14 fF/um with neighbours, plus the Metal5 bottom plate of each cap_cmim unit (4.3 fF),
   which the kit's model leaves out. `amp_phase.inc`, `cm_loop` and `ota_gain` carry the same
   loads on the summing nodes, bottom plates and outputs. The core's inner nets get none,
   since its extraction will give them.
8. **The stage's benches run the core's extraction with its fingers merged.** Magic writes
   every finger as its own device, 325 transistors where the schematic has 56, and the stage
   bench took 12 to 17 minutes a corner on it (summed bench time of CI 222 minutes against the
   plan's 150). `layout/merge_fingers.py` adds the fingers of each transistor into one device
   with the summed width and junction areas and drops the dummies whose terminals are all on
   one net, and `signoff/stage.toml` names that netlist as the core's extraction. It is made
   from the netlist that `signoff extract` writes after its match against the schematic, and
   every capacitor passes unchanged (tests/test_merge_fingers.py). The core's own configuration still
   simulates Magic's netlist. ota_dc_gain agrees to 0.01 dB at typical, and CI took 105
   minutes of bench time (CI of commit 2f3af71).
9. **The select is decoded straight from the comparators, and the stage has its reset pin
   `rstb`** (supersedes changes 2 and 3). Each StrongARM holds its decision while its strobe is
   high, from just after the sampling instant to the next p1, which spans p2, so the comparators
   are the select's latch. The decode settles in p1 and p2's rise passes one AND to enable the
   select, and p2delay is gone. A kit latch open while p2 is low (sg13g2_dllrq_1) was tried
   first. Its D-to-Q delay of 0.37 ns at slow_cold put the decode 0.27 ns after p2i's rise
   with 10 mV of overdrive, so the old code was enabled for that time (select_timing, schematic,
   slow_cold). The code bits d1, d0 come from a latch open while p2 is high, so they follow the
   same live decisions as the select and hold them from p2's fall to the next p2. With the
   decisions resolved before p2 rises they are valid from p2's rise for one period. A register
   clocked at p2's rise, as first written, kept the comparators' reset level when a decision
   resolved after p2's rise while the DAC followed the decision, a full step between the code
   and the residue that no redundancy absorbs. While `rstb` is low every select is off and the code is 0 (d1 d0 = 01).
   `benches/select_timing.sp` now takes its decisions from the real comparators, strobed through
   the stage's clock buffers, at 10 mV of overdrive: the decode settles 379, 113, 58 and 524 ps
   before p2i rises, and p2 to the new select takes 0.24, 0.36, 0.36 and 0.17 ns (typical, slow,
   slow_cold, fast; schematic, `signoff sim signoff/stage.toml select_timing` at each corner).
   Inputs within 10 mV of a threshold at slow_cold can still resolve after p2i rises, and their
   select then follows the decision. In the stage bench at slow_cold, whose ramp levels lie 4.8
   mV or more from a threshold, p2 to the select is at most 0.58 ns, no two selects overlap and
   no DAC half has both switches on (extracted core, `signoff sim signoff/stage.toml stage
   --corner slow_cold`).

10. **The capacitor array and its switches are one leaf, `mdac`** (`cells/mdac.spice`, the
    plan's step 4). It holds the eight cap_cmim units and one instance of `switches`, whose file
    keeps the switch subcircuits. `switches` lost its `p1eb` pin, which nothing used, and the
    stage its inverter. With the bottom plates' wire loads still in `mdac` the stage's figures
    did not move (typical, 25 MS/s: residue 0.0762 mV, power 0.768 mW, CM 3.31 mV, SFDR 91.2 dB,
    as in the CI of commit 31c09f0; `signoff sim signoff/stage.toml stage --corner typical`,
    extracted core, rest schematic). The drawn leaves and their floorplan:

    | Leaf | Size (um) | Area (um2) | Configuration | Extraction the stage simulates |
    |---|---|---|---|---|
    | `ota_core` | 88.9 x 197.5 | 17,552 | `signoff/ota_core.toml` | Magic's, fingers merged |
    | `mdac` | 227.0 x 129.7 | 29,444 | `signoff/mdac.toml`, `signoff/mdac_stand_in.toml` | Magic's against the schematic less its isolbox devices, which `layout/add_isolbox.py` writes back; fingers merged |
    | `comparators` | 56.4 x 80.9 | 4,563 | `signoff/comparators.toml` | Magic's, fingers merged |

    The comparators and the kit-cell strip lie side by side above the mdac, the core centred
    below it; the bounding box of the three leaves and the strip is about 227 x 415 um. The wire
    loads between the leaves come from that floorplan (`cells/stage.spice`).
11. **The DAC drivers break before they make** (R28, `cells/dac_drivers.spice`). Each half's
    PMOS gate falls only once an inverter reads its NMOS gate low, and its NMOS gate rises only
    once an inverter reads its PMOS gate high, so a select that moves after the DAC is applied
    turns no switch on while its partner conducts. The PMOS gate's enable takes two cells
    (o21ai and inv, or and2) ahead of the nand2 with p2dac, as the first cut's or2 did, so the
    select to DAC path keeps its length. `benches/dac_drivers.sp` runs the kit cells on
    transistors with decisions from before p2 to 2.5 ns after it; `benches/edge_run.py` runs
    the stage with levels on and about each threshold found at the corner.
12. **The p2 clock buffers are doubled** (buf_8 and inv_8), since the mdac's extraction puts
    74 and 60 fF of wiring on p2 and p2b. The comparators' outputs keep 8 and 3 fF of wire.
13. **The isolbox of each boot-gate cascode is 7.6 x 4.8 um**, as drawn: M8 and its well tie
    need the kit's 1.24 um of buried layer round the active area.
14. **Bench time** (R27). The comparator search takes eight steps over 51.2 mV about each
    nominal threshold (0.4 mV) with a 2 ns largest step; a threshold further out reads at the
    bracket's end, past the row all the same. The stage bench runs its sine only up to 30 MS/s
    (`seq_sine_fmax`), since the SFDR row is at 25 MS/s, and forces time points 0.02 T apart
    through it. The AC benches hold the side array's top plates on vcmi, without which their
    operating point failed at slow_cold and took 15 minutes to fail.
15. **The CMFB refresh switch is 3u/0.13u with a dummy on the inverted p1** (R29). At
    40 MS/s the 0.5u switch (about 7 kohm on the 1.3 pF control node) left cmo 3 mV under vbn
    at the end of p1, after the p1 start had moved the outputs by up to 90 mV. The sense caps
    kept that error, and the CM loop took the outputs to about 20 mV above vcm in p2, crossing
    vcm late in the phase (17.9 mV at the read instant at slow_cold). The wider switch leaves
    0.3 mV, and a dummy on cmo, driven by an inverter in the core, takes back the switch's
    charge at p1 fall and the p1 wire's coupling onto cmo. The CM loop itself is unchanged
    (89 deg, 28 MHz at slow_cold). What is left is a static CM current error of the core
    against its replica: boost_n holds the folding nodes up to 20 mV off vfnref (below it at
    slow, above it at slow_cold), and the sinks' gds turns that into a current that p2
    multiplies by about 3 through 1/(gm(cmi)·k). Its sign differs between slow and slow_cold,
    so the dummy's width (1.6u) centres the two at 25 MS/s (+3.8 and -3.9 mV); at 40 MS/s the
    spread is wider than the 10 mV window and the row stays pending.
16. **Each input also runs beside the other side's Cf plate trunk** (R30). Each input couples
    2.05 fF to its own Cf bottom plate through the Cf sampling switch's alternating
    source/drain strips, and 0.58 fF more to the output switch's boot-gate nets, all of which
    follow the output in p2. A Metal4 line from each input drops on Metal3 beside the other
    side's Cf plate trunk, matched from the extraction, so an input that moves through the
    amplify phase reaches both outputs alike. The own-less-other coupling reads 0.0005 fF
    (`cf_input_coupling_diff`, 0.1 fF, in `signoff/mdac.toml`); each input carries 63.6 fF in
    place of 27.1 fF, 16.2 fF of it between the two inputs, which the 50 ohm source drives in
    3 ps. A dummy switch was not used: it would put 8 to 10 fF of junction on the plate, which
    is on the output in p2.
17. **CI's cost is counted in transient time points** (R31). `.ci/bench_points.py` prints each
    bench's runs, time points (the data rows of its ngspice logs) and minutes, the sums and the
    whole-stage benches' subtotal against the budgets of step 5; a run without a readable count
    fails CI, a count over a budget stands in `signoff/pending`. Points were taken out where
    they bought nothing, each against the finer run: the stage ramp in far order without
    pre-steps (101 conversions in place of 165 at 25 MS/s), the comparator search at
    reltol 1e-3 and in seven steps (0.8 mV), select_timing and switches with steps up to 0.1 ns
    between edges. A largest step of 0.8 ns through the whole stage run in place of the sine's
    forced points cost 12 dB of the sine's SNDR (76.6 against 88.7 dB at typical) and was not
    used.
18. **Power-down, pin `pd`** (step 6, R22 to R24). A kit flop with set and reset
    (sg13g2_sdfbbp_1) holds the stage in power-down. pd sets it at once, so the stage enters
    power-down in any phase and with the clocks stopped, and p1's rise clears it once pd is low,
    so the stage leaves power-down only at the start of p1. rstb low with pd low clears it at
    once, so the stage powers up out of power-down; with a reset-only flop the register could
    power up set and hold the bias off through the first conversion. The register holds p2i, p2dac and the inverse of p2bi
    low at once; p1i, p1ei (so the strobe stays low) and the inverse of p1bi are held high, and
    the bias and the ladder are switched off (`pdh`), only once p2bi reads p2 low, so an
    amplify phase in progress ends before the outputs are reset. In `ota_core`, pdh clamps
    ibias to vss and pulls vbp to vdda and vbn to vss (three small switches and an inverter);
    in `comparators` it opens a 40u/0.13u switch between the ladder's last unit and vrefn, so
    the taps rest on vrefp. The logic takes the register's output as its input `pd` beside
    rstb: every select off and the code latch at code 0. Two things differ from the plan.
    The plan's identical gate ahead of every phase buffer, tried as a mux2_2, moved p2's rise by
    0.17 ns at slow_cold and put the select latency at 0.528 ns against 0.5 ns. Each buffer's
    first stage is instead the 2-input gate that holds it: a nor2_2 on the hold-high side (p1i,
    p1bi, p1ei) and a nand2_2 on the hold-low side (p2i, p2bi, p2dac). At slow_cold the strobe
    moves by 0.07 ns and p2i's rise by 0.09 ns, so the break-before-make margin reads 79.6 ps
    (59.5 before) and the latency 0.444 ns (0.353 before); `select_timing` and `dac_drivers`
    hold the same cells. The register's clock is enabled only once pd is low while p1 is low
    (a latch of two nor2_1 and an and2_1 on the clock), so no clock edge starts inside p1 and
    the flop's clock buffers stand still in power-down, where they drew 0.4 uA from vddd. The
    power-down cases run in the power-up bench's fast-ramp process at every corner (R25).
19. **Layout of the project.** The model's fit (`model_fit.py`, `model_measure.py`), its bench
    (`model_run.py`) and the pipeline bench (`pipeline_run.py`) are in `model/` beside the model
    they drive; the ngspice run helpers that the stage-edge bench shares with them are in
    `benches/corner_deck.py`.
20. **The bootstrap PMOS's n-well junction has an own row** (`switch_well_junction`). The
    well sits on the boosted node and reaches 1.91 V to the substrate at fast. The lowest
    well-junction breakdown in the kit's diode models is the isolbox's p-well to n-well, 9.7 V
    at 27 C and 9.3 V at 85 C; its n-well to substrate breaks down at 13.5 V at the edge. The
    row holds the well-to-substrate voltage to half of 9.3 V, 4.6 V.
21. **The bias mirror follows ibias over the rate range** (`ota_main`). With ibias from 4 to
    16 uA the core drew 65.0, 59.1 and 56.6 uA per uA at typical (71.3 to 60.7 at fast), so the
    energy a conversion spread 12.8 to 17.1 % over 10 to 40 MS/s against the plan's 10 %. The
    mirror is now at L = 6 um (MN0 12u, MN1 8.1u, MN2 6u), and a 600 ohm rppd under the diode
    raises the outputs' drive as the current rises, which cancels the outputs' falling Vds and
    the tail's falling Vsd: 62.2, 60.0 and 59.5 uA per uA at typical, 2.6 to 6.1 % over the
    corners (schematic DC sweep, the extraction alike). The trim rests on the diode being one
    12 um finger: the kit's model lowers the threshold of a wider finger, and the ratios were
    set with it. The core grew to 88.86 x 207.72 um (18,458 um2, +3.3 %).
