XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := nvc ad_pass ad_comp bias zc_comp flip_drv flip_sw ls_down
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout model logic flow core-plot datasheet-plots test signoff power crossings records clean

all: netlists rtl layout model logic

netlists: $(NETLISTS)

# xschem exits with no netlist where HOME lacks .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ad_comp bias nvc ad_pass flip_sw flip_drv
# power leaves simulated with identical parallel fingers merged
MERGED := nvc ad_pass flip_sw flip_drv

layout: $(LAYOUTS:%=build/layout/%.gds) $(MERGED:%=build/merged/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

build/merged/%.spice: build/layout/%.gds layout/merge.tcl
	@mkdir -p build/merged
	cd build/merged && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/merge.tcl </dev/null
	@test -s $@

PYTHON_EXE ?= python3

core-plot: layout
	$(PYTHON_EXE) doc/plot_core.py

# the datasheet's curves and table from the folder of a whole sign-off run (RUN)
RUN ?= build/signoff/enkflipbridge
datasheet-plots:
	python3 doc/plot_datasheet.py $(RUN)
	python3 doc/plot_datasheet.py $(RUN) --table

clean:
	rm -rf build

rtl: build/rtl/flip_cal_cosim.vvp

build/rtl/flip_cal_cosim.vvp: rtl/flip_cal.sv rtl/flip_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: all
	python3 -m pytest -q tests

power: all
	signoff sim signoff/enkflipbridge.toml power --corner typical

# recorded runs outside CI; BENCH, CORNER or RECORD narrow a run to some of them
crossings: all
	python3 benches/records.py crossings $(BENCH:%=--bench %) $(CORNER:%=--corner %)

records: all
	python3 benches/records.py records $(RECORD:%=--record %)

MODEL_SOURCES := model/enk_model_pkg.sv model/enk_plant.sv model/model_top.sv rtl/flip_cal.sv

model: build/model/model_top

build/model/model_top: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -j 2 --top-module model_top -Mdir build/model/obj -o ../model_top $(MODEL_SOURCES)

# the kit's stock OpenROAD flow on flip_cal, into build/flow
flow:
	python3 flow/run_flow.py --out build/flow

LOGIC_SOURCES := model/enk_model_pkg.sv model/enk_plant.sv rtl/flip_cal.sv model/logic_tb.sv

logic: build/logic/logic_tb

build/logic/logic_tb: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	verilator --binary --timing --no-sched-zero-delay -j 2 --top-module logic_tb -Mdir build/logic/obj -o ../logic_tb $(LOGIC_SOURCES)
