# wradcount: build, tests and the main channel run

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/wradcount.toml

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/wrc_*.tcl))

PYTHON_EXE ?= python3
LAYERS = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: all rtl model model-high mismatch events layout layout-png test logic channel channel2 signoff crossings datasheet flow clean

all: rtl events layout model

rtl: build/rtl/wrc_tot_counter_cosim.vvp

build/rtl/wrc_tot_counter_cosim.vvp: rtl/wrc_tot_counter.sv rtl/wrc_tot_counter_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s wrc_tot_counter_cosim -o $@ $^

model: build/model/wrc_channel.osdi

build/model/wrc_channel.osdi: model/wrc_channel.va
	mkdir -p build/model
	openvaf $< -o $@

events: benches/channel_events.spice benches/schedule2/events.spice

benches/channel_events.spice: benches/channel_schedule.txt benches/make_channel_events.py wradcount/channel.py
	PYTHONPATH=. $(PYTHON) benches/make_channel_events.py

benches/schedule2/events.spice: benches/schedule2/schedule.txt benches/make_channel_events.py wradcount/channel.py
	PYTHONPATH=. $(PYTHON) benches/make_channel_events.py $< $@

layout: $(LAYOUTS)

# Magic runs the drawing script in build/layout, where the script writes its GDS
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	test -s $@ || { tail -n 20 build/layout/$*.log >&2; exit 1; }

# Pictures of the drawn blocks in doc/, committed; the klayout module comes with $(PYTHON_EXE)
layout-png: $(patsubst build/layout/%.gds,doc/layout_%.png,$(LAYOUTS))

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $(LAYERS) $@

test: all
	$(PYTHON) -m pytest -q tests

logic:
	bash benches/logic/run.sh

flow:
	bash flow/run.sh

channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Shortest benches at the crossings of the specification's ranges, outside CI (doc/crossings.rst)
CROSSINGS = ss_fast_supply_cold,ff_slow_supply_hot,ff_slow_supply_cold,sf_slow_supply_hot,fs_slow_supply_hot,ss_low_passives_hot,ff_high_passives_cold

crossings: all
	$(SIGNOFF) sim crossings/crossings.toml dcop loop amp_loop threshold walk hit settle sink --corner $(CROSSINGS) --samples 0 --out build/crossings

# The channel on a second schedule of hits, outside CI
channel2: all
	$(SIGNOFF) sim benches/schedule2/channel2.toml channel2 --corner ss_hot,tt --out build/channel2

# The mismatch rows on 200 samples instead of CI's 40, at 1.62 V and the slow corner, outside CI
mismatch: all
	$(SIGNOFF) sim $(CONFIG) threshold hit --corner ss_cold,ss_hot --samples 200 --out build/mismatch

# Model against transistors from 4 to 40 ke- in the high range at ss_cold, outside CI
model-high: all
	$(SIGNOFF) sim model/high_check.toml model_high --corner ss_cold --out build/model-high

# Datasheet curves from typical runs and the mismatch run of the threshold, outside CI
datasheet: all layout-png
	$(SIGNOFF) sim datasheet/datasheet.toml tot waves model noise --corner tt --out build/datasheet
	$(SIGNOFF) sim datasheet/datasheet.toml threshold --corner ss_cold --samples 40 --out build/datasheet-samples
	PYTHONPATH=. $(PYTHON) datasheet/plots.py build/datasheet/spec build/datasheet-samples/spec doc

clean:
	rm -rf build
