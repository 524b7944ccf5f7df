# comshift build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
BUILD := build

.PHONY: all rtl sp p1db test signoff layout plots flow clean

all: rtl

rtl: $(BUILD)/rtl/trim_ctrl

$(BUILD)/rtl/trim_ctrl: rtl/trim_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# typical S-parameter sweep: phase and S31 against V_VAR, on the drawn core
sp: layout
	$(SIGNOFF) sim signoff/comshift.toml sp --corner tt

# compression point of the stretch row p1db at typical, outside CI (25 minutes, three transients side by side)
p1db: rtl layout
	$(SIGNOFF) sim signoff/p1db.toml p1db --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

# leaf cells of the reflective core, one GDS each in build/gds
layout:
	$(or $(PYTHON_EXE),python3) layout/core.py

# stock OpenROAD flow on trim_ctrl, work folders in build/flow
flow:
	flow/run.sh $(BUILD)/flow

# datasheet curves from the sp folders of a finished signoff run
RUN ?= $(BUILD)/signoff/comshift
plots:
	$(PYTHON) doc/plots.py $(RUN) --source "$(SOURCE)"

signoff: rtl layout
	$(SIGNOFF) run signoff/comshift.toml

clean:
	rm -rf $(BUILD)
