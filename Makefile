IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD     := build
RTL_OUT   := $(BUILD)/rtl
LOGIC_OUT := $(BUILD)/test-logic
COSIM_OUT := $(BUILD)/test-cosim

CAL_SOURCES := rtl/dryref_cal.sv
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM_VVP   := $(RTL_OUT)/dryref_cal_cosim.vvp
COSIM_PARAM := $(RTL_OUT)/dryref_cal_cosim.param
LOGIC_VVP   := $(LOGIC_OUT)/dryref_cal_tb.vvp
OSDI_DIR    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: all rtl layout layout-png test-logic test-logic-model test-calmodel test-modeltc test-flow test-cosim test-measure test-retry test-rules test signoff cal cal-mismatch cal-transfer mismatch-qpair netlists crossings noise plots

all: rtl

# the parameter file is rewritten every time so that it names this checkout
rtl: $(COSIM_VVP)
	printf '.param dryref_cal_vvp="%s"\n' "$(abspath $(COSIM_VVP))" > $(COSIM_PARAM)

$(COSIM_VVP): rtl/dryref_cal_cosim.sv $(CAL_SOURCES)
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s dryref_cal_cosim -o $@ $^

$(LOGIC_VVP): tests/rtl/dryref_cal_tb.sv $(CAL_SOURCES)
	mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s dryref_cal_tb -o $@ $^

# vvp returns 0 whatever the bench found, so the summary line decides
test-logic: $(LOGIC_VVP)
	$(VVP) -n $(LOGIC_VVP) > $(LOGIC_OUT)/run.log 2>&1; \
	rc=$$?; cat $(LOGIC_OUT)/run.log; \
	test $$rc -eq 0 && tail -n 1 $(LOGIC_OUT)/run.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# A vvp that cannot be opened leaves the logic outputs at zero without an
# error, and ngspice has also been seen to hang on it, so the port-count
# warning fails the test and the run has a time limit.
test-cosim: rtl
	mkdir -p $(COSIM_OUT)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  'osdi $(OSDI_DIR)/psp103.osdi' 'osdi $(OSDI_DIR)/psp103_nqs.osdi' \
	  "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(COSIM_OUT)/.spiceinit
	cd $(COSIM_OUT) && timeout 120 $(NGSPICE) -b $(CURDIR)/tests/cases/cosim_sar.sp > run.log 2>&1; \
	rc=$$?; grep -E '^[a-z_]+ = |FAIL' run.log; \
	test $$rc -eq 0 && grep -q '^cosim_failures = 0$$' run.log \
	  && ! grep -q 'mismatched XSPICE/co-simulator' run.log

# the real-number model's parameter reading, the logic bench's runner and its own counting
test-logic-model:
	tclsh tests/logic_test.tcl

# the model half of the calmodel bench on known figures
test-calmodel:
	tclsh tests/calmodel_test.tcl

# fits and readings of the modeltc bench on known answers
test-modeltc:
	tclsh tests/modeltc_test.tcl

# report reading of the flow bench, and its failure when the flow cannot run
test-flow:
	tclsh tests/flow_test.tcl

test-measure:
	tclsh tests/measure.tcl

# the step-limit runner of the tc and calmodel benches
test-retry:
	tclsh tests/retry_test.tcl

# drawn blocks: each layout script writes build/layout/CELL.gds from the project root
LAYOUT_CELLS := dryref_qpair dryref_rptat dryref_inpair
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl circuits/%.sp
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	test -s $@

# the project's own measure of LU.b and the wide-metal spacing rules on the drawn blocks;
# exit 1 is a broken rule, 2 an unreadable input
test-rules: layout
	tclsh tests/layout_rules_test.tcl
	tclsh scripts/layout_rules.tcl $(LAYOUT_CELLS)

# pictures of the drawn blocks for the datasheet
layout-png: layout
	for cell in $(LAYOUT_CELLS); do klayout -b -r scripts/plot_layout.py -rd cell=$$cell || exit 1; done

netlists:
	mkdir -p build/netlists
	tclsh scripts/gen_qpair.tcl build/netlists/dryref_qpair.sp
	cmp build/netlists/dryref_qpair.sp circuits/dryref_qpair.sp

# every configuration in signoff/, whole; only SIGNOFF PASS is signed off
signoff: rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: rtl netlists test-logic test-logic-model test-calmodel test-modeltc test-flow test-cosim test-measure test-retry test-rules signoff

# the main job: whole-circuit calibration at the typical corner, on the drawn core
cal: rtl layout
	signoff sim signoff/dryref.toml cal --corner tt

# the whole-circuit calibration with the latch and the logic acting, on the first ten mismatch
# samples at tt, beside calmodel on the same samples
cal-mismatch: rtl layout
	signoff sim signoff/dryref.toml cal --corner tt --samples 10 --out build/cal-mismatch
	signoff sim signoff/dryref.toml calmodel --corner tt --samples 10 --out build/cal-mismatch-model

# the first stage's transfer while calibrating, without mismatch at tt: the trip level and the
# slope that calmodel's model half takes as design values
cal-transfer: rtl layout
	signoff sim signoff/dryref.toml cal_transfer --corner tt --out build/cal-transfer

# mismatch of the npn arrays alone, sigma of vbg over 30 samples
mismatch-qpair:
	signoff sim signoff/dryref.toml qpair_mismatch --corner tt --samples 30

# each block's shortest bench, then loop, trim, loadstep, psrr and cal, at the crossings of
# the specification's ranges; outside CI, and every run is kept, failures too. CROSSING_JOBS
# runs side by side, one ngspice thread each
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := bias latch lsup bias_kick loop trim loadstep psrr cal
CROSSING_JOBS ?= 6

crossings: rtl layout
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo $$bench $$corner; done; done | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
	  'signoff sim crossings/dryref_crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; tail -n 3 build/crossings/$$0.$$1.log'

# the output noise of the closed loop at tt, kept out of CI, for the datasheet
noise: rtl layout
	signoff sim datasheet/dryref_datasheet.toml noise --corner tt --out build/datasheet

# the datasheet's curves, from the run folders of the last signoff run and of make noise
plots:
	tclsh scripts/plots.tcl build/signoff/dryref/spec build/datasheet/spec doc/img
