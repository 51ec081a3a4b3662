CONFIG ?= signoff/iadc.toml
CORNER ?= tt
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/iadc_cosim.vvp

.PHONY: all logic adc bench test unit signoff clean

all: logic

logic: $(LOGIC)

# the shell comes first, so its coarse timescale covers the logic too
$(LOGIC): rtl/iadc_cosim.sv rtl/iadc_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# one conversion pair at the typical corner
adc: logic
	signoff sim $(CONFIG) adc --corner $(CORNER) | tee build/adc.log
	@grep -o -E '(code_plus|code_minus|code_error_lsb|gain_error_pct|supply_current_ua|decisions_frame[12])=[^,]*' build/adc.log

bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest

unit: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: logic
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
