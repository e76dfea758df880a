# alktankclock

CONFIG := signoff/alktankclock.toml
PYTHON ?= python3

.PHONY: all lock plot development test pytest signoff rtl clean

all: lock

# Typical-corner lock of the whole loop on transistors
lock: rtl
	signoff sim $(CONFIG) loop --corner tt

# Development runs with behavioural stand-ins, not signed off (CUT is vco, div2, buffer or div16)
CUT ?= vco
development:
	signoff sim benches/development.toml loop_from_$(CUT) --corner tt

# Lock transient plot from the last typical-corner lock run
plot:
	$(PYTHON) benches/plot_lock.py build/signoff/alktankclock.sim.loop/spec/loop/tt/loop_cycles.csv doc/lock_transient.png

# Lock detector for the co-simulation
rtl: build/rtl/lock_detector.vvp

build/rtl/lock_detector.vvp: rtl/lock_detector.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
