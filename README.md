# wander-stage

wander-stage is hard IP for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C): the first stage of a
10-bit, 25 MS/s pipeline ADC for the telemetry and equalizer-adaptation converter of an
optical-link transceiver. It is a fully differential, flip-around 1.5-bit MDAC with a gain of 2
(Cs = Cf = 0.7 pF a side, bottom-plate sampling through bootstrapped switches) around a
gain-boosted folded-cascode OTA with a PMOS input pair and a switched-capacitor CMFB. Two
StrongARM comparators on an rppd ladder decide at +-Vref/4, and SystemVerilog logic,
co-simulated through ngspice's d_cosim, turns their decisions into the three-level DAC select and
the code. The residue settles within a quarter of a 10-bit LSB (0.39 mV at the output) inside one
amplify phase at every corner, from 10 to 40 MS/s with ideal references; with 70 ohm and 100 pF
at each reference pin it is met at 25 MS/s at typical and slow (the reference row) and fails at
40 MS/s. A power-down pin stops every static current (under 2 uA in standby at the four sign-off
corners; it fails 2 uA at ff, 1.32 V, 85 C, with the clocks running and stopped), and the stage
is back within 7 conversions. A real-number model of the stage, fitted from the block
simulations of each corner, is cascaded with the redundancy correction into a 10-bit converter.

```
 vinp/vinn ──┬──[mdac: bootstrapped p1 bottom plates ── Cs a/b, Cf]───────┬── xp/xn ──[ota_core]──┬── voutp/voutn
  (50 ohm)   │   p2·select: each Cs half to vrefp or vrefn              │  p1e: top plates      │  (next stage:
             │   p2: Cf to the output (bootstrapped NMOS); p1: reset    │  to vcmi              │   0.7 pF a side)
             └──[comparators: +-Vref/4, strobe after p1e falls]──> rtl/stage_logic.sv (d_cosim, rstb)
                                          ──> sp/sz/sn enabled by p2 ──[dac_drivers: kit gates,
                                              break before make]──> DAC switches
                                          ──> d1, d0 (code latch open in p2)
 ota_core = ota_main (+ all bias from ibias, vcmi) + boost_n + boost_p + cmfb
 drawn and extracted: ota_core, mdac (array and switches), comparators; kit cells and logic as they are
 model: model/stage_model.sv x 8 + 2-bit flash ──> rtl/correction.sv ──> 10-bit code   (model/pipeline.sv)
```

## Results

Every figure below comes from the CI run of commit 14311a1 (`bash .ci/run` in a clean clone with
an empty HOME on 8 cores: whole run 1999 s, 781,820 transient time points and 213.0 bench
minutes; SIGNOFF PASS on ota_core and comparators, SIGNOFF OPEN on the mdac with only its LVS
open for the sign-off command's isolbox, and on the stage with only `output_cm_error_40ms`
open). The view says what ran: *extracted* is the stage with its three drawn leaves (ota_core,
mdac, comparators) as their extractions (capacitance), the kit cells (clock buffers, power-down
register, DAC drivers) as the kit's transistors and wire loads from the floorplan between them;
*comparators extracted* is a bench of the drawn comparators with kit cells on transistors;
*drawn* is a leaf's own sign-off on its layout; *schematic* is transistors without a layout;
*model* is the real-number model fitted at that corner; *logic* is Icarus or the routed logic.
Limits in brackets. **Bold** is unmet and stands in `signoff/pending`.

| Row | View | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ota_dc_gain (>= 76 dB) | extracted | 87.9 | 84.8 | 89.2 | 89.4 |
| residue_error (<= 0.39 mV, 25 MS/s) | extracted | 0.066 | 0.067 | 0.040 | 0.083 |
| closed_loop_pm (>= 60 deg) | extracted | 76.1 | 77.0 | 77.3 | 75.0 |
| cmfb_pm (>= 45 deg) | extracted | 88.6 | 89.0 | 89.3 | 88.6 |
| comparator_threshold (<= 50 mV, worst of 50 seeds) | comparators extracted | | 17.2 | 15.6 | 17.2 |
| input_noise (<= 200 uV) | extracted | 156.4 (27 C), 171.9 (85 C) | | | |
| power (<= 1.2 mW, 25 MS/s) | extracted | 0.804 | (0.681) | (0.678) | (0.943) |
| model_agreement (<= 0.23 mV) | model against extracted | 0.030 | | | |
| startup (<= 16 conversions) | extracted | 1 | 2 | 3 | 0 |
| boost_n_pm, boost_p_pm (>= 60 deg) | extracted | 65.9, 65.3 | 66.4, 66.7 | 66.3, 64.7 | 65.2, 64.6 |
| boost_cm_pm (>= 45 deg) | extracted | 78.6 | 81.6 | 79.8 | 76.5 |
| logic_bench, logic_reset (= 0) | logic around the model | 0 failures, 0 unknowns | | | |
| logic_setup_slack, logic_hold_slack (>= 0 ns) | routed logic, slow and fast, 5 % derate | 0.201 setup (slow), 0.101 hold (fast) | | | |
| logic_route (= 0) | routed logic | 0 | | | |
| pipeline_sndr (stretch, >= 57 dB) | model | 58.6 | 58.4 | 58.9 | 58.6 |
| residue_error_40ms (stretch, <= 0.39 mV) | extracted | 0.054 | 0.316 | 0.101 | 0.068 |
| ota_core_area (reported) | drawn | 18,458 um2 | | | |
| own: sine SFDR, 13/32 fclk, -0.1 dBFS (>= 66 dB) | extracted | 93.5 | 86.6 | 85.0 | 93.0 |
| own: model static error at the swing end (<= 0.10 mV) | model | 0.040 | 0.074 | 0.033 | 0.033 |
| own: residue error under mismatch less a line per region (<= 0.39 mV, 10 seeds) | extracted | | | 0.009 | 0.005 |
| own: gain at both swing ends (>= 80 dB) | extracted | 86.9 | 81.6 | 88.6 | 88.9 |
| own: select latency, p2 to the new select (<= 0.5 ns) | comparators extracted | 0.29 | 0.44 | 0.44 | 0.20 |
| own: decode settled before p2 enables the select (>= 0 ps) | comparators extracted | 378 | 120 | 80 | 527 |
| own: DAC halves with both switches on, drivers for decisions up to 2.5 ns after p2 (= 0 ns) | schematic (kit cells) | 0 | 0 | 0 | 0 |
| own: the same, stage with levels on and about each threshold found at the corner (= 0 ns) | extracted | 0 | 0 | 0 | 0 |
| own: output CM at the read instant, 25 MS/s (<= 5 mV) | extracted | 1.51 | 4.32 | 3.66 | 2.58 |
| own: output CM at the read instant, 40 MS/s (<= 5 mV) | extracted | 3.35 | **10.32** | **5.05** | 4.37 |
| own: conversions from zero charge until the output CM is within 5 mV (<= 16) | extracted | 2 | 2 | 1 | 2 |
| own: standby current in power-down, clocks running or stopped (<= 2 uA) | extracted | 1.58 | 1.87 | 1.21 | 1.90 |
| own: conversions from pd's fall until every residue is within 0.39 mV (<= 16) | extracted | 5 | 6 | 7 | 5 |
| own: power-down entry and exit: DAC halves with both switches on, selects in p1, p1 and p2 together (= 0 ns) | extracted | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| own: residue error at 10 MS/s (<= 0.39 mV) | extracted | | 0.088 | 0.063 | |
| own: output CM at the read instant, 10 MS/s (<= 5 mV) | extracted | | 1.44 | 1.13 | |
| own: DAC halves with both switches on at 10, 25 and 40 MS/s (= 0 ns) | extracted | | 0 | 0 | |
| own: energy a conversion over 10 to 40 MS/s, spread (<= 10 %) | extracted | | 5.45 | 3.93 | |
| own: residue against the reference at the pins, 70 ohm and 100 pF at each pin (<= 0.39 mV) | extracted | 0.221 | 0.268 | | |
| own: switch terminal pairs (<= 1.65 V) | schematic | 1.389 | 1.275 | 1.280 | 1.533 |
| own: bootstrap n-well to substrate (<= 4.6 V, half the kit's lowest well breakdown) | schematic | 1.810 | 1.717 | 1.719 | 1.897 |
| own: noise at 85 C, plan (<= 190 uV) | extracted | 171.9 | | | |
| own: comparator threshold, plan (<= 35 mV, worst of 50 seeds) | comparators extracted | | 17.2 | 15.6 | 17.2 |
| own: summing-node wiring outside the cap_cmim devices (<= 40 fF), p/n difference (<= 1 fF) | drawn mdac | 28.23, 0 | | | |
| own: charge coupled onto a summing node after p1e opens (<= 63 aC), clock p/n difference (<= 0.04 fF), Cs/Cf parasitic error (<= 0.03 %) | drawn mdac | 15.6, 0, 0.00006 | | | |
| own: each input's coupling to what follows its output in p2, less the other input's (<= 0.1 fF) | drawn mdac | 0.0005 | | | |
| own: comparators' decision at 10 mV (<= 0.5 ns) | drawn comparators | | | 0.496 | |

Power is bound at typical only; the other corners are printed for information. The stage's code
equals the ideal quantiser on the whole ramp (`code_errors` 0), exactly one select is high in p2
and no DAC half has both switches on at 10, 25 and 40 MS/s at every corner run. The 10 MS/s rows
run in CI at slow and slow_cold; `make rates-all` records all four corners (doc/rates_record.md:
energy spread 5.68, 5.45, 3.93 and 6.98 % at typical, slow, slow_cold and fast). The reference
row holds 70 ohm; `make reference-load` records the sweep (doc/reference_record.md). The
pipeline of the model gives an SFDR of 72.8 dB and an ENOB of 9.44 at typical. Leaves: ota_core
88.9 x 207.7 um, mdac 227.0 x 129.7 um, comparators 56.4 x 80.9 um; the stage's floorplan is
about 227 x 428 um. The plan's 20 % margin on the 40 MS/s residue (0.31 mV) is missed at slow
(0.316 mV) with the output CM at 40 MS/s, and CI's whole-stage time points (407,386 against
250,000) and its 33.3 minutes (against 30) exceed the plan's budgets; all three stand in
`signoff/pending`. The datasheet (`doc/datasheet.md`) has every figure, the modes, the plots,
the layouts and what changed from the 0.18 um and 90 nm origins.

## Use

The project's test command is `make test`, which CI runs through `.ci/run`:

    bash .ci/run                       # installs what the tests use, checks each tool, runs make test
    signoff run signoff/stage.toml     # the sign-off of the stage alone
    signoff run signoff/mdac.toml      # one drawn leaf (ota_core, mdac, comparators)

`make test` runs the unit tests, `signoff run` on the three leaves' configurations, the stand-in
for the mdac's LVS (`signoff/mdac_stand_in.toml --only drc,lvs`) and the stage's configuration,
prints each bench's runs, transient time points and minutes against the budgets (800,000 points
in all, 250,000 in the benches that simulate the whole stage) and ends with `signoff/pending`. `signoff run` ends with one line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Target | Runs |
|---|---|
| `make stage [CORNER=slow]` | the whole stage on transistors, 64-level ramp and sine (typical, slow, slow_cold, fast) |
| `make ota [CORNER=...]` | ota_gain, ota_loop (with each booster's margins) and cm_loop |
| `make model [CORNER=...]` | the model fitted from the block decks, against the transistor stage |
| `make pipeline [CORNER=...] [RECORD=1]` | the 10-bit pipeline of the model; RECORD=1 writes the long record to doc/ |
| `make rates-all` | the rate rows (10 MS/s ramp, energy a conversion at 10, 25 and 40 MS/s) at every corner, written to doc/rates_record.md |
| `make reference-load [REFERENCE_OHMS=...]` | the residue against the reference at the pins over source resistances with 100 pF at each pin, typical and slow, written to doc/reference_record.md; it exits non-zero while a swept resistance misses the row, and the record is written all the same |
| `make logic_bench`, `make flow` | the logic's testbench in Icarus, and the logic through the stock OpenROAD flow |
| `make layout` | draws the three leaves and signs each off (DRC, LVS, extraction, LEF, its own row) |
| `make gds`, `make lef`, `make extract`, `make png` | the leaves' GDS, LEF abstracts, extractions with merged fingers, pictures |
| `make datasheet RUNS=... RUN="..."` | the datasheet's plots and results tables from a sign-off run folder |

Tools: `signoff` (the project's sign-off command), ngspice 45 with d_cosim and `ivlng.so`, Icarus
Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, python3
with NumPy (matplotlib for `make datasheet` only) and the IHP SG13G2 kit under `PDK_ROOT`.

The design record and every change to the plan are in `doc/architecture.md`, the review findings
with the test of each in `doc/design_review.rst`, the design failures met in `doc/failures.md`,
the model in `doc/model.md` and the crossed corners in `doc/crossed_corners.md`.
