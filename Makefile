CONFIG := signoff/pucdsm.toml
CORNER ?= tt
BENCHES := startup ota1_ac ota2_ac noise cal mod model
COSIM := build/rtl/bench_cosim
MISMATCH_JOBS ?= 3
OFFSET_CORNERS := tt,ss_cold,ff_cold
OFFSET_SAMPLES := 200
CAL_CORNERS := ss_cold
CAL_SAMPLES := 10

.PHONY: all cosim test test-python test-rtl logic flow ci signoff layout layout-plot mismatch crossings full-scale ron stored-code dac-steps plots \
	ramp-read cal-macro \
	sweep-runs FORCE $(BENCHES) clean

all: cosim

cosim: $(COSIM)

build/rtl/bench_cosim: benches/bench_cosim.sv benches/bench_sequencer.sv rtl/pucdsm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/pucdsm_logic_tb: tests/rtl/pucdsm_logic_tb.sv model/pucdsm_model.sv rtl/pucdsm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: test-rtl test-python

test-rtl: build/rtl/pucdsm_logic_tb
	vvp -n $< | tee build/rtl/pucdsm_logic_tb.log
	grep -q '^failures = 0$$' build/rtl/pucdsm_logic_tb.log
	grep -q '^unknown_outputs = 0$$' build/rtl/pucdsm_logic_tb.log

test-python: cosim layout
	python3 -m pytest -q tests

$(BENCHES): cosim layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: cosim layout
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || status=1; done; \
		exit $$status

# The summaries run even when a row misses, so that every sample is listed; the target fails after.
mismatch: cosim layout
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

flow:
	python3 flow/run.py

# The digital top with the decimation filter, a recorded run outside CI, since its routing takes
# about an hour of CPU.
flow-digital:
	python3 flow/run.py digital

# the decimation filter's RTL against its reference on the model's bitstreams and fixed patterns
# A signoff run gives each run its own folder.
decimator:
	python3 -m decimation.bench $${SIGNOFF_DIR:-build/decimator}

# the whole filter's ripple and rejection from its committed coefficients
decimator-response:
	python3 -m decimation.design

# every layout is redrawn and extracted, since Magic takes seconds for both
LAYOUT_CELLS := ota1 ota2 comp bias clkgen caps1 caps2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAF_GDS := $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)

layout: $(foreach cell,$(LAYOUT_CELLS) pucdsm,build/layout/$(cell)_extracted.spice) build/layout/pucdsm_schematic.spice

build/layout/pucdsm_schematic.spice: circuits/integ1.spice circuits/integ2.spice circuits/pucdsm.spice
	mkdir -p build/layout
	cat $^ > $@

$(LEAF_GDS): build/layout/%.gds: build/layout/%_extracted.spice

# the macro reads the leaves' GDS, so it is drawn after them
build/layout/pucdsm_extracted.spice: $(LEAF_GDS)

build/layout/%_extracted.spice: FORCE
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	test -s build/layout/$*.gds
	cd build/layout && rm -f $*.ext $*_magic.spice $*_extracted.spice && \
		CELL=$* $(MAGIC) ../../layout/extract.tcl < /dev/null > $*_extract.log 2>&1
	test -s build/layout/$*_magic.spice
	python3 layout/netlist.py $* build/layout/$*_magic.spice $@

layout-plot: layout
	for cell in $(LAYOUT_CELLS) pucdsm; do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build

# The figures are printed whatever they are, and the rows judge them. A run without them fails.
logic: build/rtl/pucdsm_logic_tb
	vvp -n $< > build/rtl/logic.log
	grep -E '^(failures|unknown_outputs) = [0-9]+$$' build/rtl/logic.log

# sweeps outside CI, recorded in doc/sweeps.rst and doc/design_review.rst

SWEEPS := sweeps/crossings.toml
CROSSINGS := ff_hot_low ff_passive_high ss_passive_low
CROSSING_BENCHES := startup ota1_ac ota2_ac noise cal
SPLITS := ff_hot_avdd_low ff_hot_dvdd_low ss_cold_avdd_low ss_cold_dvdd_low
SPLIT_BENCHES := mod
FULL_SCALE_CORNERS := ss_cold ss_hot
FULL_SCALE_FRACTIONS := 0.85 -0.85
RON_CORNERS := ss_cold $(CROSSINGS)
SWEEP_CORES := 3

# The rows bias_startup and ota1_gain_* carry their own supply and temperature, which would
# replace the crossing's, so every crossing run sets its corner's again.
conditions_ff_hot_low := --at vdd=1.7 --at temp=85
conditions_ff_passive_high := --at vdd=1.9 --at temp=-20
conditions_ss_passive_low := --at vdd=1.7 --at temp=85
conditions_ff_hot_avdd_low := --at vdd=1.7 --at dvdd=1.9 --at temp=85
conditions_ff_hot_dvdd_low := --at vdd=1.9 --at dvdd=1.7 --at temp=85
conditions_ss_cold_avdd_low := --at vdd=1.7 --at dvdd=1.9 --at temp=-20
conditions_ss_cold_dvdd_low := --at vdd=1.9 --at dvdd=1.7 --at temp=-20
# one cal run, without the planted-offset rows' runs at -6 mV and +6 mV
conditions_cal := --at planted_mv=0

figures_startup := startup_us
figures_ota1_ac := gain_code0_db gain_full_db gain_cost_db pm_deg cmfb_pm_deg
figures_ota2_ac := gain_code0_db pm_deg cmfb_pm_deg
figures_noise := snr_estimate_db
figures_cal := offset_before_mv offset_after_mv cal_clocks cal_code
figures_mod := ones_density ones_density_ideal ones_density_difference swing_margin_mv x1_transient_margin_mv kick_mv kick_recovery_ns code_moves
figures_ron := ron_input_sampling_kohm ron_summing_kohm ron_ci_series_kohm ron_cmfb_kohm ron_dac_bit_kohm ron_dac_bit_in_use_kohm

crossing_logs := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).log)) \
	$(foreach split,$(SPLITS),$(foreach bench,$(SPLIT_BENCHES),build/crossings/$(split)/$(bench).log))
full_scale_logs := $(foreach corner,$(FULL_SCALE_CORNERS),$(foreach fraction,$(FULL_SCALE_FRACTIONS),build/full-scale/$(corner)/$(fraction).log))
ron_logs := $(foreach corner,$(RON_CORNERS),build/ron/$(corner).log)

# run one bench, keep going past a missed row, and fail when a figure was not printed
define sweep_run
	@mkdir -p $(@D)
	signoff sim $(SWEEPS) $(1) --corner $(2) $(3) --samples 0 -j 1 --out $(basename $@) 2>&1 | tee $@ || true
	@for figure in $(figures_$(1)); do \
	  grep -Eq "[:,] $$figure=[-+.0-9]" $@ || { echo "$@: $(1) printed no $$figure"; exit 1; }; \
	done
endef

crossings: cosim layout
	$(MAKE) -k -j$(SWEEP_CORES) sweep-runs SWEEP_LOGS="$(crossing_logs)"

full-scale: cosim layout
	$(MAKE) -k -j$(SWEEP_CORES) sweep-runs SWEEP_LOGS="$(full_scale_logs)"

ron:
	$(MAKE) -k -j$(SWEEP_CORES) sweep-runs SWEEP_LOGS="$(ron_logs)"

# The cal deck reads the offset from ramps with the clock running beside its static reads, on the
# planted offsets, the corners and the mismatch samples. The tables list both reads of every run.
RAMP_READ_CORNERS := tt,ss_cold,ss_hot,ff_cold
RAMP_READ_JOBS ?= 8
RAMP_READ_CASE = $(shell sed -n 's/^planted_mv *= *//p' tests/cases/planted_offset.toml)
ramp-read: cosim layout
	mkdir -p build/ramp-read
	status=0; \
	signoff sim $(CONFIG) cal --corner $(RAMP_READ_CORNERS) --samples 0 --at planted_mv=-6,0,6 --at ramp_read=1 \
		-j $(RAMP_READ_JOBS) --out build/ramp-read/corners || status=1; \
	signoff sim $(CONFIG) cal --corner tt --samples 0 --at planted_mv=$(RAMP_READ_CASE) --at ramp_read=1 \
		-j $(RAMP_READ_JOBS) --out build/ramp-read/case || status=1; \
	signoff sim $(CONFIG) cal --corner tt --samples $(CAL_SAMPLES) --at ramp_read=1 \
		-j $(RAMP_READ_JOBS) --out build/ramp-read/samples || status=1; \
	for part in corners case samples; do \
		python3 -m measure.mismatch reads build/ramp-read/$$part > build/ramp-read/$$part.txt || status=1; \
		cat build/ramp-read/$$part.txt; \
	done; \
	exit $$status

# the DAC's input-referred step at every code, from operating points without mismatch
DAC_STEP_CORNERS := tt,ss_hot
dac-steps: cosim layout
	signoff sim sweeps/dac_steps.toml dac_steps --corner $(DAC_STEP_CORNERS) --samples 0 -j 2 --out build/dac-steps

# design review M1: calibration on the macro's extraction with 6 mV planted in each sign
cal-macro: cosim layout
	signoff sim sweeps/macro.toml cal_macro --corner tt --samples 0 --at planted_mv=-6,6 -j 2 --out build/cal-macro

# design review R10: calibrate two mismatch samples at 27 C, then load each code at -20 C and 85 C
stored-code: cosim layout
	python3 -m measure.stored_code build/stored-code -j $(SWEEP_CORES) > build/stored-code.txt; \
		status=$$?; cat build/stored-code.txt; exit $$status

# the datasheet's plots from whole signoff runs of signoff/pucdsm.toml and signoff/calibration.toml
RUN ?= build/signoff/pucdsm
CALIBRATION_RUN ?= build/signoff/calibration
plots:
	python3 tools/plots.py $(RUN) doc/plots --calibration-run $(CALIBRATION_RUN)

# the decimation filter's response and its words' spectrum at -4 dBFS from a decimator bench run
DECIMATOR_RUN ?= build/decimator
decimator-plots:
	python3 tools/decimator_plots.py $(DECIMATOR_RUN) doc/plots

sweep-runs: $(SWEEP_LOGS)
	@grep -h "^row \|: " $^ | grep -v "^Not a sign-off"

build/crossings/%.log: FORCE
	$(call sweep_run,$(notdir $*),$(patsubst %/,%,$(dir $*)),$(conditions_$(patsubst %/,%,$(dir $*))) $(conditions_$(notdir $*)))

build/full-scale/%.log: FORCE cosim
	$(call sweep_run,mod,$(patsubst %/,%,$(dir $*)),--at input_fraction=$(notdir $*))

build/ron/%.log: FORCE
	$(call sweep_run,ron,$*,)

FORCE:
