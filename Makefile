# ----------------------------------------------------------------------
# Makefile  roltrip build, benches and sign-off
# ----------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/roltrip.toml
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)

.PHONY: all cell netlist typ step coldstart wake drain slice test signoff clean

all: netlist

# cell model
cell:
	$(PYTHON) scripts/cell_fit.py --out spice

# schematics to SPICE
netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/*.sym | build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

# benches, one corner
typ step coldstart wake drain slice: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# tests and sign-off
test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build

# slice layout and its extraction
.PHONY: layout extract layout-png

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/pwr_slice.tcl >build/layout/magic.log 2>&1 </dev/null
	! grep -q '^Error parsing' build/layout/magic.log
	test -s build/layout/pwr_slice.gds

extract: layout netlist
	signoff extract signoff/pwr_slice.toml pwr_slice

layout-png: layout
	$(PYTHON) scripts/layout_png.py

# real-number model
.PHONY: model model-sweep model-pv model-profiles

MODEL_SRC    := $(wildcard model/*.sv)
MODEL_BIN    := build/model/Vroltrip_model
MODEL_PARAMS ?= model/tt.params
VERILATOR    ?= verilator
VFLAGS       := --binary -j 2 --quiet-stats -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL

$(MODEL_BIN): $(MODEL_SRC)
	mkdir -p build/model
	$(VERILATOR) $(VFLAGS) --top-module roltrip_model -Mdir build/model \
	  $(MODEL_SRC) >build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

model: $(MODEL_BIN)
	$(MODEL_BIN) +params=$(MODEL_PARAMS) +mode=op +light=1.0 +vstor=0.95 +verilator+quiet

# model bench on two copies of HEAD, one with the share-phase fault
.PHONY: fault-model
fault-model:
	$(PYTHON) scripts/fault_model.py

model-sweep model-pv model-profiles: $(MODEL_BIN)
	$(PYTHON) scripts/model_records.py $(@:model-%=%) --model $(MODEL_BIN)

# datasheet and its plots
.PHONY: datasheet plots plot-efficiency plot-cell plot-coldstart plot-step

PLOTS := build/plots

# COMMIT names the sign-off run's commit where it is not HEAD
datasheet: plot-efficiency plot-cell
	$(PYTHON) scripts/datasheet.py $(if $(COMMIT),--commit $(COMMIT))

plot-efficiency:
	$(PYTHON) scripts/plot_efficiency.py $(if $(COMMIT),--commit $(COMMIT))

plot-cell:
	$(PYTHON) scripts/plot_cell.py

plots: plot-cell plot-coldstart plot-step

# A run whose row misses still leaves its wave, so a failed sim does not
# stop the plot; the plot script fails on a missing wave instead.
plot-coldstart: netlist
	rm -rf $(PLOTS)/coldstart
	-signoff sim $(CONFIG) coldstart --corner tt --at light=1.0 --at vdd=0.85 --out $(PLOTS)/coldstart
	$(PYTHON) scripts/plot_coldstart.py --run $(PLOTS)/coldstart

plot-step: netlist
	rm -rf $(PLOTS)/step
	-signoff sim $(CONFIG) step --corner tt --at skew=0 --at vdd=0.95 --out $(PLOTS)/step
	$(PYTHON) scripts/plot_step.py --run $(PLOTS)/step
