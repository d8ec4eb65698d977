# Oshtia build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all stimulus model stimulus-check check test signoff eye chan-eye dual-eye ripple crossings long-eyes los-times los-step los-noise layout layout-png plots clean

all: stimulus model

# PRBS7 light pattern, generated and committed
stimulus: benches/prbs7.inc

benches/prbs7.inc: tools/prbs.tcl
	tclsh tools/prbs.tcl $@

test:
	tclsh tests/all.tcl

# Verilog-A model of the channel, compiled from source and never committed
model: build/model/oshtia_rx.osdi

build/model/oshtia_rx.osdi: model/oshtia_rx.va
	@mkdir -p build/model
	openvaf $< -o $@

# RGC core drawn from the kit's generators, and the pair of cores of both channels,
# into build/layout
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build
	rm -rf build/layout
	$(MAGIC) layout/rgc_core.tcl > build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	$(MAGIC) layout/rgc_pair.tcl >> build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	@for cell in rgc_input fb_amp rgc_pair; do \
	  test -s build/layout/$$cell.gds || { echo "layout: no $$cell.gds"; tail -n 20 build/layout.log; exit 1; }; \
	done

# Targets outside CI draw the core only when it is missing, because a fresh
# drawing removes build/layout under the runs of others.
LAYOUT_GDS := build/layout/rgc_input.gds build/layout/fb_amp.gds build/layout/rgc_pair.gds

$(LAYOUT_GDS):
	$(MAKE) layout

# pictures of the drawn core and pair for the docs, committed with this target as their generator
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py doc/rgc_core_layout.png build/layout/rgc_input.gds build/layout/fb_amp.gds
	$(PYTHON_EXE) tools/layout_png.py doc/rgc_pair_layout.png build/layout/rgc_pair.gds

# every configuration at once, each run's last line is its verdict
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/signoff-$$name.status; \
	  { signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status; } & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/signoff-$$name.log; \
	  echo "last line of $$config: $$(tail -n 1 build/signoff-$$name.log)"; \
	  test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# the committed stimulus must be what its generator writes
stimulus-check:
	@mkdir -p build
	tclsh tools/prbs.tcl build/prbs7.inc
	cmp build/prbs7.inc benches/prbs7.inc

check: stimulus-check test all model layout
	$(MAKE) signoff

# the main job at the typical corner, both input levels
eye: all
	signoff sim signoff/oshtia.toml eye --corner tt --at ipp=10e-6,500e-6

# the channel's eye at its pads at tt and the driver's worst corner, outside CI
chan-eye: all $(LAYOUT_GDS)
	tclsh tools/eye_record.tcl chan build/chan_eye doc/chan_eye.md

# one channel's eye with the other running, on the drawn pair, outside CI
dual-eye: all $(LAYOUT_GDS)
	tclsh tools/eye_record.tcl dual build/dual_eye doc/dual_eye.md

# the channel's eye with a sine on the board's supply and after a supply step,
# at the five corners, outside CI; both records are written before a failure stops
ripple: all $(LAYOUT_GDS)
	status=0; \
	tclsh tools/eye_record.tcl ripple build/ripple doc/ripple.md || status=1; \
	tclsh tools/eye_record.tcl step build/supply_step doc/supply_step.md || status=1; \
	exit $$status

# every block's short benches at the crossings of the specified ranges, outside CI
crossings: all $(LAYOUT_GDS)
	tclsh tools/crossings.tcl build/crossings doc/crossings.md

# long eyes of the model fitted at every corner, and its sensitivity, outside CI
long-eyes: all layout
	tclsh model/long_eyes.tcl build/long_eyes doc/long_eyes.md

# LOS times of the model fitted at every corner, outside CI
los-times: all $(LAYOUT_GDS)
	tclsh model/los_times.tcl build/los_model/times doc/los_times.md

# one light step of the transistor LOS detector at tt, outside CI
los-step: all $(LAYOUT_GDS)
	tclsh tools/los_block.tcl step build/los_model/step doc/los_step.md

# LOS with seeded noise alone at tt and ff_hot, outside CI
los-noise: all $(LAYOUT_GDS)
	tclsh tools/los_block.tcl noise build/los_model/noise doc/los_noise.md

# datasheet plots in doc/ from fresh runs at tt and ss_hot, outside CI
PLOTS := build/plots
PLOT_SIM := signoff sim signoff/oshtia.toml

plots: all build/python/matplotlib/__init__.py
	@mkdir -p build
	$(MAKE) layout
	rm -rf $(PLOTS)
	$(PLOT_SIM) ac --corner tt --samples 0 -j 2 --out $(PLOTS)/ac_tt
	$(PLOT_SIM) ac --corner ss_hot --samples 0 -j 2 --out $(PLOTS)/ac_ss_hot
	$(PLOT_SIM) noise --corner tt --samples 0 -j 2 --out $(PLOTS)/noise_tt
	$(PLOT_SIM) eye --corner tt --samples 0 -j 2 --out $(PLOTS)/eye_tt
	$(PLOT_SIM) mb_sweep --corner tt --samples 0 -j 2 --out $(PLOTS)/mb_sweep_tt
	PYTHONPATH=build/python $(PYTHON_EXE) tools/plots.py $(PLOTS) doc
	@cat $(PLOTS)/made.txt

# matplotlib for the plots, from PyPI into build/python once
build/python/matplotlib/__init__.py:
	$(PYTHON_EXE) -m pip install --target build/python matplotlib

clean:
	rm -rf build
