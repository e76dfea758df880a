# alktankclock

CONFIG := signoff/alktankclock.toml
PYTHON ?= python3

.PHONY: all lock layout layout-plot tuning-plot plot noise-plot ripple plots datasheet flow development crossings test pytest signoff rtl clean

all: lock

# Typical-corner lock of the whole loop on transistors
lock: rtl layout
	signoff sim $(CONFIG) loop --corner tt

# Development runs with behavioural stand-ins, not signed off (CUT is vco, div2, buffer or div16)
CUT ?= vco
development:
	signoff sim benches/development.toml loop_from_$(CUT) --corner tt

# Plots from the typical corner of a spec folder, a whole run's or a bench's own (signoff sim)
lock_plot = $(PYTHON) benches/plot_lock.py $(1)/loop/tt/loop_cycles.csv doc/lock_transient.png
noise_plot = $(PYTHON) benches/plot_phase_noise.py $(1)/noise/tt/noise_spectra.csv doc/phase_noise.png
tuning_plot = $(PYTHON) benches/plot_tuning.py $(1)/vco/tt/tuning.csv doc/tuning_curves.png \
	"vco bench at tt, extracted core, real bias and loads"

# Lock transient plot from the last typical-corner lock run
plot:
	$(call lock_plot,build/signoff/alktankclock.sim.loop/spec)

# Phase noise by source from a typical-corner noise run
noise-plot: layout
	signoff sim $(CONFIG) noise --corner tt
	$(call noise_plot,build/signoff/alktankclock.sim.noise/spec)

# Supply pushing of the oscillator at its typical lock point, outside CI: no row reads it
ripple: layout
	signoff sim $(CONFIG) ripple --corner tt

# Tuning curves of the extracted core from a typical-corner vco run
tuning-plot: layout
	signoff sim $(CONFIG) vco --corner tt
	$(call tuning_plot,build/signoff/alktankclock.sim.vco/spec)

# Calibration logic through the stock OpenROAD flow on sky130hd
flow:
	flow/run.sh build/flow

# Every plot and the datasheet's table from one whole run's spec folder, such as a CI run's
RUN ?= build/signoff/alktankclock/spec
CORE_RUN ?= build/signoff/vco_core/spec
RUN_NAME ?= the last whole run in build/signoff
plots: build/gds/vco_core.gds
	$(call tuning_plot,$(RUN))
	$(call lock_plot,$(RUN))
	$(call noise_plot,$(RUN))
	$(PYTHON) layout/plot_layout.py $< doc/vco_core_layout.png

# the same table goes into the datasheet and the README's results
datasheet:
	$(PYTHON) doc/datasheet_table.py $(RUN) $(CORE_RUN) "$(RUN_NAME)"
	$(PYTHON) doc/datasheet_table.py $(RUN) $(CORE_RUN) "$(RUN_NAME)" --datasheet README.md > /dev/null

# Each block's shortest bench at the corner crossings, outside CI (results go in doc/crossings.md)
CROSSINGS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES := pfd pump pump_off bias vco detector comparator amplifier amplitude_loop div2_range div_chain tspc_speed
crossings: rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 8

# Drawn oscillator core: GDS, Magic's extraction, then its parallel fingers merged for simulation
layout: build/extracted/vco_core_merged.spice

build/gds/vco_core.gds: layout/vco_core.py
	mkdir -p build/gds
	$(PYTHON) layout/vco_core.py $@

build/extracted/vco_core.spice: build/gds/vco_core.gds spice/vco_core.sp layout/extract.toml
	rm -f $@
	signoff extract layout/extract.toml vco_core

build/extracted/vco_core_merged.spice: build/extracted/vco_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< spice/vco_core.sp vco_core $@

layout-plot: build/gds/vco_core.gds
	$(PYTHON) layout/plot_layout.py $< doc/vco_core_layout.png

# Lock detector for the co-simulation
rtl: build/rtl/lock_detector.vvp

build/rtl/lock_detector.vvp: rtl/lock_detector.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each run whole. The drawn core's configuration is short and runs on
# one core beside the whole IP's; its report is printed after the IP's. Every run of the IP's is handed
# out at once, and its configuration sets each bench's priority.
CORE_CONFIG := signoff/vco_core.toml
SIGNOFF_JOBS ?= 32
signoff: rtl layout
	mkdir -p build
	status=0; \
	signoff run $(CORE_CONFIG) -j 1 > build/vco_core.signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	wait $$core || status=1; \
	echo "signoff run $(CORE_CONFIG):"; cat build/vco_core.signoff.log; \
	exit $$status

clean:
	rm -rf build
