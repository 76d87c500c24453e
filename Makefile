# wander-stage: first stage of a 10-bit, 25 MS/s pipeline ADC on IHP SG13G2.
#   make stage [CORNER=typical|slow|slow_cold|fast]   the whole stage on transistors (ramp and sine)
#   make ota   [CORNER=...]                           open-loop gain, closed loop with booster margins, CM loop
#   make test                                         the CI command: signoff run, then the pending list
CORNER ?= typical
CONFIG := signoff/stage.toml
VVP    := build/rtl/stage_logic.vvp

.PHONY: stage ota test logic clean

logic: $(VVP)

# The decision logic, compiled for ngspice's d_cosim (Icarus, simulation="ivlng").
$(VVP): rtl/stage_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

stage: $(VVP)
	signoff sim $(CONFIG) stage --corner $(CORNER)

ota:
	signoff sim $(CONFIG) ota_gain ota_loop cm_loop --corner $(CORNER)

# The run's time is printed before the pending list (CI_START is set by .ci/run).
test: $(VVP)
	signoff run $(CONFIG); status=$$?; \
	[ -z "$${CI_START:-}" ] || echo "CI: whole run took $$(( $$(date +%s) - $$CI_START )) s"; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
