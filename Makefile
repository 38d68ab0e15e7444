# hinge-e build

PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CELLS := pa_driver pa_cascode pa_bias pa_load pa_resonator
# cells whose symbols carry parameters
PARAMETER_CELLS := pa_resonator
NETLISTS := $(CELLS:%=build/%.spice)
export PDK := ihp-sg13g2

.PHONY: all netlists layout pex pa check signoff test plots layout-plots clean

all: layout pa

netlists: $(NETLISTS)

# netlist one cell
# Each run keeps its undo buffer in memory, because several runs that start
# together otherwise collide on the files in ~/.xschem.
build/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build $(HOME)/.xschem
	@echo "netlisting $*"
	@rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o build $< >build/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*, see build/$*.xschem.log"; exit 1; }
	@if echo " $(PARAMETER_CELLS) " | grep -q " $* "; then tclsh cells/subckt_params.tcl cells/$*.sym $@; fi

# draw the core in Magic
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := pa_cascode pa_bias pa_driver
GDS := $(LAYOUTS:%=build/gds/%.gds)

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/ties.tcl
	@mkdir -p build/gds
	@echo "drawing $*"
	@rm -f $@
	$(MAGIC) $< >build/gds/$*.magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no layout for $*, see build/gds/$*.magic.log"; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@

# project's own extraction of the drawn blocks, with parallel fingers merged
PEX := build/pex/pa_cascode.spice build/pex/pa_bias.spice build/pex/pa_driver.spice

pex: $(PEX)

build/pex/%.spice: build/gds/%.gds build/%.spice layout/extract.tcl
	@mkdir -p build/pex
	@echo "extracting $*"
	@rm -f $@
	EXTRACT_CELL=$* EXTRACT_GDS=$(CURDIR)/$< EXTRACT_SCHEMATIC=$(CURDIR)/build/$*.spice EXTRACT_OUT=$(CURDIR)/$@ \
	  $(MAGIC) layout/extract.tcl >build/pex/$*.magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no netlist for $*, see build/pex/$*.magic.log"; exit 1; }

pa: netlists layout pex
	signoff sim signoff/hinge_e.toml pa --corner tt --samples 0

# project tests
check:
	tclsh tests/run.tcl

# whole sign-off of every configuration
signoff: netlists layout pex
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: signoff check

# crossing runs, outside CI, recorded in doc/crossings.md
.PHONY: crossings
crossings: netlists layout pex
	tclsh records/crossings.tcl

# plots and results table of the last sign-off run
plots:
	tclsh doc/plots/plot_pa.tcl build/signoff/hinge_e/spec/pa/tt doc/plots/pa_waveforms_tt.png
	tclsh doc/results_table.tcl build/signoff/hinge_e/spec/values.csv

# layout pictures from the built GDS
layout-plots: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) doc/plots/plot_layout.py build/gds/$$cell.gds doc/plots/$$cell.png || exit 1; \
	done

clean:
	rm -rf build

# power-control logic in Icarus, and through the stock OpenROAD flow
.PHONY: logic flow
logic:
	signoff sim signoff/hinge_e.toml logic --corner tt --samples 0

flow:
	signoff sim signoff/hinge_e.toml flow --corner tt --samples 0

# Verilog-A model of the output stage
.PHONY: model
model: build/model/pa_switch.osdi

build/model/pa_switch.osdi: model/pa_switch.va
	@mkdir -p build/model
	@echo "compiling pa_switch"
	openvaf $< -o $@

# The model bench loads the compiled model.
signoff: model

# records of the model at tt, outside CI
.PHONY: records
records: netlists layout pex model
	tclsh records/model_records.tcl

# transistor records, outside CI, in doc/records/ and doc/records.md
.PHONY: vswr-stress transistor-records records-table record-plots
vswr-stress: netlists layout pex
	tclsh records/transistor_records.tcl run vswr
	tclsh records/transistor_records.tcl table

transistor-records: netlists layout pex
	tclsh records/transistor_records.tcl run code vdd
	tclsh records/transistor_records.tcl table

records-table:
	tclsh records/transistor_records.tcl table

# plots of the records and of the pa run at tt of the last sign-off run
record-plots:
	tclsh records/record_plots.tcl
	tclsh doc/plots/plot_pa.tcl build/signoff/hinge_e/spec/pa/tt doc/plots/pa_waveforms_tt.png

# amplifier on the model with pa_ctrl in d_cosim, outside CI
.PHONY: cosim-record
cosim-record: netlists layout pex model
	tclsh records/cosim_record.tcl

# EN rising and code steps with the drive on, at every corner, outside CI
.PHONY: transitions-record
transitions-record: netlists layout pex
	signoff sim records/hinge_e_transitions.toml transitions --corner tt,ss_hot,ss_cold,ss_cold_bcs,ff_cold,ff_cold_wcs -j 6 --out build/signoff/transitions
	tclsh records/transitions_record.tcl build/signoff/transitions doc/records/transitions.md

# output power and PAE over the 2.4 GHz band at every corner, outside CI
.PHONY: band-record
# signoff sim exits 1 when a band row misses its limit, so its status is ignored here and
# band_record.tcl fails instead on any run that left no figures.
band-record: netlists layout pex
	rm -rf build/signoff/band-record
	-signoff sim signoff/hinge_e.toml band --corner tt,ss_hot,ss_cold,ss_cold_bcs,ff_cold,ff_cold_wcs --at f0=2.4e9,2.42e9,2.44e9,2.46e9,2.4835e9 \
	  --samples 0 -j $$(n=$$(nproc); echo $$((n < 6 ? n : 6))) --out build/signoff/band-record
	tclsh records/band_record.tcl build/signoff/band-record
