# wakdet build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := wakdet_gain wakdet_cmbias wakdet_short wakdet_rect_core wakdet_rect_in \
         wakdet_det_load wakdet_ptat wakdet_dac5 wakdet_comp
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist rtl layout layout-plot clean setup channel test

all: netlist rtl layout

netlist: $(NETLISTS)

# netlist one leaf; the top level of a leaf is written as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist $<
	@test -s $@

rtl: build/rtl/wakdet_cal_cosim.vvp

# the logic as ngspice runs it through d_cosim
build/rtl/wakdet_cal_cosim.vvp: rtl/wakdet_cal.sv benches/wakdet_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s wakdet_cal_cosim -o $@ $^

layout: build/gds/wakdet_rect_core.gds

# the drawn rectifier core; Magic's whole output goes to the log beside the GDS
build/gds/wakdet_rect_core.gds: layout/wakdet_rect_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
	  </dev/null >build/gds/wakdet_rect_core.log 2>&1
	@grep '^wakdet_rect_core:' build/gds/wakdet_rect_core.log
	@test -s $@

# a picture of the drawn core for the design notes
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/wakdet_rect_core.gds doc/rect_core_layout.png

clean:
	rm -rf build

test:
	bash tests/check.sh

# Python packages that the benches and the plot import
setup:
	python3 -m pip install -q --disable-pip-version-check numpy matplotlib

# the main job: the whole channel at typical, with a plot of vdet, busy and the tone
CHANNEL_RUN := build/signoff/wakdet.sim.channel/spec/channel/tt
channel: setup all
	signoff sim signoff/wakdet.toml channel --corner tt
	python3 benches/plots.py channel $(CHANNEL_RUN)/channel.txt build/channel_tt.png \
	  "wakdet channel at tt, 20 mV tone, schematic (signoff sim channel --corner tt)"
