SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := hake_tgate hake_amp hake_bias hake_comparator hake_phases hake_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL_SOURCES := rtl/hake_ctrl.sv benches/cosim/hake_ctrl_cosim.sv
# configurations only: the locked limits files are included by them, not run on their own
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CX ?= 1.55p
JOBS ?= $(shell nproc)

# the three process corners of the limits, by their process names
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot

.PHONY: all netlists rtl channel cal mc unit test clean layout extract crossings logic flow datasheet model model_parameters model_reading model_threshold
.DELETE_ON_ERROR:
all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the subcircuit line is checked
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat $(@D)/$*.log; exit 1; }
	@! grep -n 'IS MISSING' $@

rtl: build/rtl/hake_ctrl.vvp

# d_cosim drives the first root that Icarus lists, so the wrapper is named as the root
build/rtl/hake_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s hake_ctrl_cosim -o $@ $(RTL_SOURCES)

# argument checks
check_corner = $(if $(corner_$(CORNER)),,$(error CORNER=$(CORNER) is not one of tt ss ff))
define check_range
	@awk -v value='$(2)' 'BEGIN { if (value !~ /^-?[0-9]+(\.[0-9]+)?$$/ || value + 0 < $(3) || value + 0 > $(4)) { print "$(1)=" value " is not a number from $(3) to $(4)"; exit 1 } }'
endef
define check_cx
	@awk -v value='$(CX)' 'BEGIN { scale["p"] = 1000; scale["f"] = 1; \
	  if (value !~ /^[0-9]+(\.[0-9]+)?[pf]$$/) { print "CX=" value " is not a capacitance such as 1.55p or 350f"; exit 1 } \
	  ff = substr(value, 1, length(value) - 1) * scale[substr(value, length(value))]; \
	  if (ff < 300 || ff > 2900 || ff % 50 != 0) { print "CX=" value " must be whole 50 fF cells from 0.3p to 2.9p"; exit 1 } }'
endef

channel: netlists rtl layout
	$(check_corner)
	$(call check_range,VDD,$(VDD),1.62,1.98)
	$(call check_range,TEMP,$(TEMP),-40,85)
	signoff sim signoff/hake.toml channel charge -j $(JOBS) --corner $(corner_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP)

cal: netlists rtl layout
	$(check_cx)
	signoff sim signoff/hake.toml cal -j $(JOBS) --corner tt --at cx=$(CX)

mc: netlists layout
	$(check_corner)
	$(call check_range,VDD,$(VDD),1.62,1.98)
	signoff sim signoff/hake.toml amp -j $(JOBS) --corner $(corner_$(CORNER)) --at vdd=$(VDD) --samples 40

# The corners between the signed-off ones, one run of each block's shortest bench at each, written
# to doc/crossings.rst. The cal bench runs without mismatch because its mismatch row asks for
# typical alone and eight samples at five crossings would take over an hour. A run that misses a row
# still leaves its values for the table, so only a run with none stops the loop.
crossings: netlists rtl layout
	@rm -rf build/crossings
	@for bench in phases bias amp array comparator reset_timing cal; do \
	  extra=$$([ $$bench = cal ] && echo '--at cx=1.55p --samples 0'); \
	  for corner in $$(sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/crossings/hake_crossings.toml); do \
	    out=build/crossings/$${corner}_$$bench; \
	    command="signoff sim signoff/crossings/hake_crossings.toml $$bench --corner $$corner -j 2 $$extra --out $$out"; \
	    echo "$$command"; $$command || test -s $$out/spec/values.csv || exit 1; \
	    echo "$$command" > $$out/command; \
	    echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice benches rtl layout measure signoff ':!measure/crossings_table.py' || echo ' with local changes')" > $$out/commit; \
	  done; \
	done
	python3 -m measure.crossings_table build/crossings doc/crossings.rst

# the controller's testbench and reset test in Icarus, as the ctrl bench runs them
logic:
	benches/logic/ctrl.sh

# the controller through the stock sky130hd flow into build/flow, then its routing checks and timing
flow:
	bash flow/run.sh

# the error and noise model at typical: its block runs, the model and the transistors' five-point step
MODEL_RUN := build/model
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/tt/parameters.json

model: netlists rtl layout
	@rm -rf $(MODEL_RUN)
	signoff sim signoff/hake.toml model --corner tt -j 2 --out $(MODEL_RUN)

# Long records of the model, too long for CI. They take their parameters from a fresh run of the
# model bench, so that they follow this tree, and each writes a plot and a page with its figure into
# doc/. A missed row of the bench still leaves its parameters, and the records are written all the same.
model_parameters: netlists rtl layout
	@rm -rf $(MODEL_RUN)
	signoff sim signoff/hake.toml model --corner tt -j 2 --out $(MODEL_RUN) || test -s $(MODEL_PARAMETERS)

model_reading model_threshold: model_parameters
	python3 -m model.records $(@:model_%=%) $(MODEL_PARAMETERS) doc

unit:
	python3 -m unittest discover -s tests -t . -v

test: unit netlists rtl layout
	@mkdir -p build/signoff && { git describe --always --dirty 2> /dev/null || echo 'a tree outside git'; } > build/signoff/revision
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# doc/datasheet.md and its plots from the last `make test`, which leaves its runs in build/signoff
datasheet:
	python3 -m measure.datasheet build doc

# integrator layout: drawing, Magic's and KLayout's DRC, netgen LVS and the extracted netlist
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

layout: $(LAYOUT)/hake_integrator.lvs.report $(LAYOUT)/drc_klayout.lyrdb $(LAYOUT)/hake_integrator.pex.spice

# the channel bench at typical on the extracted core, which signoff/hake.toml lists
extract: netlists rtl layout
	signoff sim signoff/hake.toml channel -j $(JOBS) --corner tt --out build/extract

$(LAYOUT)/hake_integrator.gds: layout/hake_integrator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) layout/hake_integrator.tcl < /dev/null > $(@D)/draw.log 2>&1
	@test -s $@ || { cat $(@D)/draw.log; echo "no GDS written"; exit 1; }

# the schematic for LVS and for the integrator's own sign-off, with the amplifier it holds
$(LAYOUT)/hake_integrator.spice: build/netlist/hake_amp.spice spice/hake_integrator.spice
	@mkdir -p $(@D)
	cat build/netlist/hake_amp.spice spice/hake_integrator.spice > $@

$(LAYOUT)/hake_integrator.lvs.spice: $(LAYOUT)/hake_integrator.gds layout/check.tcl
	$(MAGIC) layout/check.tcl < /dev/null > $(LAYOUT)/check.log 2>&1 || { grep -v '^Diagnostic' $(LAYOUT)/check.log | tail -20; cat $(LAYOUT)/drc_magic.txt; exit 1; }
	@grep 'magic drc' $(LAYOUT)/check.log

# The kit's technology file orders the MIM's plane above every metal, so Magic counts metal4 over
# metal3 inside each MIM as parasitic (4 % more on CF1) though the top plate lies between them.
# Our extraction for simulation moves that plane between metal3 and metal4, which shields it.
$(LAYOUT)/shielded.tech: $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech layout/shield_mim.py
	@mkdir -p $(@D)
	python3 layout/shield_mim.py $< $@

$(LAYOUT)/hake_integrator.pex.spice: $(LAYOUT)/hake_integrator.gds $(LAYOUT)/shielded.tech layout/extract.tcl layout/merge_parallel.py
	$(MAGIC) layout/extract.tcl < /dev/null > $(LAYOUT)/extract.log 2>&1 || { tail -20 $(LAYOUT)/extract.log; exit 1; }
	python3 layout/merge_parallel.py $(LAYOUT)/hake_integrator.fingers.spice $@

# one thread, as the kit notes ask; every marker in the report is an error
$(LAYOUT)/drc_klayout.lyrdb: $(LAYOUT)/hake_integrator.gds
	cd $(LAYOUT) && klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	  -rd input=hake_integrator.gds -rd report=drc_klayout.lyrdb -rd topcell=hake_integrator \
	  -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > drc_klayout.log 2>&1
	@items=$$(grep -c '<item>' $@); echo "klayout drc: $$items errors"; test "$$items" -eq 0

# netgen 1.5 keeps dummies whose terminals are all on one net, so they are dropped
# from the layout's netlist before the match
$(LAYOUT)/hake_integrator.lvs.report: $(LAYOUT)/hake_integrator.lvs.spice $(LAYOUT)/hake_integrator.spice
	awk '/^X/ { for (i = 2; i <= NF && $$i !~ /^sky130_fd_pr__/; i++) ; \
	    shorted = 1; for (j = 3; j < i; j++) if ($$j != $$2) shorted = 0; \
	    if (shorted && i > 3) next } { print }' $(LAYOUT)/hake_integrator.lvs.spice > $(LAYOUT)/hake_integrator.lvs_active.spice
	cd $(LAYOUT) && netgen -batch lvs "hake_integrator.lvs_active.spice hake_integrator" "hake_integrator.spice hake_integrator" \
	  $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl hake_integrator.lvs.out > netgen.log 2>&1
	@grep -q 'Final result: Circuits match uniquely' $(LAYOUT)/hake_integrator.lvs.out || { tail -40 $(LAYOUT)/hake_integrator.lvs.out; exit 1; }
	@cp $(LAYOUT)/hake_integrator.lvs.out $@
	@echo "netgen lvs: circuits match uniquely"

clean:
	rm -rf build
