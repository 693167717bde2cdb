# ormsense build and checks

PYTHON ?= python3
BUILD  := build
COSIM  := $(BUILD)/cosim/read_cosim.vvp
CONFIG := signoff/ormsense.toml
CORNER ?= tt_1v80_27C

.PHONY: all deps cosim lint test main signoff check clean

all: cosim lint

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)

$(COSIM): rtl/ormsense_cal.sv benches/read_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME rtl/ormsense_cal.sv --top-module ormsense_cal

test: deps
	$(PYTHON) -m pytest -q tests

# the whole macro calibrating and reading at one corner, with the plot of that read
main: all deps
	signoff sim $(CONFIG) read_fast --corner $(CORNER)
	$(PYTHON) -m ormsense.plot_read $(BUILD)/signoff/ormsense.sim.read_fast/spec/read_fast/$(CORNER) $(BUILD)/main/read_fast_$(CORNER).png
	@echo "plot: $(BUILD)/main/read_fast_$(CORNER).png"

signoff: all deps
	signoff run $(CONFIG)

check: all deps test
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
