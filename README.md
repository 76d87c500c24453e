# wander-stage

wander-stage is hard IP for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C): the first stage of a
10-bit, 25 MS/s pipeline ADC for the telemetry and equalizer-adaptation converter of an
optical-link transceiver. It is a fully differential, flip-around 1.5-bit MDAC with a gain of 2
(Cs = Cf = 0.7 pF a side, bottom-plate sampling through bootstrapped switches) around a
gain-boosted folded-cascode OTA with a PMOS input pair and a switched-capacitor CMFB. Two
StrongARM comparators on an rppd ladder decide at +-Vref/4, and SystemVerilog logic,
co-simulated through ngspice's d_cosim, turns their decisions into the three-level DAC select and
the code. The residue settles within a quarter of a 10-bit LSB (0.39 mV at the output) inside one
amplify phase at every corner. A real-number model of the stage, fitted from the block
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

Every figure below comes from the CI run of commit 6f1cea2 (`bash .ci/run` in a clean clone with
an empty HOME on 8 cores: whole run 1155 s, 690,055 transient time points and 124.6 bench
minutes; SIGNOFF PASS on ota_core and comparators, SIGNOFF OPEN on the mdac with only its LVS
open for the sign-off command's isolbox, and on the stage with only `output_cm_error_40ms`
open). The view says what ran: *extracted* is the stage with its three drawn leaves (ota_core,
mdac, comparators) as their extractions (capacitance), the kit cells (clock buffers, DAC
drivers) as the kit's transistors and wire loads from the floorplan between them; *comparators
extracted* is a bench of the drawn comparators with kit cells on transistors; *drawn* is a
leaf's own sign-off on its layout; *schematic* is transistors without a layout; *model* is the
real-number model fitted at that corner; *logic* is Icarus or the routed logic. Limits in
brackets. **Bold** is unmet and stands in `signoff/pending`.

| Row | View | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ota_dc_gain (>= 76 dB) | extracted | 87.9 | 84.9 | 89.3 | 89.4 |
| residue_error (<= 0.39 mV, 25 MS/s) | extracted | 0.065 | 0.070 | 0.036 | 0.088 |
| closed_loop_pm (>= 60 deg) | extracted | 76.2 | 77.1 | 77.4 | 75.0 |
| cmfb_pm (>= 45 deg) | extracted | 88.6 | 88.9 | 89.1 | 88.6 |
| comparator_threshold (<= 50 mV, worst of 50 seeds) | comparators extracted | | 20.4 | 18.0 | 18.8 |
| input_noise (<= 200 uV) | extracted | 156.4 (27 C), 171.9 (85 C) | | | |
| power (<= 1.2 mW, 25 MS/s) | extracted | 0.792 | (0.662) | (0.650) | (0.944) |
| model_agreement (<= 0.23 mV) | model against extracted | 0.030 | | | |
| startup (<= 16 conversions) | extracted | 1 | 2 | 3 | 0 |
| boost_n_pm, boost_p_pm (>= 60 deg) | extracted | 65.9, 65.3 | 66.4, 66.7 | 66.4, 64.8 | 65.2, 64.4 |
| boost_cm_pm (>= 45 deg) | extracted | 78.5 | 81.5 | 79.7 | 76.4 |
| logic_bench, logic_reset (= 0) | logic around the model | 0 failures, 0 unknowns | | | |
| logic_setup_slack, logic_hold_slack (>= 0 ns) | routed logic, slow and fast, 5 % derate | 0.195 setup (slow), 0.104 hold (fast) | | | |
| logic_route (= 0) | routed logic | 0 | | | |
| pipeline_sndr (stretch, >= 57 dB) | model | 58.6 | 58.4 | 58.9 | 58.6 |
| residue_error_40ms (stretch, <= 0.39 mV) | extracted | 0.054 | 0.279 | 0.108 | 0.083 |
| ota_core_area (reported) | drawn | 17,552 um2 | | | |
| own: sine SFDR, 13/32 fclk, -0.1 dBFS (>= 66 dB) | extracted | 93.3 | 86.2 | 84.6 | 88.0 |
| own: model static error at the swing end (<= 0.10 mV) | model | 0.040 | 0.071 | 0.032 | 0.033 |
| own: residue error under mismatch less a line per region (<= 0.39 mV, 10 seeds) | extracted | | | 0.009 | 0.018 |
| own: gain at both swing ends (>= 80 dB) | extracted | 87.0 | 81.9 | 88.8 | 88.9 |
| own: select latency, p2 to the new select (<= 0.5 ns) | comparators extracted | 0.23 | 0.35 | 0.35 | 0.16 |
| own: decode settled before p2 enables the select (>= 0 ps) | comparators extracted | 363 | 99 | 59 | 510 |
| own: DAC halves with both switches on, drivers for decisions up to 2.5 ns after p2 (= 0 ns) | schematic (kit cells) | 0 | 0 | 0 | 0 |
| own: the same, stage with levels on and about each threshold found at the corner (= 0 ns) | extracted | 0 | 0 | 0 | 0 |
| own: output CM at the read instant, 25 MS/s (<= 5 mV) | extracted | 1.32 | 3.77 | 3.87 | 2.52 |
| own: output CM at the read instant, 40 MS/s (<= 5 mV) | extracted | 2.40 | **8.53** | **5.64** | 3.74 |
| own: conversions from zero charge until the output CM is within 5 mV (<= 16) | extracted | 2 | 2 | 1 | 2 |
| own: switch terminal pairs (<= 1.65 V) | schematic | 1.389 | 1.275 | 1.280 | 1.533 |
| own: noise at 85 C, plan (<= 190 uV) | extracted | 171.9 | | | |
| own: comparator threshold, plan (<= 35 mV, worst of 50 seeds) | comparators extracted | | 20.4 | 18.0 | 18.8 |
| own: summing-node wiring outside the cap_cmim devices (<= 40 fF), p/n difference (<= 1 fF) | drawn mdac | 28.23, 0 | | | |
| own: charge coupled onto a summing node after p1e opens (<= 63 aC), clock p/n difference (<= 0.04 fF), Cs/Cf parasitic error (<= 0.03 %) | drawn mdac | 15.6, 0, 0.00006 | | | |
| own: each input's coupling to what follows its output in p2, less the other input's (<= 0.1 fF) | drawn mdac | 0.0005 | | | |
| own: comparators' decision at 10 mV (<= 0.5 ns) | drawn comparators | | | 0.495 | |

Power is bound at typical only; the other corners are printed for information. The stage's code
equals the ideal quantiser on the whole ramp (`code_errors` 0), exactly one select is high in p2
and no DAC half has both switches on at 25 and 40 MS/s at every corner. The pipeline of the
model gives an SFDR of 72.8 dB and an ENOB of 9.44 at typical. Leaves: ota_core 88.9 x 197.5 um,
mdac 227.0 x 129.7 um, comparators 56.4 x 80.9 um; the stage's floorplan is about 227 x 418 um.
CI's transient time points exceed both of the plan's budgets (314,310 in the whole-stage
benches against 250,000, 690,055 in all against 650,000) and stand in `signoff/pending`. The
datasheet (`doc/datasheet.md`) has every figure, the plots, the layouts and what changed from
the 0.18 um and 90 nm origins.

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
| `make reference-load [REFERENCE_OHMS=...]` | the residue against the reference at the pins over source resistances with 100 pF at each pin, typical and slow, written to doc/reference_record.md |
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
