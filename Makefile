# ==============================================================================
# Makefile   build, simulation and test targets of Barsync
# ==============================================================================

SHELL      := bash
PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build

# ---------------------------------------------------------------- leaf cells
CELLS      := cs_stage sq_buf sq_clock edge_xnor din_filter bias_trim
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

STIMULI    := $(BUILD)/cases/din_packet64.sp $(BUILD)/cases/din_calibration.sp $(BUILD)/cases/din_pulses.sp
COSIM      := $(BUILD)/verilator/cal_logic_cosim.so

CORE_NETLIST := $(BUILD)/netlist/gated_core.spice

.PHONY: all netlist stimuli
all: netlist stimuli $(COSIM) $(CORE_NETLIST) layout

stimuli: $(STIMULI)

netlist: $(NETLISTS)

# Serialised on purpose: many xschem runs started together can cut a netlist short.
.NOTPARALLEL: netlist

$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

# gated_core with every subcircuit below it, the schematic that its layout
# is compared with
CORE_PARTS := $(addprefix $(BUILD)/xschem/,cs_stage.spice sq_buf.spice sq_clock.spice edge_xnor.spice din_filter.spice) \
              $(addprefix spice/,ring_osc.sp delay_block.sp edge_detector.sp gated_core.sp)

$(CORE_NETLIST): $(CORE_PARTS)
	@mkdir -p $(@D)
	cat $^ > $@

# ---------------------------------------------------------------- calibration logic
# The shim of ngspice's vlnggen frees the Verilator context that the model
# still uses, which made runs differ with the environment. A patched copy of
# the ngspice sources is put first on the source path. vlnggen names its
# library after a .v source only, so the .so is renamed.
NGSPICE_SRC := /usr/local/share/ngspice/scripts/src
SHIM        := $(BUILD)/verilator/shim

$(COSIM): rtl/cal_logic_cosim.sv rtl/cal_logic.sv rtl/cosim/verilator_shim.patch
	rm -rf $(@D) && mkdir -p $(SHIM)
	cp -r $(NGSPICE_SRC)/. $(SHIM)/
	patch -s -d $(SHIM) -p1 < rtl/cosim/verilator_shim.patch
	echo 'setcs sourcepath = ( $(CURDIR)/$(SHIM) $$sourcepath )' > $(@D)/.spiceinit
	cd $(@D) && ngspice vlnggen $(addprefix $(CURDIR)/,$(filter %.sv,$^)) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	grep -q '$(CURDIR)/$(SHIM)/verilator_shim.cpp' $(@D)/vlnggen.log \
	    || { echo "vlnggen did not build the patched shim"; exit 1; }
	mv $(@D)/.so $@

# ---------------------------------------------------------------- bench stimuli

$(BUILD)/cases/din_packet64.sp: tests/cases/packet64.txt barsync/stimulus.py
	@mkdir -p $(@D)
	python3 -m barsync.stimulus $< $@ --start 0.85e-3

# PRBS7 data on din from 20 us to 900 us, so calibration runs under data
$(BUILD)/cases/din_calibration.sp: tests/cases/prbs7_period.txt barsync/stimulus.py
	@mkdir -p $(@D)
	python3 -m barsync.stimulus $< $@ --start 20e-6 --count 88 --scale data_on

# short pulses inside runs of equal bits, timed by the bench's bit time and start
$(BUILD)/cases/din_pulses.sp: barsync/pulses.py barsync/stimulus.py
	@mkdir -p $(@D)
	python3 -m barsync.pulses $@

# ---------------------------------------------------------------- simulation
CONFIG     := signoff/barsync.toml
CORNERS    := tt ss ff
CORNER     ?= tt
VDD        ?=
T          ?=
FIGURES    := trim_code|period_error_pct|bit_errors

.PHONY: typ cal cal_data check-condition
# Both run the cdr bench: enable, calibration and the 64-bit packet, so both
# print the trim code, the period error after trim and the bit errors.
typ: all
	signoff sim $(CONFIG) cdr --corner tt --out $(BUILD)/typ | tee $(BUILD)/typ.log
	@grep -E '($(FIGURES))' $(BUILD)/typ.log || { echo "make typ: no figures printed"; exit 1; }

cal: check-condition all
	signoff sim $(CONFIG) cdr --corner $(CORNER) --out $(BUILD)/cal \
	    $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T)) | tee $(BUILD)/cal.log
	@grep -E '($(FIGURES))' $(BUILD)/cal.log || { echo "make cal: no figures printed"; exit 1; }

# calibration quiet and under PRBS data (finding R6), as sign-off runs it
cal_data: all
	signoff sim signoff/cal_data.toml cal_data --corner tt --out $(BUILD)/cal_data | tee $(BUILD)/cal_data.log
	@grep -E 'code_shift' $(BUILD)/cal_data.log || { echo "make cal_data: no figures printed"; exit 1; }

# ---------------------------------------------------------------- outside CI
# Period against the trim code, and the short benches at the crossings of
# the architecture's verification plan (Barsync design notes, section 3, and
# doc/crossings.rst).
SWEEP_CORNERS := tt ss ff tt_low_cold
CROSSINGS     := ss_wcs ff_bcs ff_low tt_high_cold tt_high_hot tt_low_cold tt_low_hot sf fs
EXTREMES      := tt_low_cold ss_low_cold ff_low_cold sf_low_cold fs_low_cold \
                 tt_high_hot ss_high_hot ff_high_hot sf_high_hot fs_high_hot \
                 tt_low_hot ss_low_hot ff_low_hot sf_low_hot fs_low_hot \
                 tt_high_cold ss_high_cold ff_high_cold sf_high_cold fs_high_cold
JOBS          ?= 4
comma         := ,
space         := $(subst ,, )

# Operating points of bias_trim with one stage's starving devices as loads,
# and the settling of pref, vbn and vbp after 16-code steps (Barsync design
# notes, section 1.25).
.PHONY: bias-op
bias-op: netlist
	python3 scripts/bias_op.py --folder $(BUILD)/bias_op --jobs $(JOBS)

.PHONY: sweep crossings
sweep: all
	@set -o pipefail; \
	signoff sim benches/crossings.toml trim_sweep --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    --at code=0,16,32,48,63 -j $(JOBS) --out $(BUILD)/sweep | grep 'period_us'

# The rows judge the crossings by the CI corners' limits, so a missed row
# (power-down at 85 C, say) does not stop the table. A run that prints no
# figure does: the table script fails on it.
# signoff sim empties its output folder, so one run holds every sweep.
crossings: all
	-signoff sim benches/crossings.toml trim_sweep \
	    --corner $(subst $(space),$(comma),$(CROSSINGS) $(filter-out $(CROSSINGS),$(EXTREMES))) \
	    --at code=0,63 -j $(JOBS) --out $(BUILD)/crossings/sweep > $(BUILD)/crossings-sweep.log 2>&1
	-signoff sim benches/crossings.toml core pdn --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    -j $(JOBS) --out $(BUILD)/crossings/blocks > $(BUILD)/crossings-blocks.log 2>&1
	python3 scripts/crossings_table.py $(CROSSINGS) --extremes $(EXTREMES)

# First clock edge against Tb/2 at the code that a search on the ring finds,
# at tt, ss and ff at every supply and temperature end (Barsync design notes,
# section 1.26).
EDGE_CORNERS := tt ss ff ff_low $(filter tt_% ss_% ff_%,$(EXTREMES))

.PHONY: first-edge
first-edge: all
	@set -o pipefail; \
	signoff sim benches/crossings.toml trim_edge --corner $(subst $(space),$(comma),$(EDGE_CORNERS)) \
	    -j $(JOBS) --out $(BUILD)/first_edge | grep '^trim_edge'

check-condition:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make cal: unknown corner '$(CORNER)'; the corners are $(CORNERS)"; exit 2;; esac
	@python3 -c 'import sys; v, t = sys.argv[1], sys.argv[2]; \
	  bad = (v and not 1.08 <= float(v) <= 1.32) or (t and not -40 <= float(t) <= 85); \
	  sys.exit("make cal: VDD must lie in 1.08..1.32 V and T in -40..85 C" if bad else 0)' '$(VDD)' '$(T)'

# ---------------------------------------------------------------- layout
# gated_core and bias_trim are each drawn by their own Magic script into
# build/layout, each with its own log. bias_trim is simulated from its
# extraction with the parallel fingers merged, because ngspice does not
# converge in power-down with its 369 single fingers (Barsync design notes,
# section 1.17). make core then runs DRC, LVS and extraction of both blocks and
# the core bench on the extracted gated_core, through the sign-off
# configuration of the core without its planted faults.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT     := $(BUILD)/layout
export LAYOUT_BUILD := $(LAYOUT)

EXTRACTED  := $(BUILD)/extracted

.PHONY: layout core core-png
layout: $(LAYOUT)/gated_core.gds $(LAYOUT)/bias_trim.gds $(EXTRACTED)/bias_trim_merged.spice

CORE_CONFIG := signoff/gated_core.toml
CORE_JOBS   ?= 4

core: all
	@set -o pipefail; signoff run $(CORE_CONFIG) --only drc,lvs,pex,spec -j $(CORE_JOBS) -v \
	    --out $(BUILD)/core 2>&1 | tee $(BUILD)/core.log
	@echo "== first-edge and din pulse rows, extracted gated_core"
	@cat $(BUILD)/core/spec/table.md

$(LAYOUT)/gated_core.gds: layout/gated_core.tcl layout/common.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > $(@D)/draw.log 2>&1 || { tail -20 $(@D)/draw.log; exit 1; }
	@test -f $@ || { echo "layout: $@ not written"; exit 1; }

$(LAYOUT)/bias_trim.gds: layout/bias_trim.tcl layout/common.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > $(@D)/bias_trim.log 2>&1 || { tail -20 $(@D)/bias_trim.log; exit 1; }
	@test -f $@ || { echo "layout: $@ not written"; exit 1; }

$(EXTRACTED)/bias_trim_merged.spice: $(LAYOUT)/bias_trim.gds $(BUILD)/xschem/bias_trim.spice \
                                     scripts/merge_parallel.py
	signoff extract layout/extract.toml bias_trim > $(BUILD)/extract-bias_trim.log 2>&1 \
	    || { tail -20 $(BUILD)/extract-bias_trim.log; exit 1; }
	python3 scripts/merge_parallel.py $(EXTRACTED)/bias_trim.spice $@

core-png: $(LAYOUT)/gated_core.gds
	klayout -zz -r layout/render.py

# ---------------------------------------------------------------- model
# Block runs, the model fit and the long streams at each CI corner (Barsync
# design notes, section 8). A missed row does not stop the figures; a corner
# that prints none does.
MODEL_FIGURES := trim_code|t32_us|k|supply_coeff_pct_per_v|temp_coeff_ppm_per_c|period_match_pct|jitter_estimate_ns|longest_run_simulated|longest_run_predicted|stream_bit_errors

.PHONY: model
model: all
	-signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out $(BUILD)/model \
	    > $(BUILD)/model.log 2>&1
	@for corner in $(CORNERS); do \
	  log=$(BUILD)/model/spec/model/$$corner/command.log; echo "== model at $$corner"; \
	  grep -E '^($(MODEL_FIGURES)) = ' $$log 2>/dev/null || { echo "make model: no figures at $$corner (see $$log)"; exit 1; }; \
	done

# ---------------------------------------------------------------- logic bench
# the Verilator bench and the Icarus reset test of cal_logic, outside signoff
.PHONY: logic
logic:
	@mkdir -p $(BUILD)/logic
	@set -o pipefail; python3 scripts/logic_bench.py --work $(BUILD)/logic | tee $(BUILD)/logic.log

# ---------------------------------------------------------------- logic flow
# cal_logic through the stock OpenROAD flow in build/flow, and a picture of
# the routed block
FLOW_GDS := $(BUILD)/flow/orfs/results/ihp-sg13g2/cal_logic/base/6_final.gds

.PHONY: flow flow-png
flow:
	@mkdir -p $(BUILD)
	set -o pipefail; python3 flow/run_flow.py | tee $(BUILD)/flow.log

flow-png:
	@test -f $(FLOW_GDS) || { echo "make flow-png: run make flow first"; exit 1; }
	LAYOUT_GDS=$(FLOW_GDS) LAYOUT_PNG=doc/cal_logic_layout.png LAYOUT_WIDTH=520 LAYOUT_HEIGHT=520 \
	    klayout -zz -r layout/render.py

# ---------------------------------------------------------------- tests
.PHONY: test pytest signoff clean
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# Every configuration runs at once, each printed when it ends. cal_data is
# one run and gets one core, and trim_range's sixty short runs of one or two
# CPU minutes each get two, as do first_edge's four runs of about six. The
# core's faults rerun their rows one corner after another after its spec
# rows, so it gets three cores to end well before the whole-circuit runs.
SIGNOFF_CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS     ?= $(shell nproc)
JOBS_cal_data    := 1
JOBS_gated_core  := 3
JOBS_trim_range  := 2
JOBS_first_edge  := 2
run_config       = ( signoff run -j $(or $(JOBS_$(1)),$(SIGNOFF_JOBS)) $(2) > $(BUILD)/signoff-$(1).log 2>&1; \
                     echo $$? > $(BUILD)/signoff-$(1).status )

signoff:
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/signoff-*.status
	@$(foreach config,$(SIGNOFF_CONFIGS),$(call run_config,$(basename $(notdir $(config))),$(config)) &) wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(BUILD)/signoff-$$name.log; \
	  test "$$(cat $(BUILD)/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	  mkdir -p $(BUILD)/signoff/$$name; tail -n 1 $(BUILD)/signoff-$$name.log > $(BUILD)/signoff/$$name/verdict.txt; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
