CONFIG ?= signoff/iadc.toml
CORNER ?= tt
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/iadc_cosim.vvp
MODEL := build/model/run_model.vvp

.PHONY: all logic model adc offsets bench test unit signoff clean

all: logic model

logic: $(LOGIC)

model: $(MODEL)

# the package in the model's file comes first, and its timescale covers the logic
$(MODEL): model/iadc_modulator.sv model/run_model.sv rtl/iadc_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ model/iadc_modulator.sv model/run_model.sv rtl/iadc_logic.sv

# the shell comes first, so its coarse timescale covers the logic too
$(LOGIC): rtl/iadc_cosim.sv rtl/iadc_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the scripts read the schematics, so the drawn cells are drawn again on every run
.PHONY: layout
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ota1.py build/layout/ota1.gds
	$(PYTHON_EXE) layout/ota2.py build/layout/ota2.gds
	$(PYTHON_EXE) layout/comparator.py build/layout/comparator.gds

# one conversion pair at the typical corner
adc: logic layout
	signoff sim $(CONFIG) adc --corner $(CORNER) | tee build/adc.log
	@grep -o -E '(code_plus|code_minus|code_error_lsb|gain_error_pct|supply_current_ua|decisions_frame[12])=[^,]*' build/adc.log

# The converter at tt with the comparator's input offset at +5 mV and at -5 mV. A source at the
# comparator input goes into copies of the modulator and the converter bench, and the two runs
# go side by side.
OFFSET := build/offset
offsets: logic layout
	mkdir -p $(OFFSET)
	sed -e 's/^\.subckt modulator /.subckt modulator_offset /' -e 's/^xcmp x2p /xcmp x2p_offset /' \
	    -e '/^xcmp /a voffset x2p_offset x2p {cmp_offset}' analog/modulator.sp > $(OFFSET)/modulator_offset.sp
	cp signoff/iadc.toml $(OFFSET)/offset.toml
	for case in plus:5m minus:-5m; do name=$${case%%:*}; value=$${case#*:}; \
	    sed -e 's#^\.include analog/modulator.sp#.include $(OFFSET)/modulator_offset.sp#' \
	        -e 's/ modulator$$/ modulator_offset/' -e "s/^\.param vin_plus=/.param cmp_offset=$$value\n&/" \
	        benches/adc.sp > $(OFFSET)/adc_offset_$$name.sp; \
	    printf '\n[[bench]]\nname = "adc_offset_%s"\ndeck = "%s"\npost = "python3 scripts/adc_result.py"\nminutes = 90\n' \
	        $$name $(OFFSET)/adc_offset_$$name.sp >> $(OFFSET)/offset.toml; done
	signoff sim $(OFFSET)/offset.toml adc_offset_plus --corner tt --out $(OFFSET)/plus > $(OFFSET)/plus.log 2>&1 & \
	signoff sim $(OFFSET)/offset.toml adc_offset_minus --corner tt --out $(OFFSET)/minus > $(OFFSET)/minus.log 2>&1; wait
	@for name in plus minus; do run=$(OFFSET)/$$name/spec/adc_offset_$$name/tt; \
	    echo "offset $$name:" $$(grep -h -E '^(code_plus|code_minus|code_error_lsb|decisions_frame[12]|chop_errors) = ' $$run/run.log $$run/post.log); done

# Outside CI: a short copy of the converter bench at ff_hot that prints OTA1's gate difference
# at each chop edge of the first 20 cycles of frame 1.
PROBE := build/chop_probe
.PHONY: chop_probe
chop_probe: logic layout
	mkdir -p $(PROBE)
	sed -e '/^\.control/,$$d' benches/adc.sp > $(PROBE)/chop_probe.sp
	cat benches/chop_probe.control >> $(PROBE)/chop_probe.sp
	cp signoff/iadc.toml $(PROBE)/probe.toml
	printf '\n[[bench]]\nname = "chop_probe"\ndeck = "%s"\nminutes = 30\n' $(PROBE)/chop_probe.sp >> $(PROBE)/probe.toml
	signoff sim $(PROBE)/probe.toml chop_probe --corner ff_hot --out $(PROBE)/run > $(PROBE)/run.log 2>&1
	@grep -h '^chop_edge' $(PROBE)/run/spec/chop_probe/ff_hot/run.log

bench: logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: the block benches once at the crossings of the supply and temperature ranges, and
# the review runs. Every step runs even if one before it failed, and the target fails at the end.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_CORNERS := ss_cold,ff_hot_low,ff_cold_high,tt_wcs,tt_bcs
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings
crossings: layout
	mkdir -p $(CROSSINGS_OUT)
	rm -f $(CROSSINGS_OUT)/failed
	signoff sim $(CROSSINGS_CONFIG) ota1_ac int1_step ota2_ac clockgen noise --corner $(CROSSINGS_CORNERS) --samples 0 -j 2 --out $(CROSSINGS_OUT)/blocks > $(CROSSINGS_OUT)/blocks.log 2>&1 || echo blocks >> $(CROSSINGS_OUT)/failed
	signoff sim $(CROSSINGS_CONFIG) int1_offset --corner $(CROSSINGS_CORNERS) --samples 10 -j 2 --out $(CROSSINGS_OUT)/offset > $(CROSSINGS_OUT)/offset.log 2>&1 || echo offset >> $(CROSSINGS_OUT)/failed
	signoff sim $(CROSSINGS_CONFIG) int1_step_worst --corner ss_hot,ss_cold -j 2 --out $(CROSSINGS_OUT)/worst_start > $(CROSSINGS_OUT)/worst_start.log 2>&1 || echo worst_start >> $(CROSSINGS_OUT)/failed
	signoff sim $(CROSSINGS_CONFIG) int2_vcm_switches --corner ss_cold --out $(CROSSINGS_OUT)/vcm_switches > $(CROSSINGS_OUT)/vcm_switches.log 2>&1 || echo vcm_switches >> $(CROSSINGS_OUT)/failed
	signoff sim $(CROSSINGS_CONFIG) int1_step_cm --corner ss_cold --at vin_cm=0.5,0.6,0.7 -j 2 --out $(CROSSINGS_OUT)/input_cm > $(CROSSINGS_OUT)/input_cm.log 2>&1 || echo input_cm >> $(CROSSINGS_OUT)/failed
	cat $(CROSSINGS_OUT)/blocks.log $(CROSSINGS_OUT)/offset.log $(CROSSINGS_OUT)/worst_start.log $(CROSSINGS_OUT)/vcm_switches.log $(CROSSINGS_OUT)/input_cm.log
	test ! -e $(CROSSINGS_OUT)/failed

# The self-checking logic bench around the model. Inside signoff it builds in the run's folder.
# Its log is printed only after a clean run, so that a run error never shows a figure.
LOGIC_BENCH_DIR = $(or $(SIGNOFF_DIR),build/model)
LOGIC_BENCH_LOG = $(LOGIC_BENCH_DIR)/logic_bench.log

.PHONY: logic_bench
logic_bench:
	mkdir -p $(LOGIC_BENCH_DIR)
	iverilog -g2012 -o $(LOGIC_BENCH_DIR)/tb_logic.vvp model/iadc_modulator.sv model/tb_logic.sv rtl/iadc_logic.sv
	vvp -n $(LOGIC_BENCH_DIR)/tb_logic.vvp +params=tests/cases/model_plan.params +seed=1 > $(LOGIC_BENCH_LOG) 2>&1 \
	    && ! grep -q -E 'VVP ERROR|FATAL|ERROR:|Segmentation' $(LOGIC_BENCH_LOG) \
	    || { cat $(LOGIC_BENCH_LOG) >&2; exit 1; }
	cat $(LOGIC_BENCH_LOG)

# The kit's KLayout LVS on every drawn cell, after make layout. Inside signoff it works in the
# run's folder.
.PHONY: klayout_lvs
klayout_lvs:
	$(PYTHON_EXE) scripts/klayout_lvs.py

# the logic through the kit's stock OpenROAD flow, in a run folder of its own
.PHONY: flow
flow:
	bash flow/logic_flow.sh build/flow

# Outside CI: the model against the transistor converter at the five DC inputs of the model
# agreement row, at tt, ss_hot and ss_cold, one ngspice thread a run, side by side.
MODEL_CHECK_OUT ?= build/model_check
MODEL_CHECK_JOBS ?= 8

.PHONY: model_check
model_check: logic model layout
	signoff sim model/model_check.toml model_check --corner tt,ss_hot,ss_cold --at vin=-0.45,-0.2,0,0.2,0.45 \
	    -j $(MODEL_CHECK_JOBS) --out $(MODEL_CHECK_OUT) | tee $(MODEL_CHECK_OUT).log

# Outside CI: the datasheet's plots from the run folders of a sign-off run and of make model_check.
# PLOTS_RUN and MODEL_CHECK_RUN name those runs in the plots.
PLOTS_SIGNOFF ?= build/signoff/iadc

.PHONY: plots
plots: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pip install --quiet matplotlib
	$(VENV)/bin/python scripts/plots.py --signoff $(PLOTS_SIGNOFF) --signoff-run "$(PLOTS_RUN)" \
	    --model-check $(MODEL_CHECK_OUT) --model-check-run "$(MODEL_CHECK_RUN)" --out doc

# the LVS tests read the kit's databases through the machine's klayout module
$(VENV)/bin/pytest:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest

unit: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# The configurations run side by side, since the converter's transient sets the run time, and
# their logs are printed in turn once all have ended.
SIGNOFF_LOGS := build/signoff_logs

signoff: logic model layout
	@mkdir -p $(SIGNOFF_LOGS); pids=""; \
	for config in $(CONFIGS); do signoff run $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
