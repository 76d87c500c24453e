CORNER ?= typical
CONFIG := signoff/stage.toml
VVP    := build/rtl/stage_logic.vvp
LEAVES := ota_core mdac comparators
GDS    := $(LEAVES:%=build/layout/%.gds)
LEF    := $(LEAVES:%=build/lef/%.lef)
EXTRACTED := $(LEAVES:%=build/extracted/%_merged.spice)
# The kit's PCell library writes each preprocessed PCell module to TMPDIR as NAME_pre.py and
# deletes it after loading, so two KLayout runs sharing a TMPDIR (two planted faults' builds)
# can delete each other's module: each run gets a folder of its own in the build tree.
KLAYOUT = mkdir -p $(CURDIR)/build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: stage ota model pipeline rates-all reference-load test logic logic_bench flow layout gds lef extract png datasheet clean

logic: $(VVP)

# decision logic for d_cosim
$(VVP): rtl/stage_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# logic testbench and flow
logic_bench:
	signoff sim $(CONFIG) logic_bench --out build/signoff/logic_bench

flow:
	signoff sim $(CONFIG) logic_flow --out build/signoff/logic_flow

# drawn leaves
# The stage configuration simulates their extractions, so every stage run needs the GDS.
build/layout/%.gds: layout/%.py layout/common.py
	mkdir -p $(dir $@)
	rm -f $@
	$(KLAYOUT) -r $< -rd out=$@ || (rm -f $@; exit 1)
	test -s $@

gds:
	rm -f $(GDS)
	$(MAKE) $(GDS)

build/lef/%.lef: build/layout/%.gds layout/lef.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/lef.py -rd gds=$< -rd out=$@ || (rm -f $@; exit 1)

lef: $(LEF)

.PRECIOUS: build/layout/%.gds build/lef/%.lef build/extracted/%_merged.spice

# extraction with each transistor's fingers merged into one device
build/extracted/%_merged.spice: build/layout/%.gds layout/merge_fingers.py $(wildcard cells/*.spice)
	mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# Magic does not extract the mdac's isolbox wells and signoff's compare does not know them, so
# the mdac is extracted (and its LVS stood in for) against its schematic less them, and they
# are written back into the extraction from cells/switches.spice.
build/stand_in/mdac.spice: cells/mdac.spice cells/switches.spice
	mkdir -p $(dir $@)
	(grep -v '^\.include' cells/mdac.spice; grep -v '^XI8 ' cells/switches.spice) > $@

build/extracted/mdac_merged.spice: build/layout/mdac.gds build/stand_in/mdac.spice layout/add_isolbox.py layout/merge_fingers.py
	mkdir -p build/extracted build/stand_in/extracted
	signoff extract signoff/mdac_stand_in.toml mdac --to build/stand_in/extracted
	python3 layout/add_isolbox.py build/stand_in/extracted/mdac.spice cells/switches.spice build/extracted/mdac.spice
	python3 layout/merge_fingers.py build/extracted/mdac.spice $@

extract:
	rm -f $(EXTRACTED)
	$(MAKE) $(EXTRACTED)

# one leaf drawn and extracted again: the build of a planted fault that changes only that leaf
redraw-%:
	rm -f build/layout/$*.gds build/extracted/$*_merged.spice
	$(MAKE) build/extracted/$*_merged.spice

layout: $(GDS) $(LEF) build/stand_in/mdac.spice
	status=0; for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml || status=1; done; \
	signoff run signoff/mdac_stand_in.toml --only drc,lvs || status=1; exit $$status

# layout pictures
png: $(GDS)
	for leaf in $(LEAVES); do export GDS=build/layout/$$leaf.gds PNG=doc/$${leaf}_layout.png; $(KLAYOUT) -r layout/png.py || exit 1; done

stage: $(VVP) $(EXTRACTED)
	signoff sim $(CONFIG) stage --corner $(CORNER)

ota: $(EXTRACTED)
	signoff sim $(CONFIG) ota_gain ota_loop cm_loop --corner $(CORNER)

model: $(VVP) $(EXTRACTED)
	signoff sim $(CONFIG) model --corner $(CORNER)

# RECORD=1 writes the long record to doc/pipeline_record_$(CORNER).txt, a failed run too
RECORD ?= 0
pipeline: $(EXTRACTED)
	PIPELINE_RECORD=$(RECORD) signoff sim $(CONFIG) pipeline --corner $(CORNER) \
	  $(if $(filter 1,$(RECORD)),--out build/signoff/pipeline_record_$(CORNER))

SIM_JOBS ?= 2

# the rate rows at every corner, recorded in doc/rates_record.md, a failed run too
rates-all: $(VVP) $(EXTRACTED)
	signoff sim $(CONFIG) stage_rates --corner typical,slow,slow_cold,fast -j $(SIM_JOBS) \
	  --out build/signoff/rates_all; status=$$?; \
	python3 benches/bench_record.py build/signoff/rates_all stage_rates --made-by "make rates-all" \
	  --out doc/rates_record.md || status=1; exit $$status

# the residue against the reference at the pins over source resistances, with the reference
# load, at typical and slow, recorded in doc/reference_record.md, a failed run too
REFERENCE_OHMS ?= 1m,25,50,70,100,200
reference-load: $(VVP) $(EXTRACTED)
	signoff sim $(CONFIG) stage_reference --corner typical,slow --at rref=$(REFERENCE_OHMS) -j $(SIM_JOBS) \
	  --out build/signoff/reference_load; status=$$?; \
	python3 benches/bench_record.py build/signoff/reference_load stage_reference \
	  --made-by "make reference-load" --out doc/reference_record.md || status=1; exit $$status

# CI's cost in transient time points, which no machine changes; a run without a count fails CI
POINTS_BUDGET := 800000
STAGE_POINTS_BUDGET := 250000
STAGE_BENCHES := stage,stage_mc,startup,stage_edges,stage_rates,stage_reference

# CI command, ending with the pending list
test: $(VVP) $(EXTRACTED) $(LEF) build/stand_in/mdac.spice
	python3 -m unittest discover -s tests -p 'test_*.py'; units=$$?; \
	leaves=0; for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml || leaves=1; done; \
	signoff run signoff/mdac_stand_in.toml --only drc,lvs || leaves=1; \
	signoff run $(CONFIG); status=$$?; \
	[ $$leaves -eq 0 ] || status=1; [ $$units -eq 0 ] || status=$$units; \
	python3 .ci/bench_points.py $(LEAVES:%=build/signoff/%) build/signoff/stage \
	  --budget $(POINTS_BUDGET) --stage-budget $(STAGE_POINTS_BUDGET) --stage-benches $(STAGE_BENCHES); \
	[ $$? -ne 1 ] || status=1; \
	[ -z "$${CI_START:-}" ] || echo "CI: whole run took $$(( $$(date +%s) - $$CI_START )) s"; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# datasheet plots and results from a sign-off run folder, RUN naming the run
RUNS ?= build/signoff
RUN ?=
datasheet:
	python3 doc/datasheet.py --runs $(RUNS) --run "$(RUN)" $(if $(ALLOW_MISSING),--allow-missing)
