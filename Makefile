CONFIG := signoff/pucdsm.toml
CORNER ?= tt
BENCHES := startup ota1_ac ota2_ac noise cal mod
COSIM := build/rtl/bench_cosim

.PHONY: all cosim test test-python test-rtl logic-reset ci signoff layout layout-plot $(BENCHES) clean

all: cosim

cosim: $(COSIM)

build/rtl/bench_cosim: benches/bench_cosim.sv benches/bench_sequencer.sv rtl/pucdsm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/pucdsm_ctrl_tb: tests/rtl/pucdsm_ctrl_tb.sv rtl/pucdsm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: test-rtl test-python

test-rtl: build/rtl/pucdsm_ctrl_tb
	vvp -n $< | tee build/rtl/pucdsm_ctrl_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/pucdsm_ctrl_tb.log
	grep -q '^unknown_outputs = 0$$' build/rtl/pucdsm_ctrl_tb.log

test-python: cosim
	python3 -m pytest -q tests

$(BENCHES): cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

ci:
	bash .ci/run

# the layout is always redrawn, since Magic writes the GDS in seconds
layout:
	mkdir -p build/layout
	rm -f build/layout/ota1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl \
		< /dev/null > build/layout/ota1.log 2>&1
	test -s build/layout/ota1.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ota1.gds doc/ota1_layout.png

clean:
	rm -rf build

logic-reset: build/rtl/pucdsm_ctrl_tb
	vvp -n $< > build/rtl/logic_reset.log
	grep '^unknown_outputs = ' build/rtl/logic_reset.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/logic_reset.log
