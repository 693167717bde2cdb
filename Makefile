# ormsense build and checks

PYTHON ?= python3
BUILD  := build
COSIM  := $(BUILD)/cosim/read_cosim.vvp $(BUILD)/cosim/read_cosim_verify.vvp
CONFIG := signoff/ormsense.toml
CORNER ?= tt_1v80_27C

.PHONY: all deps cosim lint layout test main signoff check crossed bitline-study retention-temperature code0-noise clean

all: cosim lint layout

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)

$(BUILD)/cosim/read_cosim.vvp: rtl/ormsense_cal.sv benches/read_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# verify reads only, for the runs whose rows read no user words
$(BUILD)/cosim/read_cosim_verify.vvp: rtl/ormsense_cal.sv benches/read_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -DVERIFY_ONLY -o $@ $^

layout: $(BUILD)/layout/core3.gds

$(BUILD)/layout/core3.gds: layout/core3.tcl
	mkdir -p $(dir $@)
	CORE3_OUT=$(dir $@) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(BUILD)/layout/magic.log 2>&1 || (tail -20 $(BUILD)/layout/magic.log; exit 1)
	test -s $@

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
	signoff run $(CONFIG); status=$$?; \
	signoff run signoff/core3.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossed corners, outside CI (doc/crossed_corners.md)
crossed: all deps
	bash sweeps/crossed.sh

# retention at the calibrated code over temperature at the typical corner, outside CI (doc/datasheet.md)
retention-temperature: all deps
	mkdir -p $(BUILD)/retention
	signoff sim $(CONFIG) retention --corner tt_1v80_27C --at temp=0,27,55,85 > $(BUILD)/retention/tt_1v80_27C.txt 2>&1
	for temp in 0.0 27.0 55.0 85.0; do \
	    cp $(BUILD)/signoff/ormsense.sim.retention/spec/retention/tt_1v80_27C_temp_$$temp/command.log $(BUILD)/retention/tt_1v80_27C_$$temp.log; \
	done
	cat $(BUILD)/retention/tt_1v80_27C.txt

# folded, twisted and open bit-lines on the model at every corner, outside CI (doc/datasheet.md)
bitline-study: all deps
	mkdir -p $(BUILD)/study
	for corner in tt_1v80_27C ss_1v62_0C ff_1v98_0C sf_1v62_85C fs_1v98_0C; do \
	    signoff sim sweeps/study.toml bitline_study --corner $$corner > $(BUILD)/study/$$corner.txt 2>&1 || exit 1; \
	    cp $(BUILD)/signoff/study.sim.bitline_study/spec/bitline_study/$$corner/command.log $(BUILD)/study/$$corner.log; \
	    cat $(BUILD)/study/$$corner.txt; \
	done

# the first pass at code 0 on core3 with and without the latch's input noise, outside CI (doc/failures.md)
code0-noise: all deps
	signoff sim sweeps/noise.toml code0_noise --corner $(CORNER)

clean:
	rm -rf $(BUILD)
