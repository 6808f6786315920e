# ==============================================================================
# Makefile   build, simulation and test targets of Barsync
# ==============================================================================

SHELL      := bash
PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build

# ---------------------------------------------------------------- leaf cells
CELLS      := cs_stage sq_buf edge_xnor bias_trim
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

STIMULI    := $(BUILD)/cases/din_packet64.sp $(BUILD)/cases/din_calibration.sp
COSIM      := $(BUILD)/verilator/cal_logic_cosim.so

.PHONY: all netlist stimuli
all: netlist stimuli $(COSIM)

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
	python3 -m barsync.stimulus $< $@ --start 1.05e-3

# PRBS7 data on din from 20 us to 900 us, so calibration runs under data
$(BUILD)/cases/din_calibration.sp: tests/cases/prbs7_period.txt barsync/stimulus.py
	@mkdir -p $(@D)
	python3 -m barsync.stimulus $< $@ --start 20e-6 --count 88 --scale data_on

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

# Calibration under PRBS data (finding R6), too long for CI; recorded in the
# Barsync design notes.
cal_data: all
	signoff sim benches/cal_data.toml cal_data --corner tt --out $(BUILD)/cal_data | tee $(BUILD)/cal_data.log
	@grep -E 'code_shift' $(BUILD)/cal_data.log || { echo "make cal_data: no figures printed"; exit 1; }

check-condition:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make cal: unknown corner '$(CORNER)'; the corners are $(CORNERS)"; exit 2;; esac
	@python3 -c 'import sys; v, t = sys.argv[1], sys.argv[2]; \
	  bad = (v and not 1.08 <= float(v) <= 1.32) or (t and not -40 <= float(t) <= 85); \
	  sys.exit("make cal: VDD must lie in 1.08..1.32 V and T in -40..85 C" if bad else 0)' '$(VDD)' '$(T)'

# ---------------------------------------------------------------- layout
# gated_core is drawn by one Magic script into build/layout. DRC, LVS and
# extraction belong to the sign-off configuration of the core, which is not
# written yet.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT     := $(BUILD)/layout
export LAYOUT_BUILD := $(LAYOUT)

.PHONY: core core-png
core: $(LAYOUT)/gated_core.gds

$(LAYOUT)/gated_core.gds: layout/gated_core.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > $(@D)/draw.log 2>&1 || { tail -20 $(@D)/draw.log; exit 1; }
	@test -f $@ || { echo "layout: $@ not written"; exit 1; }

core-png: $(LAYOUT)/gated_core.gds
	klayout -zz -r layout/render.py

# ---------------------------------------------------------------- tests
.PHONY: test pytest signoff clean
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  set -o pipefail; signoff run $$config | tee $(BUILD)/signoff-$$name.log || status=1; \
	  tail -n 1 $(BUILD)/signoff-$$name.log > $(BUILD)/signoff/$$name/verdict.txt; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
