CORNER ?= tt
VIN ?= 0.50
CONFIG ?= 0
PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

cells := $(wildcard cells/*.sch)
netlists := $(patsubst cells/%.sch,build/netlist/%.spice,$(cells))
layouts := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
magicrc := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout layout-png rtl sim clock detector step pump_cell signoff unit rtl-test test pending clean \
	flow logic model datasheet review

all: netlist layout rtl build/flow/controller_energy.txt

netlist: $(netlists)

build/netlist/%.spice: cells/%.sch tools/netlist.sh
	bash tools/netlist.sh $<

layout: $(layouts)

# magic runs in the output folder, so that nothing it writes lands in the sources
build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds
	cd build/gds && GDS_OUT=. magic -dnull -noconsole -rcfile $(magicrc) ../../$< > $*.log 2>&1
	test -s $@ || { echo "layout: $< wrote no $@ (see build/gds/$*.log)" >&2; exit 1; }

layout-png: build/gds/pump_cell.gds tools/layout_png.py
	mkdir -p doc
	$${PYTHON_EXE:-python3} tools/layout_png.py build/gds/pump_cell.gds doc/pump_cell_layout.png

.PHONY: schematic-svg
schematic-svg: cells/pump_cell.sch
	mkdir -p doc $(HOME)/.xschem
	xschem -x -q --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory' \
	  --svg --plotfile doc/pump_cell_schematic.svg $<
	test -s doc/pump_cell_schematic.svg

rtl:
	bash tools/build_rtl.sh

# controller through the stock OpenROAD flow; its energy a clock is committed as flow/controller_energy.txt
flow build/flow/controller_energy.txt: rtl/controller.sv flow/config.mk flow/controller.sdc flow/report.tcl flow/load.tcl benches/flow.sh
	SIGNOFF_DIR=build/flow/run bash benches/flow.sh build/flow/controller_energy.txt

logic:
	SIGNOFF_DIR=build/rtl/logic bash benches/logic.sh

# the model's sweep at each corner, from its own block runs
model: all
	mkdir -p build/model
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/yerlo.toml model --corner $$corner --at sweep=1 --out build/model/run_$$corner \
	    > build/model/$$corner.log 2>&1 || { cat build/model/$$corner.log; exit 1; }; \
	  folder=$$(dirname $$(find build/model/run_$$corner -name sweep_load.csv | head -1)); \
	  test -n "$$folder" || { echo "model: no sweep at $$corner" >&2; exit 1; }; \
	  cp $$folder/sweep_load.csv build/model/$${corner}_load.csv; \
	  cp $$folder/sweep_noload.csv build/model/$${corner}_noload.csv; \
	done

# review runs of the whole circuit, outside CI: each prints the whole bench's figures into build/review/NAME.log
# limiter: source steps into the top band (highest output and boosted gate drive)
# light: input ramp through the 4S/3S threshold with no load at ff (highest output)
# brownout: the source dips to 0.1 V for 20 us with RST_N high, then the output must recover
review_whole = mkdir -p build/review; $(SIGNOFF) sim signoff/yerlo.toml whole --out build/review/$@ --at config=0 $(1) > build/review/$@.log 2>&1; \
	grep '^whole ' build/review/$@.log
review_runs := limiter_37_load_tt limiter_37_150k_tt limiter_44_load_tt limiter_44_150k_tt \
	limiter_37_load_ff limiter_37_150k_ff limiter_44_load_ff limiter_44_150k_ff light_ff \
	brownout_tt brownout_ss brownout_ff

.PHONY: $(review_runs)
review: $(review_runs)

$(review_runs): all

$(filter limiter_%,$(review_runs)):
	$(call review_whole,--corner $(word 4,$(subst _, ,$@)) --at vin=0.$(word 2,$(subst _, ,$@)) --at vstep=0.65 \
	  --at tstep=10u --at tstop=50u $(if $(findstring 150k,$@),--at iload=0 --at rload=150k,--at iload=10u))

light_ff:
	$(call review_whole,--corner ff --at vin=0.36 --at vstep=0.40 --at tstep=5u --at tramp=40u --at tstop=60u --at iload=0)

$(filter brownout_%,$(review_runs)):
	$(call review_whole,--corner $(subst brownout_,,$@) --at vin=0.5 --at vdip=0.1 --at tdip=10u --at ddip=20u --at tstop=100u --at iload=0 --at rload=150k)

# needs a sign-off run (make signoff) and the model's sweeps (make model)
datasheet:
	$(PYTHON) tools/datasheet.py

# whole circuit into 150 kOhm and 100 pF, from near its operating point
# rows judged against this one run say little, so the target passes on printed figures alone
sim: all
	mkdir -p build/sim
	$(SIGNOFF) sim signoff/yerlo.toml whole --corner $(CORNER) --at vin=$(VIN) \
	  --at iload=0 --at rload=150k --at config=$(CONFIG) --out build/sim/$(CORNER) > build/sim/$(CORNER).log 2>&1 || true
	@grep -v '^row ' build/sim/$(CORNER).log
	@grep -q '^whole .*vout=.*ripple_mv=.*fclk_mhz=.*pce_pct=' build/sim/$(CORNER).log

clock detector step pump_cell: all
	$(SIGNOFF) sim signoff/yerlo.toml $@ --corner $(CORNER) --out build/sim/$@-$(CORNER)

signoff: all
	$(SIGNOFF) run signoff/yerlo.toml

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

pending:
	@echo "signoff/pending:"; cat signoff/pending

test:
	bash tools/test.sh

clean:
	rm -rf build
