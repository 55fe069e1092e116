# patrol-rail make targets

RTL := rtl/controller_pkg.sv rtl/controller.sv
COSIM := rtl/controller_cosim.sv
RTL_TESTS := reset_tb controller_tb
CONTROLLER_DIR := build/controller

# port order that cells/controller.sp expects from vlnggen
COSIM_PORTS := VL_DATA(16,pins_in0,15,0) VL_DATA(,pins_in1,16,0) VL_DATA(,pins_out0,27,0) \
	VL_DATA(,pins_out1,27,0) VL_DATA(,pins_out2,27,0) VL_DATA(,pins_out3,27,0) VL_DATA(,pins_out4,28,0)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
DEMO_DIR := build/demo

.PHONY: all test demo pytest signoff pending controller controller-smoke rtl-test rtl-lint layout \
	review-runs crossings

all: controller layout

# everything that CI runs
test: controller layout rtl-test controller-smoke pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v

# every configuration, whole; a FAIL stops make, OPEN and PASS do not
signoff: controller layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $$(nproc) || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the main job: 0.5 to 20 mA and back at typical, with a picture of V_OUT and the codes
# A missed row does not stop the plot; a run that wrote no waveform does.
demo: controller layout
	-signoff sim signoff/patrol_rail.toml load_step --corner tt --at i_low=0.0005 --at i_high=0.02 --out $(DEMO_DIR)
	$(PYTHON) scripts/plot_step.py $(DEMO_DIR)/spec/load_step/tt_i_high_0.02_i_low_0.0005/load_step.txt $(DEMO_DIR)/load_step_tt.png

controller: $(CONTROLLER_DIR)/controller.so

# recorded whole-circuit runs of the design review, outside CI (about 14 runs of 5 CPU-minutes)
review-runs: controller layout
	scripts/review_runs.sh

# block benches once at the range crossings, outside CI; a missed row is printed, not fatal
CROSSING_BENCHES := pass_units quantizer window_detector lock_comparator bleeder segments strength_monitor
CROSSING_CORNERS := ff_hot_low ff_wcs ss_bcs
crossings: controller layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "crossings: $$bench at $$corner"; \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner \
			> build/crossings/$$bench-$$corner.log 2>&1; \
		grep -E "^$$bench |^row |Traceback|rror" build/crossings/$$bench-$$corner.log; \
	done; done

# quantizer layout from the kit's PCells; the GDS is built, never committed
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/quantizer.gds

build/layout/quantizer.gds: scripts/draw_quantizer.py
	mkdir -p build/layout
	rm -f $@
	QUANTIZER_GDS=$@ klayout -zz -r scripts/draw_quantizer.py
	test -f $@

# vlnggen names its output after the first .v file, so the wrapper is copied as controller.v
$(CONTROLLER_DIR)/controller.so: $(RTL) $(COSIM)
	rm -rf $(CONTROLLER_DIR)
	mkdir -p $(CONTROLLER_DIR)
	cp $(RTL) $(CONTROLLER_DIR)/
	cp $(COSIM) $(CONTROLLER_DIR)/controller.v
	cd $(CONTROLLER_DIR) && ngspice vlnggen -- --top-module controller_cosim \
		controller_pkg.sv controller.sv controller.v < /dev/null
	test -f $@
	@ports="$$(cat $(CONTROLLER_DIR)/controller_obj_dir/inputs.h $(CONTROLLER_DIR)/controller_obj_dir/outputs.h \
		| grep VL_DATA | tr '\n' ' ')"; \
	if [ "$$ports" != "$(strip $(COSIM_PORTS)) " ]; then \
		echo "controller: vlnggen port order changed: $$ports"; rm -f $@; exit 1; \
	fi; \
	echo "controller: port order checked"

controller-smoke: controller
	rm -rf $(CONTROLLER_DIR)/smoke
	mkdir -p $(CONTROLLER_DIR)/smoke/cells $(CONTROLLER_DIR)/smoke/tests/rtl
	sed 's|\$$ROOT|$(CURDIR)|g' cells/controller.sp > $(CONTROLLER_DIR)/smoke/cells/controller.sp
	cp tests/rtl/controller_smoke.sp $(CONTROLLER_DIR)/smoke/tests/rtl/
	cd $(CONTROLLER_DIR)/smoke/tests/rtl && ngspice -b controller_smoke.sp > controller_smoke.log 2>&1 || true
	grep -E '^[a-z0-9_]+ += ' $(CONTROLLER_DIR)/smoke/tests/rtl/controller_smoke.log
	grep -q '^failures = 0$$' $(CONTROLLER_DIR)/smoke/tests/rtl/controller_smoke.log

rtl-test:
	mkdir -p build/rtl
	@status=0; \
	for test in $(RTL_TESTS); do \
		echo "rtl-test: $$test"; \
		iverilog -g2012 -o build/rtl/$$test.vvp $(RTL) tests/rtl/$$test.sv \
			&& vvp -n build/rtl/$$test.vvp || status=1; \
	done; \
	exit $$status

rtl-lint:
	verilator --lint-only -Wall --top-module controller_cosim $(RTL) $(COSIM)
	yosys -q -p "read_slang --top controller $(RTL) $(COSIM); synth -top controller; check -assert"
