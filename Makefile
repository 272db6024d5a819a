# wakdet build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := wakdet_gain wakdet_cmbias wakdet_short wakdet_rect_core wakdet_rect_in \
         wakdet_det_load wakdet_ptat wakdet_dac5 wakdet_comp
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist rtl layout layout-plot clean setup channel test crossings model-sim sweep-amplitude sweep-temperature

all: netlist rtl layout

netlist: $(NETLISTS)

# netlist one leaf; the top level of a leaf is written as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist $<
	@test -s $@

rtl: build/rtl/wakdet_cal_cosim.so

# the logic as ngspice runs it through d_cosim: Verilator's C++ model, built by
# ngspice's vlnggen script, runs in ngspice's own thread
VLNGGEN_DIR := build/rtl/vlnggen
build/rtl/wakdet_cal_cosim.so: rtl/wakdet_cal.sv benches/wakdet_cal_cosim.sv
	@rm -rf $(VLNGGEN_DIR) && mkdir -p $(VLNGGEN_DIR)
	cd $(VLNGGEN_DIR) && ngspice vlnggen ../../../rtl/wakdet_cal.sv ../../../benches/wakdet_cal_cosim.sv \
	  >vlnggen.log 2>&1
	@grep -q '%Error' $(VLNGGEN_DIR)/vlnggen.log && { cat $(VLNGGEN_DIR)/vlnggen.log; exit 1; } || true
	@# the pin order of benches/wakdet_cal.inc needs one vector each way
	@grep -qx 'VL_DATA(8,in_vec,5,0)' $(VLNGGEN_DIR)/_obj_dir/inputs.h
	@grep -qx 'VL_DATA(16,out_vec,12,0)' $(VLNGGEN_DIR)/_obj_dir/outputs.h
	mv $(VLNGGEN_DIR)/.so $@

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

# each block's shortest bench at the crossed corners, nominal, CROSSING_JOBS runs at a time
CROSSINGS := signoff/crossings/wakdet_crossings.toml
CROSSING_CORNERS := ss_cold_1v98 ss_hot_1v62 ff_hot_1v62 ff_cold_1v98 ff_hot_rc_high ss_cold_rc_low
CROSSING_BENCHES := comp sweep startup bias noise gain_op gain_loop cm_loop short
CROSSING_JOBS ?= 2
# Every run gets its own --out folder, so two corners of one bench can run at once
# and each deck and log is kept beside the run's output.
crossings: all
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSING_JOBS) -n 2 sh -c 'echo "crossings: running $$0 at $$1"; \
	    signoff sim $(CROSSINGS) $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$$0.$$1 \
	      >build/crossings/$$0.$$1.log 2>&1; \
	    echo "signoff sim exit status $$?" >>build/crossings/$$0.$$1.log'
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  figures=$$(sed -n "s/^$$bench $$corner: //p" $$log | head -n 1); \
	  rows=$$(sed -n -e "s/ at $$corner\$$//" -e 's/ on the schematic:/:/' -e 's/^row \([^,]*\), /\1 /p' $$log | paste -s -d '|' - | sed 's/|/ | /g'); \
	  if ! grep -q '^signoff sim exit status' $$log || [ -z "$$figures" ] || [ -z "$$rows" ] || \
	     grep -q -e '^row .*, not measured' -e '^SIGNOFF ERROR' $$log; then verdict=FAILED; \
	  elif grep -q '^row .*, missed' $$log; then verdict=MISSED; \
	  elif grep -q '^signoff sim exit status 0$$' $$log; then verdict=met; \
	  else verdict=FAILED; fi; \
	  [ -n "$$figures" ] || figures="no figures, $$(head -n 1 $$log 2>/dev/null)"; \
	  echo "$$verdict $$bench $$corner: $$figures | $$rows"; \
	done; done | tee build/crossings/summary.txt
	@awk '{count[$$1]++} END {printf "crossings: %d runs, %d met, %d missed, %d failed to run\n", NR, count["met"], count["MISSED"], count["FAILED"]; exit (NR == 0 || count["met"] < NR)}' \
	  build/crossings/summary.txt

# the model bench at the three corners, two runs at a time
MODEL_CONFIG ?= signoff/wakdet.toml
model-sim: setup netlist layout
	signoff sim $(MODEL_CONFIG) model --corner tt,ss_cold,ff_hot -j 2 --out build/model

# The model over 5 to 50 mV at tt, with its parameters from the block simulations at tt.
sweep-amplitude: setup netlist layout
	python3 benches/model_sweep.py amplitude $(MODEL_CONFIG) build/sweep_amplitude doc/sweep_amplitude.png

# The model at 20 mV from -40 to 105 C at tt; signoff's --at temp reruns the block simulations
# at each temperature, so every parameter is taken there.
sweep-temperature: setup netlist layout
	python3 benches/model_sweep.py temperature $(MODEL_CONFIG) build/sweep_temperature doc/sweep_temperature.png
