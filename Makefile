CONFIG := signoff/pucdsm.toml
CORNER ?= tt
BENCHES := startup ota1_ac ota2_ac noise cal mod
COSIM := build/rtl/bench_cosim
MISMATCH_JOBS ?= 3
OFFSET_CORNERS := tt,ss_cold,ff_cold
OFFSET_SAMPLES := 200
CAL_CORNERS := ss_cold
CAL_SAMPLES := 10

.PHONY: all cosim test test-python test-rtl logic-reset ci signoff layout layout-plot mismatch $(BENCHES) clean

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

# The summaries run even when a row misses, so that every sample is listed; the target fails after.
mismatch: cosim
	mkdir -p build/mismatch
	status=0; \
	signoff sim sweeps/mismatch.toml offset --corner $(OFFSET_CORNERS) --samples $(OFFSET_SAMPLES) \
		-j $(MISMATCH_JOBS) --out build/mismatch/offset || status=1; \
	python3 -m measure.mismatch offset build/mismatch/offset --corners $(OFFSET_CORNERS) \
		--samples $(OFFSET_SAMPLES) > build/mismatch/offset_summary.txt || status=1; \
	cat build/mismatch/offset_summary.txt; \
	signoff sim sweeps/mismatch.toml cal_mismatch --corner $(CAL_CORNERS) --samples $(CAL_SAMPLES) \
		-j $(MISMATCH_JOBS) --out build/mismatch/cal || status=1; \
	python3 -m measure.mismatch cal build/mismatch/cal --corners $(CAL_CORNERS) \
		--samples $(CAL_SAMPLES) > build/mismatch/cal_summary.txt || status=1; \
	cat build/mismatch/cal_summary.txt; \
	exit $$status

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
